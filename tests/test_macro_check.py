"""Tests of scripts/macro_check.py on the synthetic runs of tests/cases/macro (see make_cases.py there)."""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "macro_check.py"
CASES = ROOT / "tests" / "cases" / "macro"
WAKE_NS = 76.35 - 65.25

spec = importlib.util.spec_from_file_location("macro_check", SCRIPT)
macro_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_check)


def run_check(tmp_path, dout="dout.txt", flags="flags.txt", expect="expect.json"):
    """Runs the script as signoff does, from a run folder; returns (exit code, figures, stderr)."""
    for source, target in ((dout, "dout.txt"), (flags, "flags.txt")):
        if source is not None:
            shutil.copy(CASES / source, tmp_path / target)
    result = subprocess.run([sys.executable, str(SCRIPT), "--expect", str(CASES / expect)],
                            capture_output=True, text=True, cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_clean_run_known_answers(tmp_path):
    code, figures, _ = run_check(tmp_path)
    assert code == 0
    assert figures["function_errors"] == 0
    assert figures["retention_errors"] == 0
    assert figures["sleep_entry_edges"] == 2
    assert figures["wake_ns"] == pytest.approx(WAKE_NS, abs=0.01)
    assert figures["recovery_ns"] == pytest.approx(3.1, abs=0.01)


def test_one_wrong_bit_is_counted_once(tmp_path):
    _, figures, _ = run_check(tmp_path, dout="dout_one_wrong.txt")
    assert figures["function_errors"] == 1
    assert figures["retention_errors"] == 0


def test_three_entry_edges_are_counted(tmp_path):
    _, figures, _ = run_check(tmp_path, dout="dout_three_edges.txt", expect="expect_three_edges.json")
    assert figures["sleep_entry_edges"] == 3


def test_wrong_word_after_wake_gives_no_wake_time(tmp_path):
    code, figures, _ = run_check(tmp_path, dout="dout_stale_wake.txt")
    assert code == 0
    assert "wake_ns" not in figures
    assert figures["retention_errors"] == 16  # 0x5555 read where 0xAAAA was stored: every bit


def test_read_accepted_a_cycle_early_gives_no_wake_time(tmp_path):
    _, figures, _ = run_check(tmp_path, dout="dout_ready_early.txt")
    assert "wake_ns" not in figures
    assert figures["retention_errors"] == 0


@pytest.mark.parametrize("flags", ["flags_unsettled.txt", "flags_lost.txt"])
def test_unsettled_or_lost_start_voids_retention_and_wake(tmp_path, flags):
    code, figures, stderr = run_check(tmp_path, flags=flags)
    assert code == 0
    assert figures["function_errors"] == 0
    assert "retention_errors" not in figures and "wake_ns" not in figures
    assert "void" in stderr


def test_operating_point_start_needs_no_residual(tmp_path):
    code, figures, _ = run_check(tmp_path, flags="flags_operating_point.txt", expect="expect_operating_point.json")
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(WAKE_NS, abs=0.01)
    assert figures["recovery_ns"] == pytest.approx(3.1, abs=0.01)
    assert figures["retention_errors"] == 0
    assert "function_errors" not in figures and "sleep_entry_edges" not in figures


def test_operating_point_start_with_lost_pattern_is_void(tmp_path):
    code, figures, stderr = run_check(tmp_path, flags="flags_operating_point_lost.txt",
                                      expect="expect_operating_point.json")
    assert code == 0
    assert figures == {}
    assert "void" in stderr


def test_pulled_start_still_needs_its_residual(tmp_path):
    code, _, stderr = run_check(tmp_path, flags="flags_operating_point.txt")
    assert code == 1
    assert "flags lack residual_pct" in stderr


@pytest.mark.parametrize("dout, flags, message", [
    ("dout_garbled.txt", "flags.txt", "not a row of numbers"),
    ("dout_short_row.txt", "flags.txt", "columns, expected"),
    ("dout_wrong_columns.txt", "flags.txt", "expected"),
    (None, "flags.txt", "cannot read"),
    ("dout.txt", None, "cannot read"),
    ("dout.txt", "flags_garbled.txt", "not 'name = number'"),
    ("dout.txt", "flags_no_residual.txt", "flags lack residual_pct"),
])
def test_broken_inputs_fail(tmp_path, dout, flags, message):
    code, figures, stderr = run_check(tmp_path, dout=dout, flags=flags)
    assert code == 1
    assert figures == {}
    assert message in stderr


def test_empty_waves_fail(tmp_path):
    (tmp_path / "dout.txt").write_text("")
    shutil.copy(CASES / "flags.txt", tmp_path / "flags.txt")
    with pytest.raises(macro_check.CheckError, match="empty"):
        macro_check.read_waves(tmp_path / "dout.txt")


def test_strobe_outside_the_run_fails():
    waves = macro_check.read_waves(CASES / "dout.txt")
    with pytest.raises(macro_check.CheckError, match="outside the run"):
        macro_check.bit_errors(waves, [(200.0, 0)], 1.8)
