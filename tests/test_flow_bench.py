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
}


def finished_run(folder):
    for part, case in RUN.items():
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / part)
    (folder / bench.GDS).parent.mkdir(parents=True, exist_ok=True)
    (folder / bench.GDS).write_bytes(b"")
    return folder


def test_known_answer(tmp_path):
    assert bench.read_figures(finished_run(tmp_path)) == {
        "routing_violations": 1,
        "slack_slow_ns": 37.4891,
        "slack_fast_ns": 38.9911,
        "hold_slack_slow_ns": 0.9689,
        "hold_slack_fast_ns": 0.2682,
        "area_um2": 1689.21,
        "cell_area_um2": 1009.72,
    }


def test_read_prints_figures(tmp_path, capsys):
    assert bench.main(["--read", str(finished_run(tmp_path))]) == 0
    assert "hold_slack_fast_ns = 0.2682\n" in capsys.readouterr().out


@pytest.mark.parametrize("part", [*RUN, bench.GDS])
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
