#!/usr/bin/env python3
"""Generates the macro_check.py test inputs in this folder.

A short synthetic run of the macro bench's outputs, with answers known by construction:
two reads (0x0001 at 10 ns, 0x8000 at 15 ns), a sleep request at 20.5 ns seen at the
edges of 25 and 30 ns, the header opening at 30.5 ns and the clock stopping low; the
clock restarts at 60 ns, sleep_req falls at 65.2 ns, ready rises at 72 ns, and the held
read (0xAAAA) is accepted at 75 ns, its slowest bit settling 1.3 ns later, so the wake
time is 76.35 - 65.25 = 11.10 ns at the half-supply crossings. The header closes at 66.05 ns, after
E0 at 65 ns, and the slowest of rail and bitlines (bl, last below 50 mV from the supply at
68.0 ns, next point 68.1 ns) gives a recovery time of 3.1 ns from E0. A last read of 0x5555 at 80 ns.
"""

import json
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
SUPPLY = 1.8
BITS = 16
RAMP = 0.1  # ns, every edge
STOP = 90.0  # ns
WAKE_NS = 76.35 - 65.25


def wave(changes, initial):
    """Corners (time in ns, volts) of a logic waveform from (time, level) changes with RAMP-long edges."""
    points_t, points_v = [0.0], [initial]
    for at, value in changes:
        points_t += [at, at + RAMP]
        points_v += [points_v[-1], value]
    points_t.append(STOP)
    points_v.append(points_v[-1])
    return np.array(points_t), SUPPLY * np.array(points_v)


def clock(edges):
    changes = []
    for edge in edges:
        changes += [(edge, 1), (edge + 2.5, 0)]
    return changes


def run(entry_edges=2, words=None, ready_at=72.0):
    """Waveform columns of a run whose request is seen at entry_edges edges before the header opens."""
    opens = 20.0 + 5.0 * entry_edges + 0.5
    stop = opens - 0.5
    edges = [5.0 * k for k in range(1, int(stop / 5.0) + 1)] + [60.0 + 5.0 * k for k in range(6)]
    words = words or [(11.0, 0x0001), (16.0, 0x8000), (76.3, 0xAAAA), (81.0, 0x5555)]
    corners = {
        "clk": wave(clock(edges), 0),
        "sleep_req": wave([(20.5, 1), (65.2, 0)], 0),
        "ready": wave([(opens, 0), (ready_at, 1)], 1),
        "v(xmac.sleep)": wave([(opens, 1), (66.0, 0)], 0),
        "v(xmac.vvdd)": wave([(opens, 0.667), (66.0, 1)], 1),
        "v(xmac.xcol0.bl)": wave([(opens, 0.9), (68.0, 1)], 1),
        "v(xmac.xcol0.blb)": wave([(opens, 0.95), (66.5, 1)], 1),
    }
    for bit in range(BITS):
        corners[f"dout{bit}"] = wave([(at, (word >> bit) & 1) for at, word in words], 0)
    # the time points are the waveforms' corners, so that straight lines between them are exact
    time = np.unique(np.round(np.concatenate([t for t, _ in corners.values()]), 6))
    columns = {"time": time * 1e-9}
    columns.update({name: np.interp(time, t, v) for name, (t, v) in corners.items()})
    return columns, stop


def expect(stop):
    return {
        "function": [[10.0, 0x0001], [15.0, 0x8000]],
        "retention": [[75.0, 0xAAAA], [80.0, 0x5555]],
        "wake": {"request_ns": 65.2, "edge_ns": 75.0, "word": 0xAAAA},
        "sleep_entry": {"request_ns": 20.5, "clock_stop_ns": stop + 2.5},
    }


def write_waves(name, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (FOLDER / name).write_text("\n".join(lines) + "\n")


def write_flags(name, residual_pct=1.2, errors_release=0):
    text = (f"supply = {SUPPLY}\npattern_errors_op = 0\npattern_errors_release = {errors_release}\n"
            f"pattern_errors_sleep = 0\nrail_v = 1.2\nrail_end_v = 1.2\nresidual_pct = {residual_pct}\n")
    (FOLDER / name).write_text(text)


def main():
    columns, stop = run()
    write_waves("dout.txt", columns)
    (FOLDER / "expect.json").write_text(json.dumps(expect(stop), indent=1) + "\n")
    write_flags("flags.txt")
    write_flags("flags_unsettled.txt", residual_pct=6.0)
    write_flags("flags_lost.txt", errors_release=3)

    # one wrong bit in the second read: bit 3 set in 0x8000
    wrong, _ = run(words=[(11.0, 0x0001), (16.0, 0x8008), (76.3, 0xAAAA), (81.0, 0x5555)])
    write_waves("dout_one_wrong.txt", wrong)

    # the request seen at three edges before the header opens
    late, late_stop = run(entry_edges=3)
    write_waves("dout_three_edges.txt", late)
    (FOLDER / "expect_three_edges.json").write_text(json.dumps(expect(late_stop), indent=1) + "\n")

    # the held read returns the other checkerboard word: no wake figure, two retention reads wrong
    stale, _ = run(words=[(11.0, 0x0001), (16.0, 0x8000), (76.3, 0x5555), (81.0, 0x5555)])
    write_waves("dout_stale_wake.txt", stale)

    # ready already high at the edge before the accepting one: the read was accepted a cycle early
    early, _ = run(ready_at=67.0)
    write_waves("dout_ready_early.txt", early)

    text = (FOLDER / "dout.txt").read_text().splitlines()
    garbled = list(text)
    garbled[20] = garbled[20].replace("e-", "x-", 1)
    (FOLDER / "dout_garbled.txt").write_text("\n".join(garbled) + "\n")
    short = list(text)
    short[21] = " ".join(short[21].split()[:-1])
    (FOLDER / "dout_short_row.txt").write_text("\n".join(short) + "\n")
    header = text[0].replace("v(xmac.sleep)", "v(xmac.slp)")
    (FOLDER / "dout_wrong_columns.txt").write_text("\n".join([header] + text[1:]) + "\n")
    (FOLDER / "flags_garbled.txt").write_text("supply = 1.8\npattern_errors_op = none\n")
    (FOLDER / "flags_no_residual.txt").write_text("supply = 1.8\npattern_errors_op = 0\npattern_errors_release = 0\n")

    # a wake bench: it starts in sleep at its operating point, so it has no function reads, no
    # sleep entry and no residual
    wake_only = expect(stop)
    wake_only.update({"start": "operating point", "function": [], "sleep_entry": None})
    (FOLDER / "expect_operating_point.json").write_text(json.dumps(wake_only, indent=1) + "\n")
    (FOLDER / "flags_operating_point.txt").write_text(
        f"supply = {SUPPLY}\npattern_errors_op = 0\npattern_errors_release = 0\nrail_v = 1.2\nrail_wake_v = 1.2\n")
    (FOLDER / "flags_operating_point_lost.txt").write_text(
        f"supply = {SUPPLY}\npattern_errors_op = 0\npattern_errors_release = 2\nrail_v = 1.2\nrail_wake_v = 1.2\n")


if __name__ == "__main__":
    main()
