import os
import stat

import pytest

from farl.ngspice import BenchError, run_ngspice

DIVIDER = ["ngspice runner, divider", "V1 a 0 1", "R1 a b 1k", "R2 b 0 1k",
           ".control", "set num_threads=1", "op", "print v(b)", ".endc", ".end", ""]


def deck(*lines):
    return "\n".join(lines)


def fake_ngspice(folder, monkeypatch, printed, code=0):
    """An ngspice on PATH that prints the given line and exits with the given code."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\necho 'Circuit: fake'\necho '{printed}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_clean_deck_passes(tmp_path):
    log = run_ngspice(tmp_path, "divider.sp", deck(*DIVIDER))
    lines = [line for line in log.read_text().splitlines() if line.startswith("v(b) =")]
    assert len(lines) == 1 and float(lines[0].split("=")[1]) == pytest.approx(0.5)


def test_missing_include_fails(tmp_path):
    lines = list(DIVIDER)
    lines.insert(1, f".include {tmp_path / 'missing.sp'}")
    with pytest.raises(BenchError):
        run_ngspice(tmp_path, "include.sp", deck(*lines))


def test_unknown_subcircuit_fails(tmp_path):
    lines = list(DIVIDER)
    lines.insert(4, "X1 b 0 nosuch")
    with pytest.raises(BenchError):
        run_ngspice(tmp_path, "unknown.sp", deck(*lines))


def test_failed_operating_point_fails(tmp_path):
    # two sources fighting on one node leave no operating point
    with pytest.raises(BenchError):
        run_ngspice(tmp_path, "fight.sp", deck("ngspice runner, fight", "V1 a 0 1", "V2 a 0 2",
                                               ".control", "op", "print v(a)", ".endc", ".end", ""))


@pytest.mark.parametrize("printed", ["Note: Transient op started", "Warning: singular matrix:  check node a",
                                     "could not load: unable to open model.so", "Error: anything at all"])
def test_voiding_line_with_a_clean_exit_fails(tmp_path, monkeypatch, printed):
    fake_ngspice(tmp_path, monkeypatch, printed)
    with pytest.raises(BenchError, match="ngspice fake.sp"):
        run_ngspice(tmp_path, "fake.sp", deck(*DIVIDER))


def test_exit_code_alone_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "nothing wrong printed", code=1)
    with pytest.raises(BenchError, match="exited 1"):
        run_ngspice(tmp_path, "fake.sp", deck(*DIVIDER))


def test_quiet_fake_passes(tmp_path, monkeypatch):
    # the fake itself is not what fails the cases above
    fake_ngspice(tmp_path, monkeypatch, "nothing wrong printed")
    assert run_ngspice(tmp_path, "fake.sp", deck(*DIVIDER)).is_file()
