#!/usr/bin/env python3
"""Figures of the macro and wake benches from their waveforms: wrong bits read back, wake time, sleep entry.

Reads dout.txt (wrdata of time, clk, sleep_req, ready, the internal sleep line, the
rail, column 0's bitlines and dout0..15) and flags.txt (figures of the settled start) from the run folder, and
the expected reads from the bench's expect file. Prints function_errors when the bench reads
before sleep, retention_errors, wake_ns and recovery_ns only when the sleep began from the
settled rail with the pattern stored, and sleep_entry_edges when the bench enters sleep and
the header opened.

A bench whose expect file gives "start": "operating point" begins in sleep at its DC
operating point, so its rail is settled by construction and no residual is read; the
pattern must still be stored there and at the wake.
"""
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

BITS = 16
STROBE_NS = 4.5
PERIOD_NS = 5.0
RESIDUAL_LIMIT_PCT = 5.0
RECOVERED_V = 0.05


class CheckError(ValueError):
    pass


def read_waves(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise CheckError(f"{path}: empty")
    names = lines[0].split()
    expected = (["time", "clk", "sleep_req", "ready", "xmac.sleep", "xmac.vvdd", "xmac.xcol0.bl", "xmac.xcol0.blb"]
                + [f"dout{b}" for b in range(BITS)])
    # wrdata writes v(x) as x once wr_vecnames is set
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    if names != expected:
        raise CheckError(f"{path}: columns {names}, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise CheckError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise CheckError(f"{path}:{number}: {len(values)} columns, expected {len(names)}")
        rows.append(values)
    data = np.array(rows)
    if len(data) < 2 or not np.isfinite(data).all() or not (np.diff(data[:, 0]) > 0).all():
        raise CheckError(f"{path}: time is not increasing or values are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_flags(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from error
    flags = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = line.partition("=")
        try:
            flags[name.strip()] = float(value)
        except ValueError:
            raise CheckError(f"{path}:{number}: not 'name = number'") from None
        if not equals or not math.isfinite(flags[name.strip()]):
            raise CheckError(f"{path}:{number}: not 'name = number'")
    return flags


def level(waves, time_ns, supply):
    time = waves["time"]
    at = time_ns * 1e-9
    if not time[0] <= at <= time[-1]:
        raise CheckError(f"strobe at {time_ns} ns lies outside the run")
    return [int(np.interp(at, time, waves[f"dout{b}"]) > 0.5 * supply) for b in range(BITS)]


def bit_errors(waves, reads, supply):
    errors = 0
    for edge_ns, word in reads:
        bits = level(waves, edge_ns + STROBE_NS, supply)
        errors += sum(bit != (word >> b) & 1 for b, bit in enumerate(bits))
    return errors


def settle_time(wave, time, start, stop, threshold):
    """Last crossing of threshold in [start, stop], or start when there is none."""
    window = (time >= start) & (time <= stop)
    above = wave[window] > threshold
    changes = np.flatnonzero(above[1:] != above[:-1])
    if not len(changes):
        return start
    index = np.flatnonzero(window)[changes[-1]]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def wake_time(waves, wake, supply):
    """From the wake request to the slowest dout bit of the first read after wake, in ns.

    The read is held by the host from before sleep and must be accepted at the first
    edge at which ready is high, and must return the right word; else there is no figure."""
    edge = wake["edge_ns"]
    time = waves["time"]
    ready = [np.interp((at - 0.1) * 1e-9, time, waves["ready"]) > 0.5 * supply for at in (edge - PERIOD_NS, edge)]
    if ready != [False, True]:
        return None
    if level(waves, edge + STROBE_NS, supply) != [(wake["word"] >> b) & 1 for b in range(BITS)]:
        return None
    request = settle_time(waves["sleep_req"], time, (wake["request_ns"] - 2) * 1e-9,
                          (wake["request_ns"] + 2) * 1e-9, 0.5 * supply)
    done = max(settle_time(waves[f"dout{b}"], time, edge * 1e-9, (edge + STROBE_NS) * 1e-9, 0.5 * supply)
               for b in range(BITS))
    return (done - request) * 1e9


def recovery_time(waves, wake, supply):
    """From E0, the edge that closes the header, to the rail and column 0's bitlines all within 50 mV of the supply, in ns.

    E0 is two cycles before the accepting edge; the header must have closed after it."""
    time = waves["time"]
    start, stop = (wake["edge_ns"] - 2 * PERIOD_NS) * 1e-9, wake["edge_ns"] * 1e-9
    if not crossings(-waves["xmac.sleep"], time, -0.5 * supply, start, stop):
        return None
    window = (time >= start) & (time <= stop)
    low = np.zeros(window.sum(), dtype=bool)
    for name in ("xmac.vvdd", "xmac.xcol0.bl", "xmac.xcol0.blb"):
        low |= waves[name][window] < supply - RECOVERED_V
    if not low.any():
        return 0.0
    last = np.flatnonzero(window)[np.flatnonzero(low)[-1]]
    if last + 1 >= len(time) or time[last + 1] > stop:
        return None
    return (time[last + 1] - start) * 1e9


def crossings(wave, time, threshold, start, stop):
    """Times of the rising crossings of threshold within [start, stop] (s)."""
    above = wave > threshold
    rises = np.flatnonzero(~above[:-1] & above[1:])
    found = []
    for index in rises:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        if start <= at <= stop:
            found.append(at)
    return found


def sleep_entry_edges(waves, entry, supply):
    """Rising clock edges seen with sleep_req high before the header opened, or None if it never did."""
    time = waves["time"]
    request, stop = entry["request_ns"] * 1e-9, entry["clock_stop_ns"] * 1e-9
    opened = crossings(waves["xmac.sleep"], time, 0.5 * supply, request, stop + 5e-9)
    if not opened:
        return None
    edges = crossings(waves["clk"], time, 0.5 * supply, request, opened[0])
    return sum(int(np.interp(at, time, waves["sleep_req"]) > 0.5 * supply) for at in edges)


def check(waves, flags, expect):
    pulled = expect.get("start", "pull") == "pull"
    needed = ["supply", "pattern_errors_op", "pattern_errors_release"] + (["residual_pct"] if pulled else [])
    for name in needed:
        if name not in flags:
            raise CheckError(f"flags lack {name}")
    supply = flags["supply"]
    figures = {}
    if expect["function"]:
        figures["function_errors"] = bit_errors(waves, expect["function"], supply)
    if expect.get("sleep_entry"):
        edges = sleep_entry_edges(waves, expect["sleep_entry"], supply)
        if edges is not None:
            figures["sleep_entry_edges"] = edges

    # the sleep figures stand only on a settled, correctly stored start
    settled = flags["pattern_errors_op"] == 0 and flags["pattern_errors_release"] == 0
    if pulled:
        settled = settled and abs(flags["residual_pct"]) <= RESIDUAL_LIMIT_PCT
    if settled:
        figures["retention_errors"] = bit_errors(waves, expect["retention"], supply)
        wake = wake_time(waves, expect["wake"], supply)
        if wake is not None:
            figures["wake_ns"] = wake
        recovery = recovery_time(waves, expect["wake"], supply)
        if recovery is not None:
            figures["recovery_ns"] = recovery
    return figures, settled


def main(argv=None):
    parser = argparse.ArgumentParser(description="Readback, retention and wake figures of the macro and wake benches.")
    parser.add_argument("--expect", default="benches/macro.expect.json")
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR") or ".")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        try:
            expect = json.loads(Path(args.expect).read_text())
        except (OSError, ValueError) as error:
            raise CheckError(f"{args.expect}: {error}") from error
        figures, settled = check(read_waves(run / "dout.txt"), read_flags(run / "flags.txt"), expect)
    except CheckError as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1
    if not settled:
        print("macro_check: the sleep did not start from the settled, stored pattern; "
              "retention and wake are void", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
