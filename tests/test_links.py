import copy
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "farl_core.py"
STRINGS = {"ladder", "r1a", "r1b", "r0", "rv0"}

# links may differ by 0.01 % of a unit, and a string's end wiring may take 0.1 % of it
LINK_SHARE = 1e-4
END_SHARE = 1e-3


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("farl_core_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def link_problems(report, links):
    problems = [f"{name}: not reported" for name in sorted(STRINGS - set(report))]
    if problems:
        return problems
    unit = min(row["unit_ohm"] for row in report.values())
    if max(row["unit_ohm"] for row in report.values()) - unit > 1e-9 * unit:
        problems.append("strings are made of different units")

    per_unit = {name: row["link_ohm_per_unit"] for name, row in report.items()}
    if max(per_unit.values()) - min(per_unit.values()) > LINK_SHARE * unit:
        problems.append(f"link per unit differs between strings: {per_unit}")

    # every single link, since one long link hides in a long string's mean
    every = [ohm for name in STRINGS for ohm in links[name]]
    if max(every) - min(every) > LINK_SHARE * unit:
        problems.append(f"links from {min(every):.4f} to {max(every):.4f} ohm")

    for name in sorted(STRINGS):
        row = report[name]
        if row["end_ohm"] > END_SHARE * row["units"] * row["unit_ohm"]:
            problems.append(f"{name}: end wiring {row['end_ohm']:.3f} ohm")
    return problems


def test_links_alike(layout):
    geometry = layout.resistor_geometry()
    report = layout.link_report(geometry)
    assert link_problems(report, layout.link_ohms(geometry)) == []


def test_report_counts_units(layout):
    report = layout.link_report()
    assert report["ladder"]["units"] == 184
    assert report["r1a"]["units"] == report["r1b"]["units"]
    assert all(row["link_ohm_per_unit"] > 0 and row["end_ohm"] > 0 for row in report.values())


def test_missing_string_fails(layout):
    geometry = layout.resistor_geometry()
    report = layout.link_report(geometry)
    del report["r0"]
    assert link_problems(report, layout.link_ohms(geometry)) == ["r0: not reported"]


def test_long_link_fails(layout):
    geometry = copy.deepcopy(layout.resistor_geometry())
    link = geometry["ladder"]["links"][100]
    (x0, y0), (x1, y1) = link["path"]
    link["path"] = [(x0, y0), (x0 + 1.0, y0), (x0 + 1.0, y1), (x1, y1)]
    problems = link_problems(layout.link_report(geometry), layout.link_ohms(geometry))
    assert any(problem.startswith("links from") for problem in problems)
