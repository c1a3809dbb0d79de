#!/usr/bin/env python3
"""Write lsa10_trim.sch, the string DAC that makes the nulling pair's gate voltages tp and tn from vref."""

import sys
from pathlib import Path

SEGMENTS = 128
LEVELS = 6
SEGMENT_WIDTH = "2e-6"
SEGMENT_LENGTH = "6e-6"
SWITCH = "l=0.13u w=1u ng=1"
FOOT = "l=0.13u w=4u ng=1"
INVERTER_P = "l=0.5u w=1u ng=1"
INVERTER_N = "l=0.5u w=0.5u ng=1"

# drawing grid: one segment every 80, a tap every 160, a tree level every 200
LEFT = 400
STRING_Y = 0
SEGMENT_PITCH = 80
LEVEL_PITCH = 200
TREE_Y = 200

HEADER = """v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lsa10 trim DAC, written by lsa10_trim.py: edit that script, not this file} 40 -760 0 0 0.3 0.3 {}
T {tp - tn = m vref/64 for trim6 low and -m vref/64 for trim6 high, m = trim5..trim0.
A string of 128 equal rppd segments runs from vref to foot, and tap j is the node 2j segments above foot.
Six levels of NMOS switches pick tap m onto sel, and the sign cross puts sel and foot on tp and tn.
With en low the foot switch opens, nothing flows from vref, and tp, tn and every tap rest at vref.} 40 -720 0 0 0.2 0.2 {}
"""

PORTS = [("ipin", "vref"), ("opin", "tp"), ("opin", "tn"), ("iopin", "vdd"), ("iopin", "vss"),
         ("ipin", "en")] + [("ipin", f"trim{bit}") for bit in range(6, -1, -1)]


def wire(x0, y0, x1, y1, net=""):
    return f"N {x0} {y0} {x1} {y1} {{lab={net}}}"


def label(name, x, y, net, right=True):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name={name} lab={net}}}"


def net_name(name, x, y, net):
    return f"C {{lab_wire.sym}} {x} {y} 0 0 {{name={name} lab={net}}}"


def text(body, x, y):
    return f"T {{{body}}} {x} {y} 0 0 0.2 0.2 {{}}"


def nmos(name, x, y, size, gate, right=False):
    """NMOS with its drain pin at (x + 20, y - 30), source at (x + 20, y + 30) and body on vss."""
    return [f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} {size} m=1 model=sg13_lv_nmos spiceprefix=X}}",
            label(f"g{name}", x - 20, y, gate, right=right),
            label(f"b{name}", x + 20, y, "vss")]


def pmos(name, x, y, size, gate):
    return [f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name} {size} m=1 model=sg13_lv_pmos spiceprefix=X}}",
            label(f"g{name}", x - 20, y, gate, right=False),
            label(f"b{name}", x + 20, y, "vdd")]


def tap_x(position):
    """x of string node s_position."""
    return LEFT + SEGMENT_PITCH * position


def string():
    """Segment i runs from s_i (pin M, left) to s_i+1 (pin P, right); even nodes drop to the tree."""
    lines = []
    for segment in range(SEGMENTS):
        centre = tap_x(segment) + SEGMENT_PITCH // 2
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {centre} {STRING_Y} 1 0 {{name=R{segment} w={SEGMENT_WIDTH} "
                     f"l={SEGMENT_LENGTH} model=rppd body=vss spiceprefix=X b=0 m=1}}")
    for node in range(SEGMENTS + 1):
        x = tap_x(node)
        net = {0: "foot", SEGMENTS: "vref"}.get(node, f"s{node}")
        if node > 0:
            lines.append(wire(x - 10, STRING_Y, x, STRING_Y, net))
        if node < SEGMENTS:
            lines.append(wire(x, STRING_Y, x + 10, STRING_Y, net))
        if 0 < node < SEGMENTS:
            lines.append(net_name(f"l{net}", x, STRING_Y, net))
        if node % 2 == 0 and node < SEGMENTS:
            lines.append(wire(x, STRING_Y, x, TREE_Y - 30, net))
    lines.append(wire(tap_x(0) - 120, STRING_Y, tap_x(0), STRING_Y, "foot"))
    lines.append(label("lfoot", tap_x(0) - 120, STRING_Y, "foot", right=False))
    lines.append(wire(tap_x(SEGMENTS), STRING_Y, tap_x(SEGMENTS) + 120, STRING_Y, "vref"))
    lines.append(f"C {{ipin.sym}} {tap_x(SEGMENTS) + 120} {STRING_Y} 2 0 {{name=p1 lab=vref}}")
    return lines


def tree():
    """Level k has 64 >> k switches; switch n at level k covers taps n 2^k to (n + 1) 2^k - 1."""
    lines = []
    for level in range(LEVELS):
        y = TREE_Y + LEVEL_PITCH * level
        group = 1 << level
        for switch in range(64 >> level):
            drain_x = tap_x(2 * (switch * group)) + SEGMENT_PITCH * (group - 1)
            gate = f"trim{level}" if switch % 2 else f"trim{level}b"
            lines += nmos(f"MT{level}_{switch}", drain_x - 20, y, SWITCH, gate)
            lines.append(wire(drain_x, y + 30, drain_x, y + 60))
        for pair in range(32 >> level):
            left = tap_x(2 * (2 * pair * group)) + SEGMENT_PITCH * (group - 1)
            right = left + 2 * SEGMENT_PITCH * group
            middle = (left + right) // 2
            net = "sel" if level == LEVELS - 1 else f"t{level}_{pair}"
            lines.append(wire(left, y + 60, middle, y + 60, net))
            lines.append(wire(middle, y + 60, right, y + 60, net))
            bottom = y + LEVEL_PITCH - 30 if level < LEVELS - 1 else y + 120
            lines.append(wire(middle, y + 60, middle, bottom, net))
            lines.append(net_name(f"l{net}", middle, y + 60, net))
            if level == LEVELS - 1:
                lines.append(label("lsel", middle, bottom, "sel"))
    return lines


def sign_and_foot():
    """Sign cross and foot switch, below the tree at the left."""
    lines = []
    y = TREE_Y + LEVEL_PITCH * LEVELS + 100
    crossings = (("MSP", "sel", "tp", "trim6b"), ("MSN", "foot", "tn", "trim6b"),
                 ("MXP", "foot", "tp", "trim6"), ("MXN", "sel", "tn", "trim6"))
    for index, (name, drain, source, gate) in enumerate(crossings):
        x = LEFT + 200 * index
        lines += nmos(name, x, y, SWITCH, gate)
        lines.append(wire(x + 20, y - 30, x + 20, y - 60, drain))
        lines.append(label(f"d{name}", x + 20, y - 60, drain))
        lines.append(wire(x + 20, y + 30, x + 20, y + 60, source))
        lines.append(label(f"s{name}", x + 20, y + 60, source))
    lines.append(wire(LEFT + 20, y + 120, LEFT + 120, y + 120, "tp"))
    lines.append(label("ltp", LEFT + 20, y + 120, "tp", right=False))
    lines.append(f"C {{opin.sym}} {LEFT + 120} {y + 120} 0 0 {{name=p2 lab=tp}}")
    lines.append(wire(LEFT + 220, y + 120, LEFT + 320, y + 120, "tn"))
    lines.append(label("ltn", LEFT + 220, y + 120, "tn", right=False))
    lines.append(f"C {{opin.sym}} {LEFT + 320} {y + 120} 0 0 {{name=p3 lab=tn}}")
    lines.append(text("MSP, MSN, MXP, MXN: the sign cross, 1 um x 0.13 um like the tree.\n"
                      "trim6 low puts sel on tp and foot on tn; trim6 high, the reverse.\n"
                      "tp and tn drive only gates, so no current flows through any switch", LEFT + 800, y - 40))

    x = LEFT + 1600
    lines += nmos("MF", x, y, FOOT, "en")
    lines.append(wire(x + 20, y - 30, x + 20, y - 60, "foot"))
    lines.append(label("dMF", x + 20, y - 60, "foot"))
    lines.append(wire(x + 20, y + 30, x + 20, y + 60, "vss"))
    lines.append(label("sMF", x + 20, y + 60, "vss"))
    lines.append(text("MF: foot switch, 4 um x 0.13 um, under 0.2 kOhm at ss and -40 C against the string's\n"
                      "100 kOhm, which shortens the span by about 0.2 % and leaves the steps equal", x + 80, y - 40))
    return lines


def inverters():
    """Complements of trim0 to trim6, the house inverter (PMOS 1/0.5, NMOS 0.5/0.5)."""
    lines = []
    y = TREE_Y + LEVEL_PITCH * LEVELS + 400
    for bit in range(7):
        x = LEFT + 3000 + 300 * bit
        lines += pmos(f"MIP{bit}", x, y, INVERTER_P, f"trim{bit}")
        lines += nmos(f"MIN{bit}", x, y + 100, INVERTER_N, f"trim{bit}")
        lines.append(wire(x + 20, y - 30, x + 20, y - 60, "vdd"))
        lines.append(label(f"vdd{bit}", x + 20, y - 60, "vdd"))
        lines.append(wire(x + 20, y + 30, x + 20, y + 50, f"trim{bit}b"))
        lines.append(wire(x + 20, y + 50, x + 20, y + 70, f"trim{bit}b"))
        lines.append(wire(x + 20, y + 50, x + 80, y + 50, f"trim{bit}b"))
        lines.append(label(f"out{bit}", x + 80, y + 50, f"trim{bit}b"))
        lines.append(wire(x + 20, y + 130, x + 20, y + 160, "vss"))
        lines.append(label(f"vss{bit}", x + 20, y + 160, "vss"))
    lines.append(text("MIP0 to MIP6, MIN0 to MIN6: inverters for the complements; L = 0.5 um for low\n"
                      "standby leakage. The bits are static, so speed does not matter", LEFT + 3000, y + 220))
    return lines


def schematic():
    lines = HEADER.splitlines()
    lines += string()
    lines.append(text("R0 to R127: 2 um wide for precision (SG13G2 Process Specification, section 2.8) and 6 um long:\n"
                      "about 3 squares or 0.8 kOhm, so the string is about 104 kOhm and draws about 1 uA from vref,\n"
                      "which drops 10 uV in vref's 10 Ohm. Every segment is the same, so the steps are equal",
                      LEFT, STRING_Y - 120))
    lines += tree()
    lines.append(text("MT0_0 to MT5_1: the tree, 1 um x 0.13 um. Gates at 0 V or vdd with sources and drains at\n"
                      "0 V to 0.1 V, so an NMOS alone is enough: about 1.2 kOhm each at ss and -40 C.\n"
                      "The off switches see at most 0.1 V, so their leakage moves a tap by microvolts at ff and 125 C",
                      LEFT + 2400, TREE_Y + LEVEL_PITCH * LEVELS + 60))
    lines += sign_and_foot()
    lines += inverters()

    # supply and control ports stand alone as labels
    y = -560
    for index, (kind, net) in enumerate(PORTS, 1):
        if net in ("vref", "tp", "tn"):
            continue
        lines.append(f"C {{{kind}.sym}} 60 {y} 0 0 {{name=p{index} lab={net}}}")
        y += 30
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("lsa10_trim.sch")
    target.write_text(schematic())
