import pytest

from farl import logic_bench as bench


def output(result, fails=0):
    return "".join(f"FAIL {index} ns, load 1: span_code 00001, sent 10000\n" for index in range(fails)) + result + "\n"


def test_known_answer():
    text = output("RESULT farl_trim_tb loads 96 checks 673 failures 2", fails=2)
    assert bench.parse(text, "farl_trim_tb") == {"loads": 96, "checks": 673, "failures": 2}


def test_clean_reset_bench():
    assert bench.parse(output("RESULT farl_trim_reset_tb checks 32 failures 0"),
                       "farl_trim_reset_tb")["failures"] == 0


def test_missing_count_line_fails():
    with pytest.raises(bench.BenchError, match="no RESULT line"):
        bench.parse("FAIL 100 ns, power-up: unknown output\n", "farl_trim_reset_tb")


@pytest.mark.parametrize("result", [
    "RESULT farl_trim_tb checks 673 failures 0x",
    "RESULT farl_trim_tb checks 673 failures -1",
    "RESULT farl_trim_tb checks 673 failures",
    "RESULT farl_trim_tb checks 673 faults 0",
    "RESULT farl_trim_tb checks 0 failures 0",
])
def test_garbled_count_fails(result):
    with pytest.raises(bench.BenchError):
        bench.parse(output(result), "farl_trim_tb")


def test_count_must_match_fail_lines():
    with pytest.raises(bench.BenchError, match="FAIL lines"):
        bench.parse(output("RESULT farl_trim_tb checks 673 failures 0", fails=1), "farl_trim_tb")


def test_other_bench_or_two_results_fail():
    with pytest.raises(bench.BenchError, match="names"):
        bench.parse(output("RESULT farl_trim_reset_tb checks 32 failures 0"), "farl_trim_tb")
    twice = output("RESULT farl_trim_tb checks 673 failures 0") * 2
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
