#!/usr/bin/env python3
"""Setup and hold of the sequencer's sleep_req and rst_n pins, from its mapped cells at transistor level.

Each search moves one pin change around a rising clock edge and asks whether that edge took
it, bisecting to 5 ps. The cells run alone with the macro's drive and loads, one ngspice
process per corner, driven through a pipe so that the kit's models are read once.
"""
import argparse
import concurrent.futures
import math
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SEQUENCER = ROOT / "build" / "cells" / "sleep_sequencer.spice"
BUFFERS = ROOT / "spice" / "row_decoder.spice"

PERIOD = 5e-9
EDGE = 100e-12
RESOLUTION = 5e-12
# a change is taken at an edge when the watched node has moved by the sample point, just
# before the falling edge at which the committed state follows the request
SAMPLE = PERIOD / 2 - 100e-12
# changes are placed within this reach of the edge, first at both ends to bracket the boundary
REACH = 1e-9
# a change put well clear of the edges before the one under test: just after a falling edge
EARLY = PERIOD / 2 + 100e-12
MAX_STEP = 5e-12

CORNERS = {
    "ss_0": ("ss", 1.62, 0),
    "ss_85": ("ss", 1.62, 85),
    "ff_85": ("ff", 1.98, 85),
    "tt_27": ("tt", 1.8, 27),
}


class MeasureError(ValueError):
    pass


# waveforms

def read_wrdata(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("the waveform file holds fewer than two points")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError("the waveform file names a column twice")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"line {number} has {len(fields)} values for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"line {number} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the time column does not rise")
    return columns


def check_signal(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a signal needs as many values as times, two at least")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times do not rise")


def crossing(times, values, level, after, rising):
    """First time after `after` at which the signal crosses level in the given direction, interpolated."""
    check_signal(times, values)
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            found = times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
            if found > after:
                return found
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.4g} s")


def level_at(times, values, at):
    """The signal's value at a time inside its span, interpolated."""
    check_signal(times, values)
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{at:.4g} s is outside the waveform, {times[0]:.4g} to {times[-1]:.4g} s")
    for index in range(1, len(times)):
        if times[index] >= at:
            share = (at - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def bisect(taken, early, late, resolution):
    """The latest change time still taken and the earliest not taken, within resolution.

    taken(time) must hold at early and fail at late; a search that does not bracket raises.
    """
    if not early < late:
        raise MeasureError("the search's early end is not before its late end")
    if not taken(early):
        raise MeasureError(f"a change at {early:.4g} s is not taken: the search does not bracket")
    if taken(late):
        raise MeasureError(f"a change at {late:.4g} s is still taken: the search does not bracket")
    while late - early > resolution:
        middle = 0.5 * (early + late)
        if taken(middle):
            early = middle
        else:
            late = middle
    return early, late


# simulation

class Spice:
    """One interactive ngspice process on one deck."""

    MARK = "@@pin_timing_done"

    def __init__(self, folder, deck):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                           "set wr_singlescale\nset wr_vecnames\nset numdgt=10\n")
        (folder / "deck.sp").write_text(deck)
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice stopped (see {self.folder / 'ngspice.log'})")
            self.log.write(line)
            if line.strip() == self.MARK:
                return "".join(lines)
            lines.append(line)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()


def pwl(changes, start, vdd):
    """A PWL vector from a start level and (time, level) changes, each a 100 ps ramp centred on its time."""
    points, level = [0.0, start * vdd], start
    for at, new in sorted(changes):
        if at - EDGE / 2 <= points[-2]:
            raise ValueError("pin changes closer than one edge")
        points += [at - EDGE / 2, level * vdd, at + EDGE / 2, new * vdd]
        level = new
    return points


def clock(stop):
    changes, edge = [], PERIOD
    while edge - EDGE < stop:
        changes += [(edge, 1), (edge + PERIOD / 2, 0)]
        edge += PERIOD
    return changes


def deck(section, vdd, temp, stop):
    clock_points = " ".join(f"{value:.6g}" for value in pwl(clock(stop), 0, vdd))
    return f"""sleep sequencer pin timing, {section} {vdd} V {temp} C
.lib {MODELS} {section}
.include {CELLS}
.include {SEQUENCER}
.include {BUFFERS}
.temp {temp}

vdd vdd 0 {vdd}

* host drive: the clock through 50 ohm, sleep_req and rst_n through 500 ohm, 100 ps edges
vclk clk_drive 0 pwl({clock_points})
rclk clk_drive clk 50
vreq req_drive 0 pwl(0 0 1 0)
rreq req_drive sleep_req 500
vrst rst_drive 0 pwl(0 0 1 0)
rrst rst_drive rst_n 500

xseq clk rst_n sleep_req sleep iso ready vdd 0 sleep_sequencer

* macro loads: the clock buffer's input, and the first buffer on each output
xclock clk clock_b vdd 0 rd_inv wn=0.84 wp=1.68
xsleep sleep sleep_b vdd 0 rd_inv
xiso iso iso_b vdd 0 rd_inv
xready ready ready_b vdd 0 rd_inv
.end
"""


@dataclass(frozen=True)
class Case:
    pin: str
    edge: str
    edge_index: int
    # sleep_req at the start, and its changes before the edge under test as (edge index, level),
    # each placed just after the falling edge before that edge
    initial: int
    before: tuple
    watched: str
    # the watched node's level once the edge has taken the level that the setup search moves to
    taken_level: int
    # the hold search moves the pin back after the edge; rst_n has no way back, since it
    # asserts at once, so its one search gives both ends
    hold_back: bool = True


CASES = [
    # active from the falling edge of E3: reset released before E1, wake at E2, active at E3
    Case("sleep_req", "rise, active to drain", 4, 0, (), "ready", 0),
    # drain from the falling edge of E4
    Case("sleep_req", "fall, drain to active", 5, 0, ((4, 1),), "ready", 1),
    # sleep from reset, released at E1
    Case("sleep_req", "fall, sleep to wake", 2, 1, (), "sleep", 0),
    Case("rst_n", "release", 1, 0, (), "xseq.released", 1, hold_back=False),
]


def level_before(case):
    """The pin's level ahead of the change under test."""
    if case.pin == "rst_n":
        return 0
    return case.before[-1][1] if case.before else case.initial


class Corner:
    def __init__(self, name, folder, max_step):
        self.name = name
        self.max_step = max_step
        self.section, self.vdd, self.temp = CORNERS[name]
        self.stop = max(case.edge_index for case in CASES) * PERIOD + PERIOD / 2
        self.spice = Spice(folder, deck(self.section, self.vdd, self.temp, self.stop))
        self.data = folder / "waves.txt"
        self.runs = 0
        self.runs_of_search = {}
        self.spice.command("echo loaded")

    def simulate(self, case, change, back=None):
        """Waveforms with the pin changed at change (and back at back) from the case's edge."""
        key = (case, change, back)
        if key in self.runs_of_search:
            return self.runs_of_search[key]
        edge = case.edge_index * PERIOD
        old = level_before(case)
        moved = [(edge + change, 1 - old)] + ([(edge + back, old)] if back is not None else [])
        request = [(index * PERIOD - PERIOD + EARLY, level) for index, level in case.before]
        reset = [(PERIOD - 1e-9, 1)]
        if case.pin == "rst_n":
            reset = moved
        else:
            request += moved
        if self.data.exists():
            self.data.unlink()
        for source, changes, start in (("vreq", request, case.initial), ("vrst", reset, 0)):
            points = " ".join(f"{value:.6g}" for value in pwl(changes, start, self.vdd))
            self.spice.command(f"alter @{source}[pwl] = [ {points} ]")
        stop = edge + PERIOD / 2
        # ngspice now and then stalls with a time step too small at the smaller step limits;
        # the run is then repeated once at a step limit a fifth lower
        for max_step in (self.max_step, 0.8 * self.max_step):
            report = self.spice.command(f"tran 1p {stop:.6g} 0 {max_step:.6g}")
            if "aborted" not in report:
                break
        self.spice.command(f"wrdata {self.data.name} v(clk) v(sleep_req) v(rst_n) v({case.watched})")
        self.spice.command("destroy all")
        self.runs += 1
        if not self.data.exists():
            raise MeasureError(f"{self.name}: ngspice wrote no waveforms (see {self.spice.folder / 'ngspice.log'})")
        waves = read_wrdata(self.data.read_text())
        times = waves[next(iter(waves))]
        if times[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{self.name}: the transient stopped at {times[-1]:.4g} s")
        self.runs_of_search[key] = (times, waves, edge)
        return times, waves, edge

    def took(self, case, change, back=None):
        """Whether the case's edge took the level that the setup search moves to."""
        times, waves, edge = self.simulate(case, change, back)
        level = level_at(times, waves[f"v({case.watched})"], edge + SAMPLE)
        return (level > self.vdd / 2) == bool(case.taken_level)

    def pin_offset(self, case, change, back=None):
        """The moving pin's 50% crossing from the clock pin's at the case's edge."""
        times, waves, edge = self.simulate(case, change, back)
        half = self.vdd / 2
        clock_at = crossing(times, waves["v(clk)"], half, edge - PERIOD / 4, True)
        moved_to, at = (1 - level_before(case), change) if back is None else (level_before(case), back)
        pin_at = crossing(times, waves[f"v({case.pin})"], half, edge + at - EDGE, bool(moved_to))
        return pin_at - clock_at

    def search(self, case):
        """(setup, hold) in seconds at the pins, from the boundary runs of each search."""
        self.runs_of_search = {}
        taken, missed = bisect(lambda change: self.took(case, change), -REACH, REACH, RESOLUTION)
        setup = -self.pin_offset(case, taken)
        if not case.hold_back:
            return setup, self.pin_offset(case, missed)
        early = -PERIOD + EARLY
        _, lost = bisect(lambda back: not self.took(case, early, back), -REACH, REACH, RESOLUTION)
        return setup, self.pin_offset(case, early, lost)

    def close(self):
        self.spice.close()


def run_corner(name, folder, max_step):
    corner = Corner(name, folder, max_step)
    try:
        return name, [(case, *corner.search(case)) for case in CASES], corner.runs
    finally:
        corner.close()


def main():
    parser = argparse.ArgumentParser(description="Pin setup and hold of the sequencer's cells at transistor level.")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, from " + ", ".join(CORNERS))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pin_timing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="transient step limit in seconds")
    args = parser.parse_args()
    names = args.corners.split(",")
    for name in names:
        if name not in CORNERS:
            parser.error(f"unknown corner {name}")
    if not SEQUENCER.exists():
        parser.error(f"{SEQUENCER.relative_to(ROOT)} is missing: run make rtl first")

    started = time.time()
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_corner, name, args.out / name, args.max_step): name for name in names}
        for future in concurrent.futures.as_completed(futures):
            try:
                name, rows, runs = future.result()
                results[name] = (rows, runs)
            except (MeasureError, RuntimeError, subprocess.TimeoutExpired) as error:
                failed.append(f"{futures[future]}: {error}")

    print(f"{'pin':<10} {'edge':<24} {'corner':<7} {'setup ps':>9} {'hold ps':>8}")
    for name in names:
        if name not in results:
            continue
        rows, runs = results[name]
        for case, setup, hold in rows:
            print(f"{case.pin:<10} {case.edge:<24} {name:<7} {setup * 1e12:>9.0f} {hold * 1e12:>8.0f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulations = {sum(runs for _, runs in results.values())}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    for line in failed:
        print(f"pin_timing: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
