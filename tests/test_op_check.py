"""Tests of scripts/op_check.py on short ngspice logs written for the purpose (tests/cases/op)."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "op_check.py"
CASES = ROOT / "tests" / "cases" / "op"


def run(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "run.log")
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path)})


@pytest.mark.parametrize("case", ["direct.log", "gmin.log"])
def test_operating_point_from_iteration_passes(tmp_path, case):
    result = run(tmp_path, case)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_transient_fallback_fails(tmp_path):
    result = run(tmp_path, "fallback.log")
    assert result.returncode == 1
    assert "fell back to a transient" in result.stderr


@pytest.mark.parametrize("case, message", [("no_analysis.log", "no analysis"), (None, "cannot read")])
def test_broken_log_fails(tmp_path, case, message):
    result = run(tmp_path, case)
    assert result.returncode == 1
    assert message in result.stderr


def test_path_argument(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "fallback.log")], capture_output=True, text=True)
    assert result.returncode == 1
