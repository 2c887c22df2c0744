#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 10


class CurveError(ValueError):
    pass


def read_curve(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise CurveError(f"{path}: not a text file") from error

    rows = []
    first = True
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        header, first = first, False
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # wr_vecnames puts one line of names ahead of the data
            if header:
                continue
            values = []
        if len(values) != 2:
            raise CurveError(f"{path}:{number}: expected two numbers, got {line.strip()!r}")
        rows.append(values)

    if not rows:
        raise CurveError(f"{path}: no data")
    return check_curve(rows, str(path))


def check_curve(points, source):
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2:
        raise CurveError(f"{source}: expected rows of two values")
    if len(points) < MIN_POINTS:
        raise CurveError(f"{source}: {len(points)} points, at least {MIN_POINTS} needed")
    if not np.isfinite(points).all():
        raise CurveError(f"{source}: values are not finite")

    step = np.diff(points[:, 0])
    if (step < 0).all():
        points = points[::-1]
        step = -step[::-1]
    if not (step > 0).all():
        raise CurveError(f"{source}: forced voltage is not monotonic")

    # the rotated curve is single valued only while the slope stays below +1
    if not (np.diff(points[:, 1]) < step).all():
        raise CurveError(f"{source}: slope reaches +1, not an inverter transfer curve")
    return points


# 45 degree rotation of Seevinck, List and Lohstroh (IEEE JSSC, 1987)
def rotate(q, qb):
    return (q - qb) * math.sqrt(0.5), (q + qb) * math.sqrt(0.5)


def lobe_margins(right, left):
    right = check_curve(right, "right curve")
    left = check_curve(left, "left curve")

    # right is qb = f(q), left is q = g(qb) and gets mirrored
    u_right, v_right = rotate(right[:, 0], right[:, 1])
    u_left, v_left = rotate(left[::-1, 1], left[::-1, 0])

    start = max(u_right[0], u_left[0])
    stop = min(u_right[-1], u_left[-1])
    if not start < stop:
        raise CurveError("curves do not overlap in the butterfly plane")

    # both polylines are linear between their own samples, so the union is exact
    axis = np.union1d(u_right, u_left)
    axis = axis[(axis >= start) & (axis <= stop)]
    gap = np.interp(axis, u_right, v_right) - np.interp(axis, u_left, v_left)

    # positive gap: q-low lobe, negative gap: q-high lobe
    best_low = np.maximum.accumulate(gap)
    best_high = np.maximum.accumulate(-gap[::-1])[::-1]

    # metastable point: gap turns from positive to negative
    filled = np.flatnonzero(gap)
    before, after = filled[:-1], filled[1:]
    crossing = (gap[before] > 0) & (gap[after] < 0)
    if crossing.any():
        low = best_low[before[crossing]]
        high = best_high[after[crossing]]
        pick = np.argmax(np.minimum(low, high))
        low, high = low[pick], high[pick]
    else:
        # monostable: a collapsed lobe reads 0, never negative
        low = max(gap.max(), 0.0)
        high = max(-gap.min(), 0.0)
        if low >= high:
            high = 0.0
        else:
            low = 0.0

    return float(low) * math.sqrt(0.5), float(high) * math.sqrt(0.5)


def main(argv=None):
    parser = argparse.ArgumentParser(
        usage="%(prog)s [-h] [RIGHT LEFT]",
        description="Butterfly static noise margin of a 6T cell.",
    )
    parser.add_argument(
        "curves",
        nargs="*",
        metavar="FILE",
        help="right sweep (qb against q) and left sweep (q against qb); "
        "default vtc_right.txt and vtc_left.txt in $SIGNOFF_DIR",
    )
    args = parser.parse_args(argv)

    if len(args.curves) == 2:
        right_path, left_path = args.curves
    elif not args.curves:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
        right_path, left_path = folder / "vtc_right.txt", folder / "vtc_left.txt"
    else:
        parser.error("give both RIGHT and LEFT files, or neither")

    try:
        low, high = lobe_margins(read_curve(right_path), read_curve(left_path))
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    for name, value in (("snm_mv", min(low, high)), ("snm_low_mv", low), ("snm_high_mv", high)):
        print(f"{name} = {value * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
