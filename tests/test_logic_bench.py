from pathlib import Path

import pytest

from farl import logic_bench as bench


CASES = Path(__file__).parent / "cases"

TRIM = "RESULT farl_trim_tb words 192 loads 384 checks 769 failures {}"
RESET = "RESULT farl_trim_reset_tb loads 14 checks 60 failures {}"


def output(result, fails=0):
    return "".join(f"FAIL {index} ns, word 1: span_code 000001, sent 100000\n" for index in range(fails)) + result + "\n"


def test_known_answer():
    text = output(TRIM.format(2), fails=2)
    assert bench.parse(text, "farl_trim_tb") == {"words": 192, "loads": 384, "checks": 769, "failures": 2}


def test_clean_reset_bench():
    assert bench.parse(output(RESET.format(0)), "farl_trim_reset_tb")["failures"] == 0


def test_recorded_gate_level_log():
    # the reset testbench's log from a gate-level run of the routed netlist
    text = (CASES / "logic_reset_gates.log").read_text()
    assert bench.parse(text, "farl_trim_reset_tb") == {"loads": 14, "checks": 60, "failures": 0}


@pytest.mark.parametrize("result", [
    "RESULT farl_trim_tb words 191 loads 382 checks 765 failures 0",
    "RESULT farl_trim_tb words 192 loads 384 checks 768 failures 0",
    "RESULT farl_trim_tb loads 384 checks 769 failures 0",
    "RESULT farl_trim_tb words 192 loads 385 checks 769 failures 0",
])
def test_cut_or_grown_loop_fails(result):
    with pytest.raises(bench.BenchError, match="not"):
        bench.parse(output(result), "farl_trim_tb")


def test_reset_bench_count_pinned():
    with pytest.raises(bench.BenchError, match="made 13 loads, not 14"):
        bench.parse(output("RESULT farl_trim_reset_tb loads 13 checks 60 failures 0"), "farl_trim_reset_tb")


def test_missing_count_line_fails():
    with pytest.raises(bench.BenchError, match="no RESULT line"):
        bench.parse("FAIL 100 ns, power-up: unknown output\n", "farl_trim_reset_tb")


@pytest.mark.parametrize("result", [
    "RESULT farl_trim_tb words 192 loads 384 checks 769 failures 0x",
    "RESULT farl_trim_tb words 192 loads 384 checks 769 failures -1",
    "RESULT farl_trim_tb words 192 loads 384 checks 769 failures",
    "RESULT farl_trim_tb words 192 loads 384 checks 769 faults 0",
    "RESULT farl_trim_tb words 192 loads 384 checks 0 failures 0",
])
def test_garbled_count_fails(result):
    with pytest.raises(bench.BenchError):
        bench.parse(output(result), "farl_trim_tb")


def test_count_must_match_fail_lines():
    with pytest.raises(bench.BenchError, match="FAIL lines"):
        bench.parse(output(TRIM.format(0), fails=1), "farl_trim_tb")


def test_other_bench_or_two_results_fail():
    with pytest.raises(bench.BenchError, match="names"):
        bench.parse(output(RESET.format(0)), "farl_trim_tb")
    twice = output(TRIM.format(0)) * 2
    with pytest.raises(bench.BenchError, match="2 RESULT lines"):
        bench.parse(twice, "farl_trim_tb")


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--out", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_compile_failure_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n    initial $display(\"RESULT broken_tb checks 1 failures 0\")\nendmodule\n")
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.run_testbench(tmp_path, "broken_tb", [source])


def test_missing_gate_log_fails(tmp_path):
    (tmp_path / "farl_trim_tb.log").write_text(output(TRIM.format(0)))
    with pytest.raises(bench.BenchError, match="farl_trim_reset_tb.log is missing"):
        bench.read_gates(tmp_path)


def test_gate_logs_add_up(tmp_path):
    (tmp_path / "farl_trim_tb.log").write_text(output(TRIM.format(3), fails=3))
    (tmp_path / "farl_trim_reset_tb.log").write_text(output(RESET.format(1), fails=1))
    assert bench.read_gates(tmp_path) == 4


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="netlist"):
        bench.run_gates(tmp_path, tmp_path / "6_final.v")
