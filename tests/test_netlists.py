import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("lsa10_bias", "lsa10_amp", "lsa10_rnet", "lsa10_trim", "lsa10_cmsw")
CONTROLS = {"en", "tap21", "tap10", "cmb", "cmo", "cmbp", *(f"trim{bit}" for bit in range(7))}
GROUND = {"0", "gnd", "vss"}


def spice_lines(path):
    text = path.read_text()
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def instances(lines):
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x":
            plain = [word for word in words[1:] if "=" not in word]
            found.append((plain[-1].lower(), [net.lower() for net in plain[:-1]]))
    return found


def subckt(path, name):
    lines = spice_lines(path)
    start = next(k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name])
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start].split()[2:], instances(lines[start + 1:end])


def canonical(blocks, external):
    """Instances with nets named by their role: a port of the top, or the block pins that meet there."""
    meets = {}
    for cell, nets in blocks:
        for pin, net in enumerate(nets):
            meets.setdefault(net, []).append(f"{cell}.{pin}")
    name = {net: external.get(net) or "+".join(sorted(pins)) for net, pins in meets.items()}
    return Counter((cell, tuple(name[net] for net in nets)) for cell, nets in blocks)


def lsa10_connections(top_nets):
    ports, blocks = subckt(ROOT / "cells/spice/lsa10.spice", "lsa10")
    external = {port: ("ground" if net in GROUND else net) for port, net in zip(ports, top_nets)}
    return canonical(blocks, external)


def deck_connections(deck):
    lines = spice_lines(ROOT / "benches" / deck)
    blocks = [(cell, nets) for cell, nets in instances(lines) if cell in BLOCKS]

    # the probe is a 0 V source from the amplifier output to the network node; merge its two ends
    probe = next((line.split() for line in lines if line.lower().startswith("vprobe")), None)
    if probe:
        driven, network = probe[1].lower(), probe[2].lower()
        blocks = [(cell, [network if net == driven else net for net in nets]) for cell, nets in blocks]
    ports = {net for _, nets in blocks for net in nets}
    external = {net: ("ground" if net in GROUND else net) for net in ports
                if net in GROUND or net in {"sensep", "sensen", "vref", "ibias", "out", "vdd"} | CONTROLS}
    return canonical(blocks, external)


def dut_nets(deck):
    line = next(line for line in spice_lines(ROOT / "benches" / deck) if line.lower().startswith("xdut"))
    return [net.lower() for net in line.split()[1:-1]]


@pytest.mark.parametrize("deck", ["loop.sp", "mismatch.sp", "amp_loop.sp", "dc.sp", "dc21.sp", "loop21.sp"])
def test_deck_top_has_the_connections_of_lsa10(deck):
    assert deck_connections(deck) == lsa10_connections(dut_nets("ac.sp"))


def test_a_swapped_net_is_seen():
    # A deck with inp and inn crossed on the network must not compare equal.
    wrong = [(cell, [{"inp": "inn", "inn": "inp"}.get(net, net) for net in nets]) if cell == "lsa10_rnet" else (cell, nets)
             for cell, nets in subckt(ROOT / "cells/spice/lsa10.spice", "lsa10")[1]]
    ports, _ = subckt(ROOT / "cells/spice/lsa10.spice", "lsa10")
    external = {port: ("ground" if net in GROUND else net) for port, net in zip(ports, dut_nets("ac.sp"))}
    assert canonical(wrong, external) != lsa10_connections(dut_nets("ac.sp"))


def mim_farads(width_um, length_um):
    # cap_cmim at the typical corner: 1.5 fF/um2 of area and 40 aF/um of edge
    return 1.5e-15 * width_um * length_um + 40e-18 * 2 * (width_um + length_um)


def capacitors(path):
    sizes = {}
    for line in spice_lines(path):
        words = line.split()
        if "cap_cmim" in words:
            values = dict(word.split("=") for word in words if "=" in word)
            sizes[words[0].lower()] = (mim_farads(float(values["w"]) * 1e6, float(values["l"]) * 1e6), words[1:3])
    return sizes


def test_miller_capacitors_follow_the_sizing_records():
    record = tomllib.loads((ROOT / "sizing/nmcf_record.toml").read_text())
    split = tomllib.loads((ROOT / "sizing/nmcf_split.toml").read_text())
    amplifier = capacitors(ROOT / "cells/spice/lsa10_amp.spice")
    switched = capacitors(ROOT / "build/netlist/lsa10_cmsw.spice")
    assert amplifier["xcm1a"][0] == pytest.approx(split["cm1a_f"], rel=0.01)
    assert switched["xcm1b"][0] == pytest.approx(split["cm1b_f"], rel=0.01)
    assert split["cm1a_f"] + split["cm1b_f"] == pytest.approx(record["cm1_f"], rel=1e-6)
    assert amplifier["xcm2"][0] == pytest.approx(record["cm2_f"], rel=0.01)


def test_miller_bottom_plates_on_out():
    # cap_cmim's second pin is its bottom plate
    for path in (ROOT / "cells/spice/lsa10_amp.spice", ROOT / "build/netlist/lsa10_cmsw.spice"):
        for name, (_, pins) in capacitors(path).items():
            assert pins[1].lower() == "out", name


def test_cm1b_never_meets_n1d():
    # A capacitor from out to n1d is mirrored, inverted, into n1 and cancels Cm1a.
    ports, blocks = subckt(ROOT / "cells/spice/lsa10.spice", "lsa10")
    cmsw = [nets for cell, nets in blocks if cell == "lsa10_cmsw"]
    assert len(cmsw) == 1
    amplifier = next(nets for cell, nets in blocks if cell == "lsa10_amp")
    n1, n1d = amplifier[7], amplifier[8]
    assert cmsw[0][0] == n1
    assert n1d not in cmsw[0]
    cell_ports, _ = subckt(ROOT / "build/netlist/lsa10_cmsw.spice", "lsa10_cmsw")
    assert "n1d" not in [port.lower() for port in cell_ports]


def test_loop21_runs_the_precharge_state():
    text = (ROOT / "benches/loop21.sp").read_text()
    assert "alter vcmbp dc = $high" in text and "alter vcmo dc = 0" in text
    assert "loop_precharge_" in (ROOT / "signoff/lsa10.toml").read_text()
