# FARL: LoG kernel-weight reference on SKY130

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
RUN ?= build/signoff/farl
CORE_RUN ?= build/signoff/farl_core
LABEL ?= run in $(RUN)

.PHONY: all deps function check test signoff runs $(RUNS) layout model params plots gmid ladder crossings

all: deps function

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# whole circuit at typical: six taps, span and tap errors, on the drawn core
function: layout
	signoff sim signoff/farl.toml function --corner tt

# pytest beside both configurations, farl's after the model fit that its rebuilt check compares;
# -O keeps each one's output whole
check:
	$(MAKE) -j 3 -O test runs

test:
	$(PYTHON) -m pytest -q tests

# drawn core, build/gds/farl_core.gds
layout:
	$(PYTHON) layout/farl_core.py

# Verilog-A model for ngspice, and each corner's parameters fitted to the extracted core
model: layout
	mkdir -p build/model
	openvaf model/farl_model.va -o build/model/farl_model.osdi
	signoff sim signoff/farl.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model/fit
	@for corner in tt ss_cold ff_hot; do cp build/model/fit/spec/model/$$corner/farl_model_$$corner.inc build/model/; done

# commit what `make model` wrote; signoff's rebuilt check compares the two
params: model
	cp build/model/farl_model_*.inc model/

# datasheet plots and table of results from whole runs of both configurations
plots:
	$(PYTHON) -m farl.plots $(RUN) "$(LABEL)"
	$(PYTHON) -m farl.results "$(LABEL)" --farl $(RUN) --core $(CORE_RUN)

# every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff: layout model
	$(MAKE) -j 2 -O runs

runs: $(RUNS)

$(RUNS): layout
signoff/farl.toml: model

$(RUNS):
	@echo "== signoff run $@"
	signoff run $@

# generated sources, committed with their generators
gmid:
	$(PYTHON) -m farl.gmid sweep

ladder:
	$(PYTHON) -m farl.ladder > design/farl_ladder.sp

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	signoff sim crossings/crossings.toml dc startup stab_core stab_buf buffer_block forced -j 2 --out build/crossings
