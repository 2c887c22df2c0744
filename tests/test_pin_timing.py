import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pin_timing", ROOT / "scripts" / "pin_timing.py")
pin_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_timing)
MeasureError = pin_timing.MeasureError

# a 1.8 V ramp from 1 ns to 2 ns, flat on either side
TIMES = [0.0, 1e-9, 2e-9, 3e-9]
RISING = [0.0, 0.0, 1.8, 1.8]
FALLING = [1.8, 1.8, 0.0, 0.0]


def test_crossing_of_a_ramp():
    assert pin_timing.crossing(TIMES, RISING, 0.9, 0.0, True) == pytest.approx(1.5e-9)
    assert pin_timing.crossing(TIMES, FALLING, 0.45, 0.0, False) == pytest.approx(1.75e-9)


def test_crossing_in_the_wrong_direction_or_too_early_is_not_found():
    with pytest.raises(MeasureError):
        pin_timing.crossing(TIMES, RISING, 0.9, 0.0, False)
    with pytest.raises(MeasureError):
        pin_timing.crossing(TIMES, RISING, 0.9, 1.6e-9, True)


def test_crossing_after_a_time_takes_the_next_one():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    pulses = [0.0, 1.8, 0.0, 1.8, 0.0]
    assert pin_timing.crossing(times, pulses, 0.9, 1e-9, True) == pytest.approx(2.5e-9)


def test_crossing_rejects_a_garbled_signal():
    with pytest.raises(MeasureError):
        pin_timing.crossing(list(reversed(TIMES)), RISING, 0.9, 0.0, True)
    with pytest.raises(MeasureError):
        pin_timing.crossing(TIMES, RISING[:3], 0.9, 0.0, True)


def test_level_at():
    assert pin_timing.level_at(TIMES, RISING, 1.25e-9) == pytest.approx(0.45)
    assert pin_timing.level_at(TIMES, FALLING, 2.5e-9) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        pin_timing.level_at(TIMES, RISING, 4e-9)


@pytest.mark.parametrize("threshold", [-123e-12, 37e-12])
def test_bisect_finds_the_boundary_within_its_resolution(threshold):
    taken, missed = pin_timing.bisect(lambda at: at < threshold, -1e-9, 1e-9, 5e-12)
    assert taken < threshold <= missed
    assert missed - taken <= 5e-12


def test_bisect_fails_when_the_ends_do_not_bracket():
    with pytest.raises(MeasureError):
        pin_timing.bisect(lambda at: True, -1e-9, 1e-9, 5e-12)
    with pytest.raises(MeasureError):
        pin_timing.bisect(lambda at: False, -1e-9, 1e-9, 5e-12)
    with pytest.raises(MeasureError):
        pin_timing.bisect(lambda at: at > 0, -1e-9, 1e-9, 5e-12)
    with pytest.raises(MeasureError):
        pin_timing.bisect(lambda at: at < 0, 1e-9, -1e-9, 5e-12)


def test_read_wrdata():
    text = " time v(clk) v(ready)\n 0 0 1.8\n 1e-12 0.1 1.7\n 2e-12 0.2 1.6\n"
    columns = pin_timing.read_wrdata(text)
    assert columns["time"] == [0.0, 1e-12, 2e-12]
    assert columns["v(ready)"] == [1.8, 1.7, 1.6]


@pytest.mark.parametrize("text", [
    " time v(clk)\n 0 0\n 1e-12 0.1 0.2\n",
    " time v(clk)\n 0 0\n 1e-12 nonsense\n",
    " time v(clk)\n 1e-12 0\n 0 0.1\n",
    " time v(clk)\n 0 0\n 1e-12 nan\n",
    " time v(clk)\n 0 0\n",
])
def test_read_wrdata_rejects_a_garbled_file(text):
    with pytest.raises(MeasureError):
        pin_timing.read_wrdata(text)
