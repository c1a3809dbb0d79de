#!/usr/bin/env python3
"""Write the network test inputs: wrdata tables of a divider with a known R2/R1, and broken ones."""

from pathlib import Path

NAMES = ("v-sweep", "near", "far", "tap")


def table(rows, names=NAMES):
    # the layout of ngspice wrdata with wr_singlescale and wr_vecnames set
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f" {value:<17}" if isinstance(value, str) else f" {value:.10e} " for value in row)
              for row in rows]
    return "".join(line + "\n" for line in lines)


def tap(near, far, ratio, shift=0.0):
    return near + (far - near) / (1 + ratio) + shift


def cases():
    far_end = (0.1, 0.7)
    yield "exact10.txt", table([(v, 0.0, v, tap(0.0, v, 10.0)) for v in far_end])
    # +0.05 %, with a constant 20 uV on the tap that must not count
    yield "plus005_offset.txt", table([(v, 0.0, v, tap(0.0, v, 10.005, 20e-6)) for v in far_end])
    # -0.1 % at gain 21, the sense end driven over gain 21's range
    yield "minus01_g21_near.txt", table([(v, v, 0.1, tap(v, 0.1, 20.979)) for v in (0.0, 0.0286)])
    yield "one_point.txt", table([(0.1, 0.0, 0.1, tap(0.0, 0.1, 10.0))])
    yield "no_span.txt", table([(v, 0.0, 0.1, tap(0.0, 0.1, 10.0)) for v in far_end])
    yield "garbled.txt", table([(0.1, 0.0, 0.1, "nan"), (0.7, 0.0, 0.7, tap(0.0, 0.7, 10.0))])
    yield "no_far.txt", table([(v, 0.0, tap(0.0, v, 10.0)) for v in far_end], names=("v-sweep", "near", "tap"))


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name, text in cases():
        (folder / name).write_text(text)
