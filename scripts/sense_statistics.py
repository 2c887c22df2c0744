#!/usr/bin/env python3
"""Spreads of the sense_offset bench's split and offset over a long mismatch run.

Reads run.log of every sample folder under the bench's run folder (signoff sim ... sense_offset
--samples N), takes the figures that the deck echoes, and prints for each its count, mean,
standard deviation, smallest and largest value, and the margin that the split and offset
spreads leave at a given number of standard deviations when they are taken as independent.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ["split0_mv", "split1_mv", "split_mv", "offset_mv", "margin_mv"]
LINE = re.compile(r"^(\w+) = (\S+)$")


class StatisticsError(ValueError):
    pass


def read_sample(log):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise StatisticsError(f"{log}: cannot read ({error.strerror})") from error
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StatisticsError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StatisticsError(f"{log}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise StatisticsError(f"{log}: a figure is not finite")
    return values


def collect(folder):
    logs = sorted(Path(folder).glob("*sample_*/run.log"))
    if not logs:
        raise StatisticsError(f"{folder}: no sample folders with a run.log")
    return {log.parent.name: read_sample(log) for log in logs}


def spreads(samples):
    table = {}
    for name in FIGURES:
        values = np.array([sample[name] for sample in samples.values()])
        table[name] = {"count": len(values), "mean": values.mean(), "sigma": values.std(ddof=1) if len(values) > 1 else 0.0,
                       "min": values.min(), "max": values.max()}
    return table


def margin_at(table, sigmas):
    """Mean split less the mean offset magnitude, less sigmas times the two spreads added in quadrature."""
    split, offset = table["split_mv"], table["offset_mv"]
    return split["mean"] - abs(offset["mean"]) - sigmas * math.hypot(split["sigma"], offset["sigma"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split and offset spreads of a sense_offset mismatch run.")
    parser.add_argument("folder", help="the bench's run folder, with one sub-folder a sample")
    parser.add_argument("--sigmas", type=float, default=4.0, help="spreads at which the margin is given")
    args = parser.parse_args(argv)
    try:
        table = spreads(collect(args.folder))
    except StatisticsError as error:
        print(f"sense_statistics: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<12}{'count':>7}{'mean':>10}{'sigma':>10}{'min':>10}{'max':>10}")
    for name, row in table.items():
        print(f"{name:<12}{row['count']:>7}{row['mean']:>10.1f}{row['sigma']:>10.1f}{row['min']:>10.1f}{row['max']:>10.1f}")
    print(f"margin at {args.sigmas:g} sigma of split and offset = {margin_at(table, args.sigmas):.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
