import csv
import json

import pytest

from farl import results

ANALOG = "extracted core, schematic start-up, buffer, enable and trim DACs"

EXPECTED = {
    "span": ANALOG, "kick_settle": ANALOG, "trim_v0": ANALOG, "span_step_max": ANALOG, "trim_snk_room": ANALOG,
    "model_agree": "model against extracted core", "zc_shift": "model against extracted core",
    "logic_failures": "Icarus, RTL",
    "flow_slack_slow": "OpenROAD, sky130hd", "flow_area": "OpenROAD, sky130hd",
    "cosim_load": "extracted core and register in d_cosim", "cosim_step": "extracted core and register in d_cosim",
}


def rows(config):
    return {row["name"]: row for row in results.rows_of(config)}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_farl_row_sources(name):
    assert results.source("farl", rows("farl")[name]) == EXPECTED[name]


def test_every_row_has_a_source_by_its_bench():
    for row in results.rows_of("farl"):
        bench = row["figure"].split(".")[0]
        expected = results.BENCH_SOURCE.get(bench, ANALOG)
        assert results.source("farl", row) == expected, row["name"]
    for row in results.rows_of("farl_core"):
        assert results.source("farl_core", row) == "extracted core alone"


def test_row_without_a_bench_fails():
    with pytest.raises(results.ResultsError):
        results.source("farl", {"name": "odd", "figure": "span_mv"})


def write_run(folder, config):
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value"])
        for row in results.rows_of(config):
            writer.writerow([row["name"], "tt", 1.0])
    (folder / "report.json").write_text(json.dumps({"figures": {"farl_core.area_um2": 228289.0}}))


def test_table_carries_each_source(tmp_path):
    runs = {config: tmp_path / config for config in results.CONFIGS}
    for config, folder in runs.items():
        write_run(folder, config)
    lines = results.table(runs, "test run").splitlines()

    def source_of(name):
        index = lines.index(f"   * - {name}")
        return lines[index + 5].removeprefix("     - ")

    assert source_of("logic_failures") == "Icarus, RTL"
    assert source_of("flow_drc") == "OpenROAD, sky130hd"
    assert source_of("cosim_step") == "extracted core and register in d_cosim"
    assert source_of("model_tap") == "model against extracted core"
    assert source_of("idd") == ANALOG
    assert source_of("span") == ANALOG + ", 30 samples, 3sigma"
    assert source_of("core_span") == "extracted core alone"
