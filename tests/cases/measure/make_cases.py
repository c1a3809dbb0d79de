#!/usr/bin/env python3
"""Write the measure test inputs (ngspice wrdata tables, value files and broken copies)."""

import argparse
import math
from pathlib import Path

import numpy as np

EDGES = (0.5e-6, 3.5e-6)


# file formats

def wrdata(names, columns):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames set.
    header = "".join(f" {name:<15}" for name in names)
    lines = [[format(value, " .8e").ljust(16) for value in row]
             for row in np.column_stack(columns)]
    return header, lines


def join(header, lines):
    text = [header] if header is not None else []
    text += ["".join(fields) for fields in lines]
    return "".join(line + "\n" for line in text)


def complex_table(scale_name, scale, name, response):
    return wrdata([scale_name, name, name], [scale, response.real, response.imag])


# grids

def decades(low, high):
    return np.logspace(low, high, (high - low) * 20 + 1)


def transient_grid(stop, settle_break=1e-9, longest=20e-9):
    # The step doubles up to 20 ns and, after each breakpoint (an edge and 1 ns
    # later), restarts at a tenth of the smaller of the last step and the next
    # gap. Every edge is then a time point and the spacing is far from uniform,
    # which the trapezoidal window means have to cope with.
    breaks = sorted({*EDGES, *(edge + settle_break for edge in EDGES), stop})
    points = [0.0, 0.2e-9]
    step = 0.2e-9
    for index, end in enumerate(breaks):
        while end - points[-1] > step:
            points.append(points[-1] + step)
            step = min(2 * step, longest)
        points.append(end)
        if index + 1 < len(breaks):
            step = 0.1 * min(step, breaks[index + 1] - end)
    return np.array(points)


def settling(time, start, moves):
    # After each edge the wave relaxes from wherever it was to the new level.
    wave = np.full(time.shape, start)
    origin = level = start
    edge_before = tau_before = 1.0
    for edge, target, tau in moves:
        origin = level + (origin - level) * math.exp(-(edge - edge_before) / tau_before)
        level, edge_before, tau_before = target, edge, tau
        after = time >= edge
        wave[after] = level + (origin - level) * np.exp(-(time[after] - edge) / tau)
    return wave


# cases

def ac_cases():
    freq = decades(3, 8)
    return {
        "ac_flat.txt": complex_table("frequency", freq, "h", np.full(freq.shape, 10 + 0j)),
        "ac_pole_2mhz.txt": complex_table("frequency", freq, "h", 10 / (1 + 1j * freq / 2e6)),
        "ac_pole_1mhz.txt": complex_table("frequency", freq, "h", 10 / (1 + 1j * freq / 1e6)),
    }


def loop_cases():
    freq = decades(1, 9)
    s = 1j * freq
    gains = {
        "loop_one_pole.txt": 1000 / (1 + s / 1e3),
        "loop_two_pole.txt": 1000 / ((1 + s / 1e3) * (1 + s / 1e6)),
        "loop_three_pole.txt": 4 / (1 + s / 1e6) ** 3,
        "loop_below_unity.txt": 0.5 / (1 + s / 1e3),
    }
    cases = {name: complex_table("frequency", freq, "t", gain) for name, gain in gains.items()}
    high = decades(2, 9)
    cases["loop_from_100hz.txt"] = complex_table("frequency", high, "t", 1000 / (1 + 1j * high / 1e3))
    return cases


def step_cases():
    time = transient_grid(6.5e-6)
    cases = {}
    for name, (rise_tau, fall_tau) in [("step_fast_slow.txt", (100e-9, 200e-9)),
                                       ("step_slow_fast.txt", (200e-9, 100e-9))]:
        out = settling(time, 0.1, [(EDGES[0], 0.7, rise_tau), (EDGES[1], 0.1, fall_tau)])
        cases[name] = wrdata(["time", "out"], [time, out])
    return cases


def sense_cases():
    time = transient_grid(5.5e-6)
    shunt = settling(time, 5e-3, [(EDGES[0], 55e-3, 20e-9), (EDGES[1], 5e-3, 20e-9)])
    cases = {}
    for name, (rise_gain, fall_gain) in [("sense_gain_9v9_10v1.txt", (9.9, 10.1)),
                                         ("sense_gain_10v1_9v9.txt", (10.1, 9.9))]:
        high = 0.15 + rise_gain * 50e-3
        low = high - fall_gain * 50e-3
        out = settling(time, 0.15, [(EDGES[0], high, 100e-9), (EDGES[1], low, 100e-9)])
        cases[name] = wrdata(["time", "out", "shunt"], [time, out, shunt])
    return cases


def dc_cases():
    shunt = np.arange(29) * 2.5e-3
    cases = {}
    for name, offset in [("dc_offset_plus_2mv.txt", 2e-3), ("dc_offset_minus_2mv.txt", -2e-3)]:
        out = np.clip(0.1 + 10 * (shunt + offset), 0.125, 0.75)
        cases[name] = wrdata(["v-sweep", "shunt", "out", "vref"],
                             [shunt, shunt, out, np.full(shunt.shape, 0.1)])
    return cases


def bias_cases():
    # One operating point, as ngspice writes it after op: the scale column, then the copies.
    def point(pmos, nmos):
        return wrdata(["vdd", "pmos", "nmos"], [np.array([1.2]), np.array([pmos]), np.array([nmos])])

    return {
        "bias_copies.txt": point(10.4e-6, 9.9e-6),
        "bias_nmos_reversed.txt": point(10.4e-6, -9.9e-6),
        "bias_two_points.txt": wrdata(["vdd", "pmos", "nmos"],
                                      [np.array([1.2, 1.3]), np.array([10.4e-6, 10.5e-6]),
                                       np.array([9.9e-6, 9.8e-6])]),
    }


def broken_cases():
    # Four rows of the 2 MHz pole, each copy spoiled in one place.
    freq = decades(3, 8)[:4]
    header, lines = complex_table("frequency", freq, "h", 10 / (1 + 1j * freq / 2e6))

    # letter for the last mantissa digit in row 2
    field = [list(row) for row in lines]
    field[1][1] = field[1][1][:10] + "Z" + field[1][1][11:]

    # nan response in row 4
    nan = [list(row) for row in lines]
    nan[3][1:] = [format(float("nan"), " .8e").ljust(16)] * 2

    # imaginary part dropped from row 3
    short = [list(row) for row in lines]
    del short[2][2]

    return {
        "bad_field.txt": (header, field),
        "bad_nan.txt": (header, nan),
        "bad_row_length.txt": (header, short),
        "no_header.txt": (None, lines),
    }


def value_files():
    # The comment lines, blank line and upper-case name in op_27c.txt are
    # there for the reader tests.
    return {
        "offset_4mv.txt": "offset_mv = 4\n",
        "offset_minus_6mv.txt": "offset_mv = -6\n",
        "op_27c.txt": ("* stage bias at 27 C\nv_ps = 0.45\nV_N1 = 0.25\n\n"
                       "# second stage\nv_s2 = 0.3\n"),
        "op_duplicate.txt": "v_ps = 0.45\nv_n1 = 0.25\nv_s2 = 0.3\nv_ps = 0.46\n",
        "empty.txt": "",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, default=Path(__file__).resolve().parent)
    folder = parser.parse_args().folder
    folder.mkdir(parents=True, exist_ok=True)

    texts = value_files()
    for group in (ac_cases, loop_cases, step_cases, sense_cases, dc_cases, bias_cases, broken_cases):
        texts.update({name: join(*table) for name, table in group().items()})
    for name, text in sorted(texts.items()):
        (folder / name).write_text(text, encoding="ascii", newline="\n")


if __name__ == "__main__":
    main()
