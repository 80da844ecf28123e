import json
import shutil
from pathlib import Path

import pytest

from farl import flow_bench as bench

CASES = Path(__file__).parent / "cases"

RUN = {
    bench.CORNER_REPORT: "flow_corners.rpt",
    bench.ROUTE_DRC: "flow_route_drc.rpt",
    bench.ROUTE_METRICS: "flow_route.json",
    bench.FINAL_METRICS: "flow_report.json",
    bench.DRC_REPORT: "flow_drc_clean.lyrdb",
    bench.UNCONSTRAINED_REPORT: "flow_unconstrained_clean.rpt",
    bench.GATE_FOLDER / "farl_trim_tb.log": "logic_trim_gates.log",
    bench.GATE_FOLDER / "farl_trim_reset_tb.log": "logic_reset_gates.log",
}
EMPTY = [bench.GDS, bench.NETLIST, bench.ANTENNA_REPORT]


def finished_run(folder):
    for part, case in RUN.items():
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / part)
    for part in EMPTY:
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        (folder / part).write_bytes(b"")
    return folder


def test_known_answer(tmp_path):
    assert bench.read_figures(finished_run(tmp_path)) == {
        "routing_violations": 1,
        "drc_errors": 0,
        "antenna_violations": 0,
        "unconstrained_endpoints": 0,
        "slack_slow_ns": 37.4891,
        "slack_fast_ns": 38.9911,
        "hold_slack_slow_ns": 0.9689,
        "hold_slack_fast_ns": 0.2682,
        "gate_failures": 0,
        "area_um2": 1689.21,
        "cell_area_um2": 1009.72,
    }


def test_read_prints_figures(tmp_path, capsys):
    assert bench.main(["--read", str(finished_run(tmp_path))]) == 0
    assert "hold_slack_fast_ns = 0.2682\n" in capsys.readouterr().out


@pytest.mark.parametrize("part", [*RUN, *EMPTY])
def test_missing_report_fails(tmp_path, capsys, part):
    (finished_run(tmp_path) / part).unlink()
    with pytest.raises(bench.FlowError, match="missing"):
        bench.read_figures(tmp_path)
    assert bench.main(["--read", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("line", ["slow 37.4891x 0.9689", "slow nan 0.9689", "slow 37.4891", "slow -- 0.9689"])
def test_garbled_slack_fails(tmp_path, line):
    report = finished_run(tmp_path) / bench.CORNER_REPORT
    report.write_text(report.read_text().replace("slow 37.4891 0.9689", line))
    with pytest.raises(bench.FlowError):
        bench.read_figures(tmp_path)


def test_missing_corner_fails(tmp_path):
    report = finished_run(tmp_path) / bench.CORNER_REPORT
    report.write_text("corner setup_ns hold_ns\nslow 37.4891 0.9689\n")
    with pytest.raises(bench.FlowError, match="no fast corner"):
        bench.read_figures(tmp_path)


@pytest.mark.parametrize("value", ["1.5", "\"0\"", "null", "-1"])
def test_garbled_violation_count_fails(tmp_path, value):
    metrics = finished_run(tmp_path) / bench.ROUTE_METRICS
    metrics.write_text(metrics.read_text().replace('"detailedroute__route__drc_errors": 1', f'"detailedroute__route__drc_errors": {value}'))
    with pytest.raises(bench.FlowError):
        bench.read_figures(tmp_path)


def test_violation_count_must_match_report(tmp_path):
    (finished_run(tmp_path) / bench.ROUTE_DRC).write_text("")
    with pytest.raises(bench.FlowError, match="lists 0"):
        bench.read_figures(tmp_path)


def test_missing_area_fails(tmp_path):
    metrics = finished_run(tmp_path) / bench.FINAL_METRICS
    values = json.loads(metrics.read_text())
    del values["finish__design__die__area"]
    metrics.write_text(json.dumps(values))
    with pytest.raises(bench.FlowError, match="die area"):
        bench.read_figures(tmp_path)


def test_corner_report_must_agree_with_stock_metric(tmp_path):
    report = finished_run(tmp_path) / bench.CORNER_REPORT
    report.write_text(report.read_text().replace("fast 38.9911 0.2682", "fast 38.9911 0.1682"))
    with pytest.raises(bench.FlowError, match="hold"):
        bench.read_figures(tmp_path)


def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--out", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_untimed_block_fails(tmp_path):
    shutil.copy(CASES / "flow_corners_untimed.rpt", finished_run(tmp_path) / bench.CORNER_REPORT)
    with pytest.raises(bench.FlowError, match="no path was timed"):
        bench.read_figures(tmp_path)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_one_untimed_corner_fails_in_either_order(order):
    lines = ["slow 37.4891 0.9689", "fast 1e39 0.2682"]
    if order == "fast first":
        lines.reverse()
    with pytest.raises(bench.FlowError, match="fast setup slack"):
        bench.parse_corners("\n".join(["corner setup_ns hold_ns", *lines]))


def test_drc_known_answer():
    assert bench.parse_drc((CASES / "flow_drc_two.lyrdb").read_text()) == 2
    assert bench.parse_drc((CASES / "flow_drc_clean.lyrdb").read_text()) == 0


@pytest.mark.parametrize("text", [
    "",
    "DRC not supported on this platform\n",
    "<report-database><categories/></report-database>",
    "<report-database><categories/><items><item><category>'m1.1'</category></item></items></report-database>",
    "<report-database><categories><category><name>m1.1</name></category></categories><items>",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(bench.FlowError):
        bench.parse_drc(text)


def test_drc_report_read_from_run(tmp_path):
    shutil.copy(CASES / "flow_drc_two.lyrdb", finished_run(tmp_path) / bench.DRC_REPORT)
    assert bench.read_figures(tmp_path)["drc_errors"] == 2


def test_unconstrained_known_answers():
    # a port left out of set_input_delay, and a block read with no SDC at all
    assert bench.parse_unconstrained((CASES / "flow_unconstrained_data.rpt").read_text()) == 1
    assert bench.parse_unconstrained((CASES / "flow_unconstrained_none.rpt").read_text()) == 56


@pytest.mark.parametrize("text", [
    "",
    "Warning: There is 1 input port missing set_input_delay.\n  trim_data\n",
    "Warning: There are 2 input ports missing set_input_delay.\n  trim_data\nend of check_setup\n",
    "Warning: There is 1 input port missing set_input_delay.\n  trim_data\n  trim_load\nend of check_setup\n",
    "Error: no clocks\nend of check_setup\n",
    "end of check_setup\nend of check_setup\n",
])
def test_garbled_unconstrained_report_fails(text):
    with pytest.raises(bench.FlowError):
        bench.parse_unconstrained(text)


def test_antenna_known_answer():
    report = (CASES / "flow_antennas_one.log").read_text()
    assert bench.parse_antennas({"detailedroute__antenna__violating__nets": 1}, report) == 1
    assert bench.parse_antennas({"detailedroute__antenna__violating__nets": 0}, "") == 0


@pytest.mark.parametrize("count, report", [(0, "flow_antennas_one.log"), (1, None), (2, "flow_antennas_one.log")])
def test_antenna_count_must_match_report(count, report):
    text = (CASES / report).read_text() if report else ""
    with pytest.raises(bench.FlowError, match="antenna"):
        bench.parse_antennas({"detailedroute__antenna__violating__nets": count}, text)


def test_missing_antenna_count_fails():
    with pytest.raises(bench.FlowError, match="antenna"):
        bench.parse_antennas({}, "")


def test_gate_failures_read_from_run(tmp_path):
    log = finished_run(tmp_path) / bench.GATE_FOLDER / "farl_trim_reset_tb.log"
    log.write_text("FAIL 300 ns, power-up: unknown output\n" + log.read_text().replace("failures 0", "failures 1"))
    assert bench.read_figures(tmp_path)["gate_failures"] == 1


def test_cut_gate_run_fails(tmp_path):
    log = finished_run(tmp_path) / bench.GATE_FOLDER / "farl_trim_tb.log"
    log.write_text(log.read_text().replace("checks 769", "checks 700"))
    with pytest.raises(bench.FlowError, match="gate-level"):
        bench.read_figures(tmp_path)


def test_drc_deck_on_one_thread():
    assert bench.one_thread("deep\nthreads(4)\nverbose(true)\n", "deck") == "deep\nthreads(1)\nverbose(true)\n"


@pytest.mark.parametrize("text", ["deep\n", "threads(4)\nthreads(2)\n", "# threads(4)\n"])
def test_drc_deck_threads_not_set_once_fails(text):
    with pytest.raises(bench.FlowError, match="threads"):
        bench.one_thread(text, "deck")


def test_corner_order_does_not_change_the_worst(tmp_path):
    report = finished_run(tmp_path) / bench.CORNER_REPORT
    header, slow, fast = report.read_text().splitlines()
    report.write_text("\n".join([header, fast, slow]) + "\n")
    figures = bench.read_figures(tmp_path)
    assert (figures["slack_slow_ns"], figures["hold_slack_fast_ns"]) == (37.4891, 0.2682)
