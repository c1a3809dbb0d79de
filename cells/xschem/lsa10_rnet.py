#!/usr/bin/env python3
"""Write lsa10_rnet.sch, the tapped difference network of 44 identical rppd segments."""

import sys
from pathlib import Path

WIDTH = "2e-6"
LENGTH = "19e-6"
SEGMENTS = 22
PITCH = 100
LEFT = 200

HEADER = """v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 difference network, written by lsa10_rnet.py: edit that script, not this file} 40 -960 0 0 0.3 0.3 {}
T {Every segment is the same 2 um x 19 um rppd (about 2.5 kOhm), so both gains are ratios of identical
segments whatever the sheet resistance, width delta, head resistance and temperature coefficients.
Inputs on pb and nb: R1 = 2 segments, R2 = 20, gain 10. On pa and na: R1 = 1, R2 = 21, gain 21.} 40 -920 0 0 0.2 0.2 {}
T {Kelvin switches: they carry only the pair's gate current, so their resistance adds no gain error.
10 um at the shortest length keeps it under 200 Ohm at every corner with vdd on the gate} 40 -120 0 0 0.2 0.2 {}
"""

PORTS = [("ipin", "sensep"), ("ipin", "sensen"), ("ipin", "vref"), ("iopin", "out"),
         ("opin", "inp"), ("opin", "inn"), ("iopin", "vss"), ("ipin", "tap21"), ("ipin", "tap10")]

# string rows: input end, far end, tap names, amplifier input, y of the string
STRINGS = (("P", "sensep", "vref", ("pa", "pb"), "inp", -600),
           ("N", "sensen", "out", ("na", "nb"), "inn", -300))
SWITCHES = (("21", "tap21", 1), ("10", "tap10", 2))


def wire(x0, y0, x1, y1, net):
    return f"N {x0} {y0} {x1} {y1} {{lab={net}}}"


def label(name, x, y, net, right=True):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name={name} lab={net}}}"


def string(side, start, end, taps, amplifier, y):
    """One string of segments, left to right, rotated so that pin P faces right."""
    nodes = [start, *taps] + [f"{side.lower()}{k}" for k in range(len(taps) + 1, SEGMENTS)] + [end]
    lines = []
    for k in range(SEGMENTS):
        x = LEFT + PITCH * k
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 1 0 {{name=R{side}{k} w={WIDTH} l={LENGTH} "
                     "model=rppd body=vss spiceprefix=X b=0 m=1}")
        lines.append(wire(x - 30 - (70 if k == 0 else 40), y, x - 30, y, nodes[k]))
    last = LEFT + PITCH * (SEGMENTS - 1) + 30
    lines.append(wire(last, y, last + 70, y, end))

    # Kelvin switches below their taps, sources on the amplifier input
    bus_y = y + 140
    xs = []
    for suffix, gate, node in SWITCHES:
        tap_x = LEFT + PITCH * node - PITCH // 2
        name = f"M{suffix}{side}"
        lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {tap_x - 20} {y + 80} 0 0 {{name={name} l=0.13u w=10u "
                     "ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}")
        lines.append(wire(tap_x, y + 50, tap_x, y, taps[node - 1]))
        lines.append(f"C {{lab_wire.sym}} {tap_x} {y} 0 0 {{name=t{taps[node - 1]} lab={taps[node - 1]}}}")
        lines.append(wire(tap_x, y + 110, tap_x, bus_y, amplifier))
        lines.append(label(f"g{suffix}{side}", tap_x - 40, y + 80, gate, right=False))
        lines.append(label(f"b{suffix}{side}", tap_x, y + 80, "vss"))
        xs.append(tap_x)
    lines.append(wire(min(xs), bus_y, max(xs) + 100, bus_y, amplifier))
    return lines, (max(xs) + 100, bus_y), (last + 70, y)


def schematic():
    lines = HEADER.splitlines()
    places = {}
    for side, start, end, taps, amplifier, y in STRINGS:
        body, places[amplifier], places[end] = string(side, start, end, taps, amplifier, y)
        places[start] = (LEFT - 100, y)
        lines += body

    # ports on the wire ends of the strings and buses; the rest stand alone as labels
    spare = -820
    for index, (kind, net) in enumerate(PORTS, 1):
        if net in places:
            x, y = places[net]
        else:
            x, y = 60, spare
            spare += 30
        lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("lsa10_rnet.sch")
    target.write_text(schematic())
