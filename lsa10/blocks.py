"""Block runs at one corner that give the lsa10 model its parameters, and the model bench."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

from lsa10 import measure, model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# shunt currents through 20 mOhm: idle and 60 mV
LOADS = {"idle": 0, "full": 3}
INJECTIONS = ("n1d", "n1", "n2", "out")
PINS = ("inp", "inn")

CAPACITANCE_HZ = 1e6
NOISE_FIT = (10.0, 1e7)
VREF = 0.1
SHUNT_POINTS = (0.25, 3.0)
SHUNT_OHMS = 0.02
IDEAL_RATIO = 10

# The testbenches' own bench models: supply, bias current, reference, shunt and the 5 pF load on out
FIXTURE = f".include {ROOT}/benches/fixture.inc\n.include {ROOT}/benches/modes.inc\nvsup vsupply 0 {{vdd}}\n"


class BlockError(RuntimeError):
    pass


# decks

def _deck(title, body, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f"* {title}\n.include {header}\n.include {netlist}\n{body}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\n{control}.endc\n.end\n")


# The amplifier sits in the front end's operating point, held through 1 GH chokes, while its
# output and pins are free at ac: the pins through 1 F to their drive sources, the output alone.
# The network and the fixture's load stay on out, behind the choke.
AMPLIFIER_BODY = FIXTURE + """iload 0 sensep dc {load}
xbias ibias vbp vbn vdd 0 en lsa10_bias
xrnet sensep 0 vref out rinp rinn 0 tap21 tap10 lsa10_rnet
lout outa out 1e9
linp rinp inp 1e9
cinp inp acp 1
vinp acp 0 dc 0 ac 0
linn rinn inn 1e9
cinn inn acn 1
vinn acn 0 dc 0 ac 0
xamp inp inn outa vbp vbn vdd 0 n1 n1d en tp tn lsa10_amp
xtrim vref tp tn vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10_trim
xcmsw n1 outa vbp cmb cmo cmbp vdd 0 lsa10_cmsw
in1d 0 n1d dc 0 ac 0
in1 0 n1 dc 0 ac 0
in2 0 xamp.n2 dc 0 ac 0
iout 0 outa dc 0 ac 0
"""

SOURCES = {"n1d": "in1d", "n1": "in1", "n2": "in2", "out": "iout", "inp": "vinp", "inn": "vinn"}


def amplifier_deck(point):
    # input-referred noise first, while its plot is still noise1; inn is held at ac ground
    control = ("alter vinp acmag = 1\nnoise v(outa) vinp dec 20 10 10meg\nsetplot noise1\n"
               f"wrdata amp_{point}_noise.txt inoise_spectrum\nalter vinp acmag = 0\n")
    for node, source in SOURCES.items():
        control += (f"alter {source} acmag = 1\nac dec 20 10 1g\n"
                    "let vd = v(n1d)\nlet v1 = v(n1)\nlet v2 = v(xamp.n2)\nlet vo = v(outa)\n"
                    "let ip = i(vinp)\nlet im = i(vinn)\n"
                    f"wrdata amp_{point}_{node}.txt vd v1 v2 vo ip im\nalter {source} acmag = 0\n")
    return _deck(f"lsa10 model: lsa10_amp at {point}", AMPLIFIER_BODY.replace("{load}", str(LOADS[point])), control)


NETWORK_PORTS = ("sensep", "sensen", "vref", "out", "inp", "inn")
NETWORK_BIAS = {"sensep": 0.0, "sensen": 0.0, "vref": VREF, "out": VREF, "inp": VREF / 11, "inn": VREF / 11}


def network_deck():
    body = "\n".join(f"v{port} {port} 0 dc {NETWORK_BIAS[port]} ac 0" for port in NETWORK_PORTS)
    body += "\nvtap21 tap21 0 0\nvtap10 tap10 0 {vdd}\nxrnet sensep sensen vref out inp inn 0 tap21 tap10 lsa10_rnet\n"
    currents = " ".join(f"i(v{port})" for port in NETWORK_PORTS)
    control = ""
    for port in NETWORK_PORTS:
        control += (f"alter v{port} acmag = 1\nac dec 20 10 1g\n"
                    f"wrdata net_{port}.txt {currents}\nalter v{port} acmag = 0\n")
    return _deck("lsa10 model: lsa10_rnet ports", body, control)


def reference_deck():
    body = FIXTURE + f".include {ROOT}/cells/spice/lsa10.spice\n"
    body += "iload 0 sensep dc 0 ac 1\nvkelvin sensen 0 0\nxdut sensep sensen vref ibias out vdd 0 en tap21 tap10 cmb cmo cmbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10\n"
    control = ""
    for point, load in LOADS.items():
        control += (f"alter iload dc = {load}\nac dec 40 10 1g\n"
                    f"let h = v(out)/(v(sensep) - v(sensen))\nwrdata ref_{point}.txt h\n")
    return _deck("lsa10 model: whole front end, closed loop", body, control)


# The same two shunt points as the mismatch testbench, with the amplifier closed by ideal
# resistors so that only its own devices mismatch, and the network alone behind an ideal amplifier.
MISMATCH_BODY = FIXTURE + """iload 0 sensep dc 0
xbias ibias vbp vbn vdd 0 en lsa10_bias
xamp inp inn out vbp vbn vdd 0 n1 n1d en tp tn lsa10_amp
xtrim vref tp tn vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 lsa10_trim
xcmsw n1 out vbp cmb cmo cmbp vdd 0 lsa10_cmsw
r1b sensep inp 5k
r2b inp vref 50k
r1a 0 inn 5k
r2a inn out 50k
xrnet sensep 0 vref nout ninp ninn 0 tap21 tap10 lsa10_rnet
enet nout 0 ninp ninn 1e7
"""


def mismatch_deck():
    control = ""
    for index, load in enumerate(SHUNT_POINTS):
        control += (f"alter iload dc = {load}\nop\n"
                    f"print v(sensep) v(out) v(nout) v(vref) v(n1d) > mm_{index}.txt\n")
    return _deck("lsa10 model: amplifier and network mismatch", MISMATCH_BODY, control)


# Stage 1 alone: n1 and n1d held by sources, both inputs at the common mode of the middle of the
# fit. With both nodes at 0 V the mirror is off and the sources carry the pair's own currents; at
# the mirror's operating voltage they carry the pair's less the mirror's. xbias and xamp come first
# in the same order as in the other decks, so the sample draws the same mismatch for them. The trim
# DAC and Cm1b's switches are left out: with n1 held at 0 V, far from where it sits in use, their
# off switches leaked about 1 uA into n1 at ff_hot, which the split read as pair mismatch.
STAGE1_BODY = FIXTURE + """xbias ibias vbp vbn vdd 0 en lsa10_bias
xamp inp inn out vbp vbn vdd 0 n1 n1d en tp tn lsa10_amp
vcm inp 0 dc {common}
vinn inn inp 0
rout out vmid 1meg
vmid vmid 0 0.4
vfd n1d 0 dc 0
vf1 n1 0 dc 0
"""


def stage1_deck(mirror_volts):
    common = (VREF + IDEAL_RATIO * sum(SHUNT_POINTS) / 2 * SHUNT_OHMS) / (IDEAL_RATIO + 1)
    control = ""
    for index, volts in enumerate((0.0, mirror_volts)):
        control += (f"alter vfd dc = {volts:.9g}\nalter vf1 dc = {volts:.9g}\nop\n"
                    f"print i(vfd) i(vf1) > s1_{index}.txt\n")
    return _deck("lsa10 model: stage-1 pair and mirror currents", STAGE1_BODY.replace("{common}", f"{common:.9g}"),
                 control)


# running ngspice

def spice_init(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = sorted(glob.glob(os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not osdi:
        raise BlockError(f"no OSDI models under {pdk}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Lines of an ngspice log that void its results, warnings of an ignored line included. A singular
# matrix warning is left out: the operating point then goes on to gmin stepping and converges.
FATAL = re.compile(r"\berror\b|fatal|simulation interrupted|timestep too small|"
                   r"no such (vector|command|plot)|is not a valid|undefined parameter|unable to (open|find)|"
                   r"unknown (subckt|model)|too (few|many) parameters", re.IGNORECASE)


def simulate(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as handle:
        lines = handle.read().splitlines()
    bad = [line.strip() for line in lines if FATAL.search(line)]
    if code != 0 or bad:
        raise BlockError(f"{name}: ngspice exit {code}" + (f": {bad[0]}" if bad else "") + f", see {log}")


# parameters from the runs

def _column(waves, name, freq):
    if not np.allclose(waves["frequency"], freq, rtol=1e-9):
        raise BlockError(f"{waves.source}: frequencies differ from the other runs")
    return waves[name]


def port_admittance(runs):
    """The full Y over model.NODES from the six runs, each a dict of complex probes and its frequency."""
    freq = runs["n1"]["frequency"]
    internal = ("vd", "v1", "v2", "vo")

    # inner nodes: Z from the four injections, Y its inverse
    z = np.stack([np.stack([_column(runs[node], probe, freq) for probe in internal], axis=-1)
                  for node in INJECTIONS], axis=-1)
    y_inner = np.linalg.inv(z)

    # ngspice's i(v) flows into the source's + node, so the pin current is -i
    def pin_current(node):
        return -np.stack([_column(runs[node], "ip", freq), _column(runs[node], "im", freq)], axis=-1)

    y_pin_inner = np.stack([pin_current(node) for node in INJECTIONS], axis=-1) @ y_inner
    v_pins = np.stack([np.stack([_column(runs[pin], probe, freq) for probe in internal], axis=-1)
                       for pin in PINS], axis=-1)
    y_inner_pin = -(y_inner @ v_pins)
    y_pin_pin = np.stack([pin_current(pin) for pin in PINS], axis=-1) - y_pin_inner @ v_pins

    y = np.zeros((freq.size, 6, 6), dtype=complex)
    y[:, :2, :2] = y_pin_pin
    y[:, :2, 2:] = y_pin_inner
    y[:, 2:, :2] = y_inner_pin
    y[:, 2:, 2:] = y_inner
    return freq, y


def _conductance_capacitance(freq, y):
    if freq[0] > 20 or freq[-1] < CAPACITANCE_HZ:
        raise BlockError(f"the sweep {freq[0]:g} Hz to {freq[-1]:g} Hz misses 10 Hz or "
                         f"{CAPACITANCE_HZ:g} Hz")
    index = int(np.argmin(np.abs(np.log(freq / CAPACITANCE_HZ))))
    return y[0].real, y[index].imag / (2 * math.pi * freq[index])


def amplifier_parameters(freq, y):
    g, c = _conductance_capacitance(freq, y)
    inp, inn, n1d, n1, n2, out = range(6)
    a = {
        "gm1": (g[n1, inp] - g[n1, inn] + g[n1d, inn] - g[n1d, inp]) / 2,
        "gm3": g[n1d, n1d],
        "gm4": g[n1, n1d],
        "go1": g[n1, n1],
        "gm2": (g[n2, n1d] - g[n2, n1]) / 2,
        "go2": g[n2, n2],
        "gmf2": g[out, n1],
        "gml": g[out, n2],
        "gol": g[out, out],
        "c_inp": c[inp, inp],
        "c_inn": c[inn, inn],
        "c_tail": -(c[inp, inn] + c[inn, inp]) / 2,
        "c_n1d": c[n1d, n1d],
        "c_gd4": -c[n1, n1d],
        "cm1": -c[n1, out],
        "cm2": -c[n2, out],
        "c_s2": (c[n2, n1] - c[n2, n1d]) / 2,
    }
    a["c_n1"] = c[n1, n1] - a["cm1"]
    a["c_n2"] = c[n2, n2] - a["cm2"]
    a["c_out"] = c[out, out] - a["cm1"] - a["cm2"]
    return {name: float(a[name]) for name in model.AMPLIFIER}


def network_parameters(freq, y):
    """R and C of the network from its port admittance over NETWORK_PORTS."""
    g, c = _conductance_capacitance(freq, y)
    sensep, sensen, vref, out, inp, inn = range(6)
    n = {
        "r1a": -1 / g[sensen, inn],
        "r2a": -1 / g[out, inn],
        "r1b": -1 / g[sensep, inp],
        "r2b": -1 / g[vref, inp],
        "c_net_inp": c[inp, inp],
        "c_net_inn": c[inn, inn],
        "c_net_out": c[out, out],
        "cl": 5e-12,
    }
    return {name: float(n[name]) for name in model.NETWORK}


def noise_parameters(freq, density):
    """White, flicker and rising densities that fit the amplifier's input noise between NOISE_FIT."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= NOISE_FIT[0] * (1 - 1e-9)) & (freq <= NOISE_FIT[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 5:
        raise BlockError(f"noise: fewer than 5 points between {NOISE_FIT[0]:g} and {NOISE_FIT[1]:g} Hz")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise BlockError("noise: density not positive and finite")

    # power density = W + F/f + R (f/1 MHz)^2, fitted in relative terms so that every decade counts alike
    f, p = freq[inside], density[inside] ** 2
    basis = np.stack([1 / p, 1 / (f * p), (f / model.RISE_HZ) ** 2 / p], axis=-1)
    white, flicker, rise = np.linalg.lstsq(basis, np.ones_like(p), rcond=None)[0]
    if white <= 0:
        raise BlockError(f"noise: fitted white power {white:g} is not positive")
    return {"white_nv": math.sqrt(white) * 1e9, "flicker_nv": math.sqrt(max(flicker, 0.0)) * 1e9,
            "rise_nv": math.sqrt(max(rise, 0.0)) * 1e9}


def _read(folder, name):
    try:
        return measure.read_wrdata(os.path.join(folder, name))
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None


def read_amplifier(folder, point):
    runs = {node: _read(folder, f"amp_{point}_{node}.txt") for node in SOURCES}
    return port_admittance(runs)


def read_network(folder):
    freq = None
    y = None
    for column, port in enumerate(NETWORK_PORTS):
        waves = _read(folder, f"net_{port}.txt")
        if y is None:
            freq = waves["frequency"]
            y = np.zeros((freq.size, 6, 6), dtype=complex)
        for row, other in enumerate(NETWORK_PORTS):
            y[:, row, column] = -_column(waves, f"i(v{other})", freq)
    return freq, y


def parameters_at_corner(folder):
    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
                  "temp_c": float(os.environ["SIGNOFF_TEMP"])}
    parameters["network"] = network_parameters(*read_network(folder))
    for point in model.OPERATING_POINTS:
        parameters[point] = amplifier_parameters(*read_amplifier(folder, point))
    noise = _read(folder, "amp_idle_noise.txt")
    parameters["noise"] = noise_parameters(noise["frequency"], noise["inoise_spectrum"])
    return parameters


# the bench

def run_bench(folder):
    spice_init(folder)
    simulate(folder, "network", network_deck())
    for point in model.OPERATING_POINTS:
        simulate(folder, f"amp_{point}", amplifier_deck(point))
    simulate(folder, "reference", reference_deck())

    parameters = parameters_at_corner(folder)
    path = os.path.join(folder, "parameters.toml")
    runs = ["network.sp: lsa10_rnet ac at its six ports",
            "amp_idle.sp, amp_full.sp: lsa10_amp ac at its pins and stage nodes, and .noise, "
            "in the front end's operating point at 0 mV and 60 mV"]
    with open(path, "w") as handle:
        handle.write(model.parameters_text(parameters, [
            f"lsa10 model parameters at {parameters['corner']}, written by python3 -m lsa10.blocks",
            *runs]))
    parameters = model.read_parameters(path)
    lines = []
    for point in model.OPERATING_POINTS:
        reference = _read(folder, f"ref_{point}.txt")
        reference_hz = measure.bandwidth(reference["frequency"], reference["h"])
        figures = model.figures(parameters, point)
        error = abs(figures["bw_mhz"] * 1e6 / reference_hz - 1) * 100
        lines += [f"bw_error_pct = {error:.4g}",
                  f"model_bw_mhz = {figures['bw_mhz']:.5g}",
                  f"reference_bw_mhz = {reference_hz * 1e-6:.5g}",
                  f"model_pm_deg = {figures['pm_deg']:.4g}",
                  f"model_gain_vv = {figures['gain_vv']:.6g}"]
    en = model.input_noise(parameters, np.array([1e5]))[0]
    lines.append(f"model_en_nv = {en * 1e9:.4g}")
    return lines


def run_mismatch(folder):
    spice_init(folder)
    simulate(folder, "mismatch", mismatch_deck())
    points = []
    for index in range(len(SHUNT_POINTS)):
        values = measure.read_values(os.path.join(folder, f"mm_{index}.txt"))
        points.append({name.lower(): value for name, value in values.items()})
    names = ("v(sensep)", "v(out)", "v(nout)", "v(vref)", "v(n1d)")
    for point in points:
        missing = [name for name in names if name not in point]
        if missing:
            raise BlockError(f"mismatch: no {', '.join(missing)} printed")

    figures = {}
    for label, column in (("amp", "v(out)"), ("net", "v(nout)")):
        shunt = [point["v(sensep)"] for point in points]
        out = [point[column] for point in points]
        slope = (out[1] - out[0]) / (shunt[1] - shunt[0])
        intercept = out[0] - slope * shunt[0]
        figures[label] = (slope, (intercept - points[0]["v(vref)"]) / slope)

    # The ideal 5k/50k network refers the amplifier's own offset to the shunt by 11/10.
    amplifier_vos = figures["amp"][1] * IDEAL_RATIO / (IDEAL_RATIO + 1)

    # stage-1 currents, with n1 and n1d at 0 V and at the sample's own mirror voltage
    mirror_volts = sum(point["v(n1d)"] for point in points) / len(points)
    simulate(folder, "stage1", stage1_deck(mirror_volts))
    currents = []
    for index in range(2):
        values = {name.lower(): value
                  for name, value in measure.read_values(os.path.join(folder, f"s1_{index}.txt")).items()}
        missing = [name for name in ("i(vfd)", "i(vf1)") if name not in values]
        if missing:
            raise BlockError(f"stage 1: no {', '.join(missing)} printed")
        currents.append(values)
    pair = currents[0]["i(vf1)"] - currents[0]["i(vfd)"]
    stage1 = currents[1]["i(vf1)"] - currents[1]["i(vfd)"]
    if not currents[0]["i(vfd)"] > 0 or not currents[0]["i(vf1)"] > 0:
        raise BlockError(f"stage 1: pair currents {currents[0]['i(vfd)']:g} A and {currents[0]['i(vf1)']:g} A "
                         "at 0 V are not both positive")

    return [f"amp_vos_mv = {amplifier_vos * 1e3:.5g}",
            f"net_gain_vv = {figures['net'][0]:.6g}",
            f"net_offset_mv = {figures['net'][1] * 1e3:.5g}",
            f"pair_current_ua = {currents[0]['i(vfd)'] * 1e6:.6g}",
            f"pair_delta_na = {pair * 1e9:.5g}",
            f"stage1_delta_na = {stage1 * 1e9:.5g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.blocks",
                                     description="lsa10 block runs at the corner that signoff gives.")
    parser.add_argument("what", choices=("bench", "mismatch"))
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        print(f"blocks: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = os.environ["SIGNOFF_DIR"]
    try:
        lines = run_bench(folder) if args.what == "bench" else run_mismatch(folder)
    except (BlockError, model.ModelError, measure.MeasureError, OSError, np.linalg.LinAlgError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
