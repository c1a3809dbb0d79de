#!/usr/bin/env python3
"""Write lsa10_rnet.sch, the difference network of 22 identical rppd segments."""

import sys
from pathlib import Path

WIDTH = "2e-6"
LENGTH = "38e-6"
SEGMENTS = 10

HEADER = """v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 difference network, written by lsa10_rnet.py: edit that script, not this file} 40 -960 0 0 0.3 0.3 {}
T {Every segment is the same 2 um x 38 um rppd (about 5 kOhm), so R2/R1 = 10 holds
whatever the sheet resistance, width delta, head resistance and temperature coefficients.
2 um is the precision width of rppd. R1 is one segment, R2 is ten in series.} 40 -920 0 0 0.2 0.2 {}
"""

PORTS = [("ipin", "sensep"), ("ipin", "sensen"), ("ipin", "vref"), ("iopin", "out"),
         ("opin", "inp"), ("opin", "inn"), ("iopin", "vss")]


def resistor(name, x, y, top, bottom, label):
    return [
        f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={WIDTH} l={LENGTH} model=rppd body=vss spiceprefix=X b=0 m=1}}",
        f"C {{lab_pin.sym}} {x} {y - 30} 0 1 {{name={label}a lab={top}}}",
        f"C {{lab_pin.sym}} {x} {y + 30} 0 1 {{name={label}b lab={bottom}}}",
    ]


def schematic():
    lines = HEADER.splitlines()
    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} 60 {-820 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # R1 of each side
    lines += resistor("R1B", 300, -600, "sensep", "inp", "l1")
    lines += resistor("R1A", 300, -300, "sensen", "inn", "l2")

    # R2 of each side, ten segments in series
    for side, start, end, row in (("B", "inp", "vref", -600), ("A", "inn", "out", -300)):
        nodes = [start] + [f"r2{side.lower()}{k}" for k in range(1, SEGMENTS)] + [end]
        for k in range(SEGMENTS):
            lines += resistor(f"R2{side}{k}", 420 + 100 * k, row, nodes[k], nodes[k + 1], f"l{side}{k}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("lsa10_rnet.sch")
    target.write_text(schematic())
