"""A run whose operating point fell back to ngspice's transient one must fail, in a deck's post
step and in a command bench's own ngspice run."""

import os
import pathlib
import shutil
import stat

import pytest

import measure

CASES = pathlib.Path(__file__).parent / "cases" / "ngspice_logs"


def deck_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return str(tmp_path)


def test_transient_operating_point_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="fell back to its transient one"):
        measure.deck_log(deck_folder(tmp_path, "transient_op.log"))


def test_true_operating_point_passes(tmp_path):
    lines = measure.deck_log(deck_folder(tmp_path, "true_op.log"))
    assert "Note: Dynamic gmin stepping completed" in lines


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no ngspice log"):
        measure.deck_log(str(tmp_path))


@pytest.mark.parametrize("case, code", [("transient_op.log", 1), ("true_op.log", None)])
def test_post_step_checks_the_log_before_measuring(tmp_path, monkeypatch, case, code):
    monkeypatch.setenv("SIGNOFF_DIR", deck_folder(tmp_path, case))
    measured = []
    if code is None:
        measure.run(measured.append)
        assert measured == [str(tmp_path)]
    else:
        with pytest.raises(SystemExit) as stop:
            measure.run(measured.append)
        assert stop.value.code == code
        assert measured == []


def fake_ngspice(folder, text):
    """an ngspice on PATH that prints a given log and exits 0"""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{text}'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("case, fails", [("transient_op.log", True), ("true_op.log", False)])
def test_command_bench_run_checks_its_log(tmp_path, monkeypatch, case, fails):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_ngspice(tools, CASES / case)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "run.sp").write_text("* deck\n.end\n")
    if fails:
        with pytest.raises(measure.MeasureError, match="run.log: the operating point failed"):
            measure.ngspice(str(tmp_path), "run.sp")
    else:
        assert "Note: Dynamic gmin stepping completed" in measure.ngspice(str(tmp_path), "run.sp")
