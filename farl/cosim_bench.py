"""Co-simulation bench: the trim register in d_cosim beside the circuit, a power-up and one code load."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from farl.ladder import TAPS
from farl.measure import MeasureError, read_log, running_state
from farl.trim_bench import BITS, MID, SOURCE_OHMS, BenchError, bits, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "logic" / "farl_trim_cosim.sv", ROOT / "rtl" / "farl_trim.sv"]

# the code steps at tt (trim_steps bench), in % of the mid-scale value
SPAN_STEP_PCT = 0.2698
V0_STEP_PCT = 0.1956

# the code shifted in, the datasheet's example
SPAN_CODE = 12
V0_CODE = 19

# timing, in us: supply ramp, reset release, the serial word, windows for the settled taps
# The transient's largest step is a tenth of the clock, so that no data edge is read at a clock edge.
RAMP_US = 10.0
RESET_US = 30.0
WORD_US = 80.0
CLOCK_NS = 1000.0
EDGE_NS = 5.0
MID_WINDOW_US = (70.0, 80.0)
TRIM_WINDOW_US = (140.0, 150.0)
STOP_US = 150.0

# the column processor's pins drive through 1 kOhm into the register's input load
DRIVER_OHMS = 1000
PIN_FARADS = 20e-15


def serial_word(span_code, v0_code):
    """The twelve bits on trim_data, span MSB first."""
    return bits(span_code) + bits(v0_code)


def pwl(points, vdd):
    """A PWL source text from (time in s, level 0 or 1) steps, each edge EDGE_NS long."""
    edge = EDGE_NS * 1e-9
    text, level = ["0 0"], 0
    for time, new in points:
        if new != level:
            text.append(f"{time:.6g} {level * vdd:g}")
            text.append(f"{time + edge:.6g} {new * vdd:g}")
            level = new
    return "pwl(" + " ".join(text) + ")"


def stimulus(span_code, v0_code):
    """Edges of rst_n, trim_clk, trim_data and trim_load: reset until RESET_US, then the word from
    WORD_US with data changing half a clock ahead of each rising edge, then one edge with the load
    high."""
    period = CLOCK_NS * 1e-9
    start = WORD_US * 1e-6
    clock, data, load = [], [], []
    for index, bit in enumerate(serial_word(span_code, v0_code)):
        rise = start + (index + 1) * period
        data.append((rise - period / 2, bit))
        clock += [(rise, 1), (rise + period / 2, 0)]
    rise = start + (len(serial_word(span_code, v0_code)) + 1) * period
    load = [(rise - period / 2, 1), (rise + period / 2, 0)]
    data.append((rise + period / 2, 0))
    clock += [(rise, 1), (rise + period / 2, 0)]
    return {"rst_n": [(RESET_US * 1e-6, 1)], "trim_clk": clock, "trim_data": data, "trim_load": load}


def deck(header, netlist, vdd, vvp):
    """The whole deck; vvp is the compiled register, named relative to the run folder because
    ngspice lowercases every path it reads from a netlist."""
    pins = ["rst_n", "trim_clk", "trim_data", "trim_load"]
    codes = [f"span_b{bit}" for bit in reversed(range(BITS))] + [f"v0_b{bit}" for bit in reversed(range(BITS))]
    edges = stimulus(SPAN_CODE, V0_CODE)
    sources = []
    for pin in pins:
        sources += [f"V{pin} {pin}_drive 0 {pwl(edges[pin], vdd)}",
                    f"R{pin} {pin}_drive {pin} {DRIVER_OHMS}",
                    f"C{pin} {pin} 0 {PIN_FARADS:g}"]
    control = ["set num_threads=1", "set numdgt=10",
               f"tran 20n {STOP_US:g}u 0 {CLOCK_NS / 10:g}n",
               "let span = (v(w_0) - v(w_n318)) * 1e3",
               "let v0 = v(w_0) * 1e3"]
    for name, (low, high) in (("mid", MID_WINDOW_US), ("trim", TRIM_WINDOW_US)):
        control += [f"meas tran {name}_span_mv avg span from={low:g}u to={high:g}u",
                    f"meas tran {name}_v0_mv avg v0 from={low:g}u to={high:g}u",
                    f"meas tran {name}_span_pp_mv pp span from={low:g}u to={high:g}u"]
    at = MID_WINDOW_US[1] - 1
    control += [f"meas tran reset_{pin} find v({pin}) at={at:g}u" for pin in codes]
    control += [f"meas tran loaded_{pin} find v({pin}) at={TRIM_WINDOW_US[1] - 1:g}u" for pin in codes]
    control += [f"meas tran end_va_v find v(xdut.va) at={STOP_US - 1:g}u",
                f"meas tran end_isrc_a find i(vsrc) at={STOP_US - 1:g}u"]
    return "\n".join([
        "FARL trim register co-simulated with the circuit",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'tapload.sp'}",
        f".include {ROOT / 'design' / 'farl.sp'}",
        "",
        f"Vsrc src 0 pwl(0 0 {RAMP_US:g}u {vdd:g})",
        f"Rsrc src vdd {SOURCE_OHMS}",
        "* en tied high; the codes come from the register",
        "Xdut vdd 0 " + " ".join(TAPS) + " vdd " + " ".join(codes) + " farl",
        *(f"Xl{index} {tap} 0 farl_tapload" for index, tap in enumerate(TAPS, 1)),
        "",
        "* the column processor's serial port, behind its driver's resistance",
        *sources,
        "",
        "* the register, its inputs read at half the supply, its outputs at the supply",
        "* One threshold, because a band between two gives an unknown level that Verilog reads as an edge.",
        f"aread [{' '.join(pins)}] [d_{' d_'.join(pins)}] farl_read",
        f".model farl_read adc_bridge in_low={0.5 * vdd:g} in_high={0.5 * vdd:g}",
        f"aregister [d_{' d_'.join(pins)}] [d_{' d_'.join(codes)}] farl_register",
        f'.model farl_register d_cosim simulation="ivlng" sim_args=["{vvp.name}"]',
        f"adrive [d_{' d_'.join(codes)}] [{' '.join(codes)}] farl_drive",
        f".model farl_drive dac_bridge out_low=0 out_high={vdd:g} t_rise=2n t_fall=2n",
        "",
        ".control", *control, ".endc", ".end", ""])


def code_of(values, prefix, name, vdd):
    """The code the register drives, from its six pin voltages; a pin between the rails fails."""
    code = 0
    for bit in reversed(range(BITS)):
        level = values[f"{prefix}_{name}_b{bit}"] / vdd
        if 0.1 < level < 0.9:
            raise MeasureError(f"{prefix} {name}_b{bit} sits at {level * vdd:g} V, between the rails")
        code = 2 * code + (level >= 0.9)
    return code


def figures(values, vdd):
    running_state({"va_v": values["end_va_v"], "idd_ua": -values["end_isrc_a"] * 1e6,
                   "span_mv": values["trim_span_mv"]})
    found = {"reset_span_code": code_of(values, "reset", "span", vdd),
             "reset_v0_code": code_of(values, "reset", "v0", vdd),
             "loaded_span_code": code_of(values, "loaded", "span", vdd),
             "loaded_v0_code": code_of(values, "loaded", "v0", vdd),
             "mid_span_mv": values["mid_span_mv"], "mid_v0_mv": values["mid_v0_mv"],
             "trim_span_mv": values["trim_span_mv"], "trim_v0_mv": values["trim_v0_mv"]}
    for name in ("mid", "trim"):
        if not values[f"{name}_span_pp_mv"] < 0.1:
            raise MeasureError(f"the span moves by {values[f'{name}_span_pp_mv']:g} mV in the {name} window, "
                               "so it has not settled")
    found["load_errors"] = (found["loaded_span_code"] != SPAN_CODE) + (found["loaded_v0_code"] != V0_CODE)
    moved = 100 * (values["trim_span_mv"] / values["mid_span_mv"] - 1)
    found["span_step_err_pct"] = moved - (found["loaded_span_code"] - MID) * SPAN_STEP_PCT
    moved = 100 * (values["trim_v0_mv"] / values["mid_v0_mv"] - 1)
    found["v0_step_err_pct"] = moved - (found["loaded_v0_code"] - MID) * V0_STEP_PCT
    return found


def run(folder, header, netlist, vdd):
    folder = Path(folder)
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    vvp = folder / "farl_trim_cosim"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog could not compile the register: {result.stdout}{result.stderr}")

    log = run_ngspice(folder, "cosim.sp", deck(header, netlist, vdd, vvp))

    codes = [f"span_b{bit}" for bit in range(BITS)] + [f"v0_b{bit}" for bit in range(BITS)]
    names = [f"{name}_{figure}" for name in ("mid", "trim") for figure in ("span_mv", "v0_mv", "span_pp_mv")]
    names += [f"{prefix}_{pin}" for prefix in ("reset", "loaded") for pin in codes]
    names += ["end_va_v", "end_isrc_a"]
    return figures(read_log(log, names), vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farl.cosim_bench",
                                     description="Co-simulate the trim register with the circuit and print its figures.")
    parser.parse_args(argv)
    try:
        env = {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "VDD")}
    except KeyError as error:
        print(f"farl.cosim_bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        found = run(env["DIR"], env["HEADER"], env["NETLIST"], float(env["VDD"]))
    except (BenchError, MeasureError) as error:
        print(f"farl.cosim_bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
