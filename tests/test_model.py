import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lsa10 import measure, model
from lsa10.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def amplifier(**values):
    a = dict.fromkeys(model.AMPLIFIER, 0.0)
    a.update(values)
    return a


def network(r1a=5e3, r2a=50e3, r1b=5e3, r2b=50e3, **values):
    n = dict.fromkeys(model.NETWORK, 0.0)
    n.update(r1a=r1a, r2a=r2a, r1b=r1b, r2b=r2b, **values)
    return n


# one-pole loop

# The mirror is ideal (gm3 = gm4, no capacitance at n1d), so n1 takes gm1 (vinp - vinn)
# against go1 and c_n1. Stage 2 is dead and cm1 = cm2 = 0, so out = -gmf2 v1 / G, where
# G = gol + 1/(r1a + r2a) because inn carries no capacitance and loads out through r2a and
# r1a in series. The loop returns vinn = out r1a/(r1a + r2a), so
#   T0 = gm1 gmf2 beta / (go1 G),  beta = r1a/(r1a + r2a),  p = go1/c_n1.
# For the matched network T0 = 769 and p/2pi = 15.9 kHz. Leaving out the network's load
# on out would give 909.
ONE_POLE = amplifier(gm1=100e-6, gm3=1.0, gm4=1.0, go1=100e-9, go2=1.0, gmf2=1e-3,
                     gol=100e-6, c_n1=1e-12)

NETWORKS = {
    "matched": network(),
    "unequal": network(r1a=4.7e3, r2a=51e3, r1b=5.6e3, r2b=47e3),
}


def one_pole_answer(a, n):
    beta = n["r1a"] / (n["r1a"] + n["r2a"])
    out_conductance = a["gol"] + 1 / (n["r1a"] + n["r2a"])
    t0 = a["gm1"] * a["gmf2"] * beta / (a["go1"] * out_conductance)
    return t0, a["go1"] / a["c_n1"], out_conductance


def ideal_ratio(n):
    # inp = r2b/(r1b + r2b) of the sense voltage, and out = inp (r1a + r2a)/r1a
    return n["r2b"] / (n["r1b"] + n["r2b"]) * (n["r1a"] + n["r2a"]) / n["r1a"]


@pytest.mark.parametrize("name", NETWORKS)
def test_one_pole_return_ratio(name):
    n = NETWORKS[name]
    t0, pole, _ = one_pole_answer(ONE_POLE, n)
    t = model.return_ratio(ONE_POLE, n, np.array([1e-3, pole / (2 * math.pi)]))
    assert t[0] == pytest.approx(t0, rel=1e-6, abs=0)
    assert t[1] == pytest.approx(t0 / (1 + 1j), rel=1e-6, abs=0)


@pytest.mark.parametrize("name", NETWORKS)
def test_one_pole_bandwidth(name):
    n = NETWORKS[name]
    t0, pole, _ = one_pole_answer(ONE_POLE, n)
    corner = pole * (1 + t0) / (2 * math.pi)
    assert model.bandwidth_hz(ONE_POLE, n) == pytest.approx(corner, rel=0.005, abs=0)


@pytest.mark.parametrize("name", NETWORKS)
def test_one_pole_dc_gain(name):
    n = NETWORKS[name]
    t0, _, _ = one_pole_answer(ONE_POLE, n)
    expected = ideal_ratio(n) * t0 / (1 + t0)
    assert model.ratio(n) == pytest.approx(ideal_ratio(n), rel=1e-12, abs=0)

    returned = model.return_ratio(ONE_POLE, n, np.array([1e-3]))[0].real
    gain = model.closed_loop_gain(model.ratio(n), returned)
    assert gain == pytest.approx(expected, rel=1e-6, abs=0)
    dc = model.closed_loop_response(ONE_POLE, n, np.array([1e-3]))[0]
    assert dc.real == pytest.approx(expected, rel=1e-6, abs=0)
    assert abs(dc.imag) < 1e-6 * expected


def test_ratio_of_matched_network():
    assert model.ratio(NETWORKS["matched"]) == pytest.approx(10, rel=1e-12, abs=0)
    assert model.closed_loop_gain(10, 999) == pytest.approx(9.99, rel=1e-12, abs=0)


# two-pole loop

# A capacitance C on out adds p2 = G/C with G as above. Then
#   H = ratio T0 / (s^2/(p1 p2) + s (1/p1 + 1/p2) + 1 + T0),
# a second-order low pass with wn^2 = p1 p2 (1 + T0) and 2 zeta wn = p1 + p2.
# With 1 pF, zeta is about 0.62 and the corner 17 MHz.
def second_order_corner(p1, p2, t0):
    wn = math.sqrt(p1 * p2 * (1 + t0))
    zeta = (p1 + p2) / (2 * wn)
    return wn * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))


@pytest.mark.parametrize("where", ["c_out", "c_net_out", "cl"])
@pytest.mark.parametrize("name", NETWORKS)
def test_two_pole_bandwidth(where, name):
    a = dict(ONE_POLE)
    n = dict(NETWORKS[name])
    (a if where in a else n)[where] = 1e-12
    t0, p1, out_conductance = one_pole_answer(a, n)
    p2 = out_conductance / 1e-12

    t = model.return_ratio(a, n, np.array([p2 / (2 * math.pi)]))[0]
    assert t == pytest.approx(t0 / ((1 + 1j * p2 / p1) * (1 + 1j)), rel=1e-6, abs=0)
    corner = second_order_corner(p1, p2, t0) / (2 * math.pi)
    assert model.bandwidth_hz(a, n) == pytest.approx(corner, rel=0.01, abs=0)


# NMC known answer

# Analysis of Multistage Amplifier-Frequency Compensation (Leung and Mok), Section V:
# Cm1 = 4 (gm1/gmL) CL and Cm2 = 2 (gm2/gmL) CL make the unity-feedback loop a third-order
# Butterworth with w0 = gmL/(2 CL). Solving the three nodes with the go and the node
# capacitances at zero gives their loop gain exactly, with its zero pair kept:
#   T = gm1/(s Cm1) N/D,
#   N = 1 + s Cm2 (gmf2 - gm2)/(gm2 gmL) - s^2 Cm1 Cm2/(gm2 gmL),
#   D = 1 + s Cm2 (gmL + gmf2 - gm2)/(gm2 gmL) + s^2 CL Cm2/(gm2 gmL).
# The Butterworth figures assume gmL >> gm1, gm2. Near w0 the s^2 term of N is worth
# 2 gm1/gmL, which is 0.2 with the Section V numbers. It lifts the closed-loop corner from
# 7.96 MHz to 10.3 MHz and takes the margin from 60.5 deg to 58.2 deg, so there the loop is
# checked against T itself and the Butterworth figures where gm1/gmL is 1000 times smaller.
GM_L = 1e-3
C_L = 10e-12
W0 = GM_L / (2 * C_L)
NMC_SWEEP = np.logspace(5, 9, 4 * 200 + 1)


def nmc_amplifier(gm1, gm2, gmf2):
    # the mirror is ideal and every go and node capacitance far below the stage's own
    return amplifier(gm1=gm1, gm3=1.0, gm4=1.0, go1=1e-12, gm2=gm2, go2=1e-12, gmf2=gmf2,
                     gml=GM_L, gol=1e-12, c_n1=1e-19, c_n2=1e-19, c_out=1e-19,
                     cm1=4 * gm1 / GM_L * C_L, cm2=2 * gm2 / GM_L * C_L)


def nmc_loop(freqs, a):
    s = 2j * np.pi * freqs
    gm1, gm2, gmf2, cm1, cm2 = (a[name] for name in ("gm1", "gm2", "gmf2", "cm1", "cm2"))
    zeros = 1 + s * cm2 * (gmf2 - gm2) / (gm2 * GM_L) - s ** 2 * cm1 * cm2 / (gm2 * GM_L)
    poles = (1 + s * cm2 * (GM_L + gmf2 - gm2) / (gm2 * GM_L)
             + s ** 2 * C_L * cm2 / (gm2 * GM_L))
    return gm1 / (s * cm1) * zeros / poles


def butterworth_loop():
    # T = 1/(x (2 + 2x + x^2)) with x = s/w0 has |T(jy)| = 1 where y^6 + 4 y^2 = 1
    u = next(root.real for root in np.roots([1, 0, 4, -1]) if abs(root.imag) < 1e-12)
    y = math.sqrt(u)
    return 90 - math.degrees(math.atan2(2 * y, 2 - u)), y * W0


# gmf2 = 0 takes out the output NMOS and leaves plain NMC. gmf2 = gm2 is the case of the
# closed-form sizing test, NMCF on the same capacitors.
@pytest.mark.parametrize("gmf2", [0.0, 50e-6], ids=["nmc", "nmcf"])
def test_nmc_section_v_loop(gmf2):
    a = nmc_amplifier(100e-6, 50e-6, gmf2)
    assert (a["cm1"], a["cm2"]) == pytest.approx((4e-12, 1e-12), rel=1e-12, abs=0)

    t = model.ideal_loop_gain(a, 1.0, C_L, NMC_SWEEP)
    theory = nmc_loop(NMC_SWEEP, a)
    assert np.max(np.abs(t / theory - 1)) < 1e-3

    loop = measure.loop_figures(NMC_SWEEP, t)
    expected = measure.loop_figures(NMC_SWEEP, theory)
    assert loop["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.1)
    assert loop["fc_hz"] == pytest.approx(expected["fc_hz"], rel=0.002, abs=0)
    bandwidth = measure.bandwidth(NMC_SWEEP, t / (1 + t))
    expected = measure.bandwidth(NMC_SWEEP, theory / (1 + theory))
    assert bandwidth == pytest.approx(expected, rel=0.002, abs=0)


@pytest.mark.parametrize("gmf2", [0.0, 0.5e-6], ids=["nmc", "nmcf"])
def test_nmc_butterworth_where_gml_dominates(gmf2):
    # The terms left out are 2 gm1/gmL = 0.2 % and gm2/gmL = 0.05 % of T near crossover,
    # so the margin holds to 0.3 deg and the frequencies to 0.5 %.
    a = nmc_amplifier(1e-6, 0.5e-6, gmf2)
    pm_deg, crossover = butterworth_loop()
    assert pm_deg == pytest.approx(60.49, abs=0.01)

    t = model.ideal_loop_gain(a, 1.0, C_L, NMC_SWEEP)
    loop = measure.loop_figures(NMC_SWEEP, t)
    assert loop["pm_deg"] == pytest.approx(pm_deg, abs=0.3)
    assert loop["fc_hz"] == pytest.approx(crossover / (2 * math.pi), rel=0.005, abs=0)
    bandwidth = measure.bandwidth(NMC_SWEEP, t / (1 + t))
    assert bandwidth == pytest.approx(W0 / (2 * math.pi), rel=0.005, abs=0)


# parameter files

def typical():
    return model.read_parameters(CASES / "typical.toml")


def test_parameters_round_trip(tmp_path):
    parameters = typical()
    path = tmp_path / "parameters.toml"
    path.write_text(model.parameters_text(parameters, ["first line", "second line"]))
    assert path.read_text().startswith("# first line\n# second line\n")
    assert model.read_parameters(path) == parameters

    parameters["idle"]["gm1"] = 7.123456789e-4
    path.write_text(model.parameters_text(parameters))
    assert model.read_parameters(path)["idle"]["gm1"] == 7.12346e-4


def set_value(symbol, value):
    def change(text):
        return re.sub(rf"^{symbol} = .*$", f"{symbol} = {value}", text, count=1, flags=re.M)
    return change


BAD_RECORDS = {
    "no_full_table": (lambda text: text.split("\n[full]")[0], r"\[full\]"),
    "no_gm2": (lambda text: re.sub(r"^gm2 = .*\n", "", text, count=1, flags=re.M), "gm2"),
    "string_gol": (set_value("gol", '"fast"'), "gol"),
    "nan_c_n1": (set_value("c_n1", "nan"), "c_n1"),
    "negative_r1a": (set_value("r1a", "-5000.0"), "r1a"),
    "no_temperature": (lambda text: re.sub(r"^temp_c = .*\n", "", text, flags=re.M), "temp_c"),
}


@pytest.mark.parametrize("name", BAD_RECORDS)
def test_bad_record_raises(tmp_path, name):
    change, problem = BAD_RECORDS[name]
    text = (CASES / "typical.toml").read_text()
    path = tmp_path / f"{name}.toml"
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(ModelError, match=problem):
        model.read_parameters(path)


def test_missing_and_garbled_files_raise():
    with pytest.raises(ModelError):
        model.read_parameters(CASES / "nothere.toml")
    with pytest.raises(ModelError):
        model.read_parameters(CASES / "garbled.toml")


def run_module(*argv):
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "lsa10.model", *map(str, argv)], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name", ["nothere.toml", "garbled.toml"])
def test_module_bad_file_fails(name):
    result = run_module(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_module_prints_figures():
    result = run_module(CASES / "typical.toml")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    names = ["bw_mhz", "pm_deg", "gm_db", "fc_mhz", "t0_db", "gain_vv"]
    assert list(printed) == [f"{point}_{name}" for point in model.OPERATING_POINTS
                             for name in names] + ["en_nv"]

    parameters = typical()
    for point in model.OPERATING_POINTS:
        for name, value in model.figures(parameters, point).items():
            assert float(printed[f"{point}_{name}"]) == pytest.approx(value, rel=1e-5, abs=0)
    assert float(printed["idle_gain_vv"]) == pytest.approx(9.971, abs=0.001)
    assert float(printed["en_nv"]) == pytest.approx(17.08, abs=0.01)


# offset

VREF = 0.1
EPSILON = 0.01


def test_matched_network_has_no_offset():
    assert model.network_offset(network(), VREF) == pytest.approx(0, abs=1e-15)
    assert model.input_offset(0, network(), VREF) == pytest.approx(0, abs=1e-15)


# With an ideal amplifier and the shunt at zero, inp = vref r1b/(r1b + r2b) and
# out = inp (r1a + r2a)/r1a. Referred to the input through the signal gain:
#   r2a = (1 + e) R2 gives  + e vref R1 / (R1 + (1 + e) R2)  = +90.09 uV,
#   r2b = (1 + e) R2 gives  - e vref R1 / ((1 + e)(R1 + R2)) = -90.01 uV.
@pytest.mark.parametrize("high, expected", [
    ("r2a", EPSILON * VREF * 5e3 / (5e3 + (1 + EPSILON) * 50e3)),
    ("r2b", -EPSILON * VREF * 5e3 / ((1 + EPSILON) * 55e3)),
])
def test_network_offset_one_resistor_high(high, expected):
    n = network(**{high: (1 + EPSILON) * 50e3})
    assert model.network_offset(n, VREF) == pytest.approx(expected, rel=1e-9, abs=0)

    # the amplifier's own offset goes up by (r1b + r2b)/r2b
    scale = (n["r1b"] + n["r2b"]) / n["r2b"]
    offset = model.input_offset(1e-3, n, VREF)
    assert offset == pytest.approx(1e-3 * scale + expected, rel=1e-9, abs=0)


def test_input_offset_scales_amplifier_offset():
    # noise gain (R1 + R2)/R1 over signal gain R2/R1
    for r1, r2 in ((5e3, 50e3), (10e3, 30e3)):
        n = network(r1a=r1, r2a=r2, r1b=r1, r2b=r2)
        offset = model.input_offset(2e-3, n, VREF)
        assert offset == pytest.approx(2e-3 * (r1 + r2) / r2, rel=1e-12, abs=0)


# noise

# Referred to the input through R2/R1, each R1 brings 4kT R1 (r1a through the inverting
# gain, r1b through the divider and the noise gain), and each R2 brings 4kT R2 (R1/R2)^2,
# so the four give 8kT R1 (1 + R1/R2), 13.50 nV/rtHz for 5k and 50k at 27 C.
def test_network_noise_four_resistors():
    density = model.network_noise(network(), 27.0)
    expected = math.sqrt(8 * BOLTZMANN * KELVIN_27C * 5e3 * 1.1)
    assert density == pytest.approx(expected, rel=1e-12, abs=0)
    assert density == pytest.approx(13.50e-9, abs=0.005e-9)

    n = network(r1a=10e3, r1b=10e3, r2a=30e3, r2b=30e3)
    kelvin = 125 + 273.15
    assert model.network_noise(n, 125.0) == pytest.approx(
        math.sqrt(8 * BOLTZMANN * kelvin * 10e3 * (1 + 1 / 3)), rel=1e-12, abs=0)


def test_amplifier_noise_white_flicker_and_rise():
    noise = {"white_nv": 9.5, "flicker_nv": 120.0, "rise_nv": 0.0}
    density = model.amplifier_noise(noise, np.array([1.0, 100.0, 1e8]))
    assert density[0] == pytest.approx(math.hypot(9.5e-9, 120e-9), rel=1e-12, abs=0)
    assert density[1] == pytest.approx(math.hypot(9.5e-9, 12e-9), rel=1e-12, abs=0)
    assert density[2] == pytest.approx(9.5e-9, rel=1e-4, abs=0)

    # the rising term is 2 nV/rtHz at 1 MHz, so 20 at 10 MHz
    noise["rise_nv"] = 2.0
    density = model.amplifier_noise(noise, np.array([1e6, 1e7]))
    assert density[0] == pytest.approx(math.sqrt(9.5e-9 ** 2 + 120e-9 ** 2 / 1e6 + 2e-9 ** 2), rel=1e-12, abs=0)
    assert density[1] == pytest.approx(math.sqrt(9.5e-9 ** 2 + 120e-9 ** 2 / 1e7 + 20e-9 ** 2), rel=1e-12, abs=0)


def test_input_noise_adds_network_and_amplifier():
    parameters = typical()
    amplifier_part = model.amplifier_noise(parameters["noise"], np.array([1e5]))[0] * 1.1
    network_part = model.network_noise(parameters["network"], parameters["temp_c"])
    assert model.input_noise(parameters, np.array([1e5]))[0] == pytest.approx(
        math.hypot(amplifier_part, network_part), rel=1e-12, abs=0)


def test_amplifier_offset_pair_mirror_and_later():
    # 0.2 mV on the pair, 0.3 mV on the mirror seen through 0.6 mS / 0.75 mS, 0.05 mV later
    assert model.amplifier_offset(0.2e-3, 0.3e-3, 0.75e-3, 0.6e-3, 0.05e-3) == pytest.approx(
        0.2e-3 + 0.8 * 0.3e-3 + 0.05e-3, rel=1e-12, abs=0)
    assert model.amplifier_offset(0.2e-3, -0.3e-3, 0.75e-3, 0.6e-3, 0.0) == pytest.approx(
        -0.04e-3, rel=1e-9, abs=0)
