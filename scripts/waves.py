from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_waves(path, names, min_rows=10):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise WaveError(f"{path}: not a text file") from error
    if not lines:
        raise WaveError(f"{path}: empty")

    found = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].split()]
    expected = ["time"] + list(names)
    if found != expected:
        raise WaveError(f"{path}: columns {found}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(expected):
            raise WaveError(f"{path}:{number}: {len(values)} columns, expected {len(expected)}")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    if not np.isfinite(data).all():
        raise WaveError(f"{path}: values are not finite")
    if not (np.diff(data[:, 0]) > 0).all():
        raise WaveError(f"{path}: time is not increasing")
    return {name: data[:, index] for index, name in enumerate(expected)}


def crossings(time, wave, threshold, rising=True):
    """Interpolated times at which wave crosses threshold in one direction."""
    above = wave > threshold
    edges = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[edges], time[edges + 1], wave[edges], wave[edges + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def supply_level(wave, path):
    """The high level of a full-swing logic wave, the bench's supply."""
    level = float(np.max(wave))
    if not 0.5 < level < 5.0:
        raise WaveError(f"{path}: a logic wave peaks at {level:.3g} V, not at a supply")
    return level
