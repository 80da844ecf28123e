# FARL: LoG kernel-weight reference on SKY130

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps function check test signoff gmid ladder

all: deps function

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# whole circuit at typical: six taps, span and tap errors
function:
	signoff sim signoff/farl.toml function --corner tt

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff:
	@set -e; for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config; done

# generated sources, committed with their generators
gmid:
	$(PYTHON) -m farl.gmid sweep

ladder:
	$(PYTHON) -m farl.ladder > design/farl_ladder.sp
