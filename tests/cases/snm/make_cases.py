#!/usr/bin/env python3
"""Generates the snm.py test inputs in this folder."""

from pathlib import Path

import numpy as np

VDD = 1.8
STEP = 0.025
FOLDER = Path(__file__).resolve().parent


def inverter(low_knee, high_knee):
    forced = np.linspace(0.0, VDD, round(VDD / STEP) + 1)
    measured = np.interp(forced, [0.0, low_knee, high_knee, VDD], [VDD, VDD, 0.0, 0.0])
    return [f" {x:.8e}  {y:.8e} " for x, y in zip(forced, measured)]


def write(name, lines, header=None):
    text = "".join(f"{line}\n" for line in ([header] if header else []) + lines)
    (FOLDER / name).write_text(text)


right = inverter(0.6, 1.2)
left = inverter(0.5, 1.1)

write("vtc_right.txt", right, " v-sweep          v(xcell.qb)")
write("vtc_left.txt", left, " v-sweep          v(xcell.q)")
write("vtc_left_bare.txt", left)
write("empty.txt", [])

write("short.txt", left[:6], " v-sweep          v(xcell.q)")
write("garbled.txt", left[:6] + [" 1.50000000e-01  1.80O00000e+00 "] + left[7:14])
write("nan.txt", left[:6] + [" 1.50000000e-01  nan "] + left[7:14])
write("unsorted.txt", left[:6] + [left[8], left[7], left[6]] + left[9:14])
