import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "snm.py"
CASES = ROOT / "tests" / "cases" / "snm"
VDD = 1.8
STEP = 0.005

spec = importlib.util.spec_from_file_location("snm", SCRIPT)
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)


def sweep(step=STEP):
    return np.linspace(0.0, VDD, round(VDD / step) + 1)


def pwl_inverter(low_knee, high_knee, low_level=0.0, step=STEP):
    forced = sweep(step)
    measured = np.interp(forced, [0.0, low_knee, high_knee, VDD], [VDD, VDD, low_level, low_level])
    return np.column_stack([forced, measured])


def step_inverter(threshold):
    forced = sweep()
    return np.column_stack([forced, np.where(forced < threshold, VDD, 0.0)])


def tanh_inverter(threshold, gain, step=STEP):
    forced = sweep(step)
    return np.column_stack([forced, VDD / 2 * (1 - np.tanh(gain * (forced - threshold) / VDD))])


def pwl_low_lobe(right_knees, left_knees):
    (a1, b1), (a2, b2) = right_knees, left_knees
    gain = VDD / (b1 - a1)
    assert a1 + b2 <= VDD
    return (VDD - b2 + gain * a1) / (1 + gain)


def run(*args, env=None, cwd=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        capture_output=True,
        text=True,
        env=env,
        cwd=cwd,
        timeout=30,
    )


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
        assert match, line
        values[match[1]] = float(match[2])
    return values


def test_ideal_steps_at_half_supply():
    cell = step_inverter(VDD / 2)
    low, high = snm.lobe_margins(cell, cell)
    assert low == pytest.approx(VDD / 2, abs=STEP)
    assert high == pytest.approx(VDD / 2, abs=STEP)


def test_symmetric_pwl_square_spans_both_knees():
    low_knee, high_knee = 0.6, VDD - 0.6
    cell = pwl_inverter(low_knee, high_knee)
    low, high = snm.lobe_margins(cell, cell)
    assert low == pytest.approx(low_knee, abs=1e-9)
    assert high == pytest.approx(low_knee, abs=1e-9)


def test_read_disturbed_pwl():
    low_knee, high_knee, low_level = 0.6, 1.0, 0.2
    gain = (VDD - low_level) / (high_knee - low_knee)
    expected = (VDD - high_knee + gain * (low_knee - low_level)) / (1 + gain)
    assert expected > low_knee - low_level

    cell = pwl_inverter(low_knee, high_knee, low_level)
    low, high = snm.lobe_margins(cell, cell)
    assert low == pytest.approx(expected, abs=1e-9)
    assert high == pytest.approx(expected, abs=1e-9)


def test_unequal_pwl_lobes():
    right_knees, left_knees = (0.6, 1.2), (0.5, 1.1)
    low, high = snm.lobe_margins(pwl_inverter(*right_knees), pwl_inverter(*left_knees))
    assert low == pytest.approx(pwl_low_lobe(right_knees, left_knees), abs=1e-9)
    assert high == pytest.approx(pwl_low_lobe(left_knees, right_knees), abs=1e-9)
    assert (low, high) == pytest.approx((0.625, 0.525), abs=1e-9)


def test_unequal_step_lobes():
    right_threshold, left_threshold = 0.7, 1.2
    low, high = snm.lobe_margins(step_inverter(right_threshold), step_inverter(left_threshold))
    assert low == pytest.approx(min(right_threshold, VDD - left_threshold), abs=STEP)
    assert high == pytest.approx(min(VDD - right_threshold, left_threshold), abs=STEP)


@pytest.mark.parametrize("shift", [-0.1, 0.1])
def test_minimum_follows_the_smaller_lobe(shift, tmp_path):
    right = pwl_inverter(0.6, 1.2)
    left = pwl_inverter(0.6 + shift, 1.2 + shift)
    large = pwl_low_lobe((0.6, 1.2), (0.5, 1.1))
    small = pwl_low_lobe((0.5, 1.1), (0.6, 1.2))
    expected = (large, small) if shift < 0 else (small, large)

    assert snm.lobe_margins(right, left) == pytest.approx(expected, abs=1e-9)

    np.savetxt(tmp_path / "right.txt", right, header="v-sweep v(xcell.qb)", comments="")
    np.savetxt(tmp_path / "left.txt", left, header="v-sweep v(xcell.q)", comments="")
    result = run(tmp_path / "right.txt", tmp_path / "left.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_low_mv"] == pytest.approx(expected[0] * 1e3, abs=0.01)
    assert values["snm_high_mv"] == pytest.approx(expected[1] * 1e3, abs=0.01)
    assert values["snm_mv"] == pytest.approx(small * 1e3, abs=0.01)


def test_swapped_files_keep_the_cell_margin():
    right, left = pwl_inverter(0.6, 1.2), pwl_inverter(0.5, 1.1)
    low, high = snm.lobe_margins(right, left)
    swapped_low, swapped_high = snm.lobe_margins(left, right)
    assert min(swapped_low, swapped_high) == pytest.approx(min(low, high), abs=1e-9)
    assert (swapped_low, swapped_high) == pytest.approx((high, low), abs=1e-9)


def test_forgetting_the_mirror_changes_the_answer():
    right, left = tanh_inverter(0.85, 8.0), tanh_inverter(0.95, 8.0)
    low, high = snm.lobe_margins(right, left)
    assert high - low == pytest.approx(0.1, abs=0.002)
    assert min(low, high) > 0.4

    unmirrored = left[:, ::-1]
    assert min(snm.lobe_margins(right, unmirrored)) < 0.1
    assert min(snm.lobe_margins(left, right)) == pytest.approx(min(low, high), abs=1e-9)


def test_coarse_sweep_matches_fine_sweep():
    coarse = snm.lobe_margins(tanh_inverter(0.85, 8.0), tanh_inverter(0.95, 8.0))
    fine = snm.lobe_margins(tanh_inverter(0.85, 8.0, 5e-5), tanh_inverter(0.95, 8.0, 5e-5))
    assert coarse == pytest.approx(fine, abs=1e-3)


@pytest.mark.parametrize("reflect", [False, True])
def test_monostable_cell(reflect):
    right = pwl_inverter(0.6, 1.2, low_level=0.4)
    left = pwl_inverter(0.1, 0.5)
    if reflect:
        right, left = VDD - right[::-1], VDD - left[::-1]
    low, high = snm.lobe_margins(right, left)
    collapsed, kept = (low, high) if reflect else (high, low)
    assert collapsed == 0.0
    assert kept > 0.5


def test_reversed_sweep_direction():
    right, left = pwl_inverter(0.6, 1.2), pwl_inverter(0.5, 1.1)
    assert snm.lobe_margins(right[::-1], left[::-1]) == pytest.approx(snm.lobe_margins(right, left))


def test_case_files_through_functions():
    right = snm.read_curve(CASES / "vtc_right.txt")
    left = snm.read_curve(CASES / "vtc_left.txt")
    assert np.array_equal(left, snm.read_curve(CASES / "vtc_left_bare.txt"))
    assert snm.lobe_margins(right, left) == pytest.approx((0.625, 0.525), abs=1e-9)


def test_command_line_with_paths():
    result = run(CASES / "vtc_right.txt", CASES / "vtc_left_bare.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "snm_mv = 525.00"
    assert figures(result.stdout) == {"snm_mv": 525.0, "snm_low_mv": 625.0, "snm_high_mv": 525.0}


def test_command_line_signoff_dir(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    from_variable = run(env={**env, "SIGNOFF_DIR": str(CASES)}, cwd=tmp_path)
    from_folder = run(env=env, cwd=CASES)
    assert from_variable.returncode == 0, from_variable.stderr
    assert from_folder.stdout == from_variable.stdout
    assert figures(from_variable.stdout)["snm_mv"] == 525.0


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "cannot read"),
        ("empty.txt", "no data"),
        ("short.txt", "points"),
        ("garbled.txt", "expected two numbers"),
        ("nan.txt", "not finite"),
        ("unsorted.txt", "not monotonic"),
    ],
)
def test_broken_inputs(name, message):
    with pytest.raises(snm.CurveError, match=message):
        snm.read_curve(CASES / name)

    for args in [(CASES / "vtc_right.txt", CASES / name), (CASES / name, CASES / "vtc_left.txt")]:
        result = run(*args)
        assert result.returncode != 0
        assert "snm_mv" not in result.stdout
        assert result.stdout == ""
        assert len(result.stderr.strip().splitlines()) == 1
        assert message in result.stderr


def test_missing_default_files(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = run(env=env)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vtc_right.txt" in result.stderr


def test_one_path_is_a_usage_error():
    result = run(CASES / "vtc_right.txt")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize(
    "points, message",
    [
        (np.full((20, 2), np.nan), "not finite"),
        (pwl_inverter(0.6, 1.2)[:9], "points"),
        (pwl_inverter(0.6, 1.2)[[0, 2, 1, *range(3, 20)]], "not monotonic"),
        (np.column_stack([sweep(), sweep()]), "slope"),
    ],
)
def test_broken_arrays(points, message):
    with pytest.raises(snm.CurveError, match=message):
        snm.lobe_margins(points, pwl_inverter(0.6, 1.2))


def test_disjoint_curves():
    right = pwl_inverter(0.6, 1.2)
    left = np.column_stack([right[:, 0], right[:, 1] + 10.0])
    with pytest.raises(snm.CurveError, match="overlap"):
        snm.lobe_margins(right, left)
