"""The lsa10 front end as equations: gain, offset, bandwidth and input noise."""

import argparse
import math
import os
import sys
import tomllib

import numpy as np

from lsa10 import measure

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# node order of every admittance matrix below
INP, INN, N1D, N1, N2, OUT = range(6)
NODES = ("inp", "inn", "n1d", "n1", "n2", "out")

# Amplifier symbols, each one entry of the small-signal admittance Y = G + sC read at the
# amplifier's ports and stage nodes. A node capacitance is all the capacitance at that node
# except the Miller capacitor that the name lists separately.
AMPLIFIER = {
    "gm1": "input pair transconductance, one side (S)",
    "gm3": "stage-1 mirror diode conductance at n1d (S)",
    "gm4": "stage-1 mirror output transconductance, n1d to n1 (S)",
    "go1": "conductance at n1 (S)",
    "gm2": "stage-2 pair transconductance, n1 against n1d into n2 (S)",
    "go2": "conductance at n2 (S)",
    "gmf2": "output NMOS transconductance, n1 to out (S)",
    "gml": "output PMOS transconductance, n2 to out (S)",
    "gol": "conductance at out, amplifier alone (S)",
    "c_inp": "capacitance at inp (F)",
    "c_inn": "capacitance at inn (F)",
    "c_tail": "inp to inn through the pair's common source (F)",
    "c_n1d": "capacitance at n1d (F)",
    "c_n1": "capacitance at n1 without Cm1 (F)",
    "c_gd4": "n1d to n1 through the mirror output device (F)",
    "c_n2": "capacitance at n2 without Cm2 (F)",
    "c_s2": "stage-2 input transcapacitance, n1 against n1d into n2 (F)",
    "c_out": "capacitance at out without Cm1, Cm2 and the load (F)",
    "cm1": "Miller capacitance n1 to out (F)",
    "cm2": "Miller capacitance n2 to out (F)",
}

NETWORK = {
    "r1a": "sensen to inn (Ohm)",
    "r2a": "inn to out (Ohm)",
    "r1b": "sensep to inp (Ohm)",
    "r2b": "inp to vref (Ohm)",
    "c_net_inp": "network capacitance at inp (F)",
    "c_net_inn": "network capacitance at inn (F)",
    "c_net_out": "network capacitance at out (F)",
    "cl": "ADC sampling load (F)",
}

NOISE = {
    "white_nv": "amplifier input noise density far above the flicker corner (nV/rtHz)",
    "flicker_nv": "amplifier flicker noise density at 1 Hz (nV/rtHz)",
    "rise_nv": "amplifier noise rising with frequency, its density at 1 MHz (nV/rtHz)",
}
RISE_HZ = 1e6

# conductances and capacitances that must be positive; the rest may take either sign
POSITIVE = {"gm1", "gm3", "gm4", "gm2", "gmf2", "gml", "go1", "go2", "gol",
            "c_inp", "c_inn", "c_n1d", "c_n1", "c_n2", "cm1", "cm2",
            "r1a", "r2a", "r1b", "r2b", "cl", "white_nv"}

OPERATING_POINTS = ("idle", "full")

SWEEP = np.logspace(1, 9, 8 * 100 + 1)


class ModelError(ValueError):
    pass


# parameters

def _table(record, name, symbols, source):
    table = record.get(name)
    if not isinstance(table, dict):
        raise ModelError(f"{source}: no [{name}] table")
    values = {}
    for symbol in symbols:
        if symbol not in table:
            raise ModelError(f"{source}: [{name}] has no {symbol}")
        value = table[symbol]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{source}: [{name}] {symbol} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{source}: [{name}] {symbol} = {value} is not finite")
        if symbol in POSITIVE and value <= 0:
            raise ModelError(f"{source}: [{name}] {symbol} = {value:g} must be positive")
        values[symbol] = value
    return values


def read_parameters(path):
    source = os.path.basename(path)
    try:
        with open(path, "rb") as handle:
            record = tomllib.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{source}: {error}") from None

    temp = record.get("temp_c")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or temp <= -ZERO_CELSIUS:
        raise ModelError(f"{source}: temp_c must be a temperature in C")
    return {
        "corner": str(record.get("corner", "")),
        "temp_c": float(temp),
        "network": _table(record, "network", NETWORK, source),
        "noise": _table(record, "noise", NOISE, source),
        **{point: _table(record, point, AMPLIFIER, source) for point in OPERATING_POINTS},
    }


def _value(value):
    return repr(float(f"{value:.6g}"))


def parameters_text(parameters, header=()):
    lines = [f"# {line}" for line in header]
    lines += [f'corner = "{parameters["corner"]}"', f"temp_c = {_value(parameters['temp_c'])}"]
    for name, symbols in (("network", NETWORK), ("noise", NOISE),
                          *((point, AMPLIFIER) for point in OPERATING_POINTS)):
        lines += ["", f"[{name}]"]
        lines += [f"{symbol} = {_value(parameters[name][symbol])}  # {about}"
                  for symbol, about in symbols.items()]
    return "\n".join(lines) + "\n"


# small-signal network

def amplifier_admittance(a, s):
    """Y of lsa10_amp over NODES, currents leaving each node; inp and inn enter through gm1."""
    s = np.asarray(s, dtype=complex)
    y = np.zeros(s.shape + (6, 6), dtype=complex)

    # input pins: gate capacitance, and the pins' coupling through the common source
    y[..., INP, INP] = s * a["c_inp"]
    y[..., INN, INN] = s * a["c_inn"]
    y[..., INP, INN] = y[..., INN, INP] = -s * a["c_tail"]

    # stage 1: each side carries gm1 (vinp - vinn)/2, the inn side through the mirror
    y[..., N1D, INP] = -a["gm1"] / 2
    y[..., N1D, INN] = a["gm1"] / 2
    y[..., N1, INP] = a["gm1"] / 2
    y[..., N1, INN] = -a["gm1"] / 2
    y[..., N1D, N1D] = a["gm3"] + s * a["c_n1d"]
    y[..., N1D, N1] = -s * a["c_gd4"]
    y[..., N1, N1D] = a["gm4"] - s * a["c_gd4"]
    y[..., N1, N1] = a["go1"] + s * (a["c_n1"] + a["cm1"])
    y[..., N1, OUT] = -s * a["cm1"]

    # stage 2: non-inverting from n1 against n1d
    y[..., N2, N1] = -(a["gm2"] - s * a["c_s2"])
    y[..., N2, N1D] = a["gm2"] - s * a["c_s2"]
    y[..., N2, N2] = a["go2"] + s * (a["c_n2"] + a["cm2"])
    y[..., N2, OUT] = -s * a["cm2"]

    # output: PMOS from n2, feedforward NMOS from n1
    y[..., OUT, N1] = a["gmf2"] - s * a["cm1"]
    y[..., OUT, N2] = a["gml"] - s * a["cm2"]
    y[..., OUT, OUT] = a["gol"] + s * (a["c_out"] + a["cm1"] + a["cm2"])
    return y


def network_admittance(n, s):
    """The difference network and the load on the amplifier's nodes, sensep, sensen and vref at ac ground."""
    s = np.asarray(s, dtype=complex)
    y = np.zeros(s.shape + (6, 6), dtype=complex)
    y[..., INP, INP] = 1 / n["r1b"] + 1 / n["r2b"] + s * n["c_net_inp"]
    y[..., INN, INN] = 1 / n["r1a"] + 1 / n["r2a"] + s * n["c_net_inn"]
    y[..., INN, OUT] = y[..., OUT, INN] = -1 / n["r2a"]
    y[..., OUT, OUT] = 1 / n["r2a"] + s * (n["c_net_out"] + n["cl"])
    return y


def closed_loop_response(a, n, freqs=SWEEP):
    """H = V(out) / (V(sensep) - V(sensen)), driven from sensep with sensen at ground."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    y = amplifier_admittance(a, s) + network_admittance(n, s)
    drive = np.zeros(s.shape + (6,), dtype=complex)
    drive[..., INP] = 1 / n["r1b"]
    v = np.linalg.solve(y, drive[..., None])[..., 0]
    return v[..., OUT]


def return_ratio(a, n, freqs=SWEEP):
    """T of the loop broken at gm1: the pair driven by a test voltage, against the inp - inn it returns."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    y = amplifier_admittance(a, s) + network_admittance(n, s)
    for row in (N1D, N1):
        y[..., row, INP] = 0
        y[..., row, INN] = 0
    drive = np.zeros(s.shape + (6,), dtype=complex)
    drive[..., N1D] = a["gm1"] / 2
    drive[..., N1] = -a["gm1"] / 2
    v = np.linalg.solve(y, drive[..., None])[..., 0]
    return -(v[..., INP] - v[..., INN])


def ideal_loop_gain(a, beta, cl, freqs=SWEEP):
    """T = beta A with inputs driven ideally and the load cl on out, as the sizing takes it."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)
    y = amplifier_admittance(a, s)[..., N1D:, N1D:]
    y[..., OUT - N1D, OUT - N1D] += s * cl
    drive = np.zeros(s.shape + (4,), dtype=complex)
    drive[..., N1D - N1D] = a["gm1"] / 2
    drive[..., N1 - N1D] = -a["gm1"] / 2
    v = np.linalg.solve(y, drive[..., None])[..., 0]
    return beta * v[..., OUT - N1D]


# figures

def ratio(n):
    """R2/R1 of the network, the ideal closed-loop gain."""
    return n["r2b"] * (n["r1a"] + n["r2a"]) / ((n["r1b"] + n["r2b"]) * n["r1a"])


def closed_loop_gain(ideal, t0):
    """G = (R2/R1) T/(1 + T) at low frequency."""
    return ideal * t0 / (1 + t0)


def bandwidth_hz(a, n, freqs=SWEEP):
    return measure.bandwidth(freqs, closed_loop_response(a, n, freqs))


def loop_figures(a, n, freqs=SWEEP):
    return measure.loop_figures(freqs, return_ratio(a, n, freqs))


def network_offset(n, vref):
    """Output error of the network alone at zero shunt voltage, referred to its input (V)."""
    out_zero = vref * n["r1b"] * (n["r1a"] + n["r2a"]) / ((n["r1b"] + n["r2b"]) * n["r1a"])
    return (out_zero - vref) / ratio(n)


def amplifier_offset(dv_pair, dv_mirror, gm1, gm_mirror, vos_later):
    """Offset at the amplifier input (V): the pair's gate mismatch, the mirror's referred by
    gm_mirror/gm1, and the later stages' share. dv_pair is (I_M1 - I_M2)/gm1 and dv_mirror
    (I_M4 - I_M3)/gm_mirror, each pair at equal gate voltages."""
    return dv_pair + gm_mirror / gm1 * dv_mirror + vos_later


def referred_offset(vos_amplifier, noise_gain, ideal, vos_network):
    """Offset at the shunt input: the amplifier's times the noise gain over the signal gain, plus the network's."""
    return vos_amplifier * noise_gain / ideal + vos_network


def input_offset(vos_amplifier, n, vref):
    """Offset at the shunt input for an amplifier offset (amplifier_offset) in the nominal network."""
    noise_gain = (n["r1a"] + n["r2a"]) / n["r1a"]
    return referred_offset(vos_amplifier, noise_gain, ratio(n), network_offset(n, vref))


def network_noise(n, temp_c):
    """Thermal noise of the four resistors at the shunt input (V/rtHz)."""
    kt4 = 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS)
    r1 = (n["r1a"] + n["r1b"]) / 2
    r2 = (n["r2a"] + n["r2b"]) / 2
    return math.sqrt(2 * kt4 * r1 * (1 + r1 / r2))


def amplifier_noise(noise, freqs):
    """Density of the amplifier at its input (V/rtHz): white, flicker, and the later stages' noise,
    which rises with frequency once the first stage's gain falls."""
    freqs = np.asarray(freqs, dtype=float)
    white = noise["white_nv"] * 1e-9
    flicker = noise["flicker_nv"] * 1e-9
    rise = noise["rise_nv"] * 1e-9
    return np.sqrt(white ** 2 + flicker ** 2 / freqs + (rise * freqs / RISE_HZ) ** 2)


def input_noise(parameters, freqs):
    """Noise density at the shunt input: the network's and the amplifier's times noise gain over signal gain."""
    n = parameters["network"]
    noise_gain = (n["r1a"] + n["r2a"]) / n["r1a"]
    amplifier = amplifier_noise(parameters["noise"], freqs) * noise_gain / ratio(n)
    return np.sqrt(network_noise(n, parameters["temp_c"]) ** 2 + amplifier ** 2)


def figures(parameters, point="idle"):
    a = parameters[point]
    n = parameters["network"]
    loop = loop_figures(a, n)
    t0 = abs(return_ratio(a, n, np.array([SWEEP[0]]))[0])
    return {
        "bw_mhz": bandwidth_hz(a, n) * 1e-6,
        "pm_deg": loop["pm_deg"],
        "gm_db": loop["gm_db"],
        "fc_mhz": loop["fc_hz"] * 1e-6,
        "t0_db": 20 * math.log10(t0),
        "gain_vv": closed_loop_gain(ratio(n), t0),
    }


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.model",
                                     description="Figures of the lsa10 model from a parameter record.")
    parser.add_argument("parameters")
    args = parser.parse_args(argv)
    try:
        parameters = read_parameters(args.parameters)
        for point in OPERATING_POINTS:
            for name, value in figures(parameters, point).items():
                print(f"{point}_{name} = {value:.6g}")
        en = input_noise(parameters, np.array([1e5]))[0]
        print(f"en_nv = {en * 1e9:.4g}")
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
