import math
import os

import numpy as np
import pytest

from lsa10 import blocks, measure, model
from lsa10.blocks import BlockError

# the sweep of the ac decks
FREQ = np.logspace(1, 9, 161)

KNOWN = dict(gm1=7.13e-4, gm3=7.18e-4, gm4=7.02e-4, go1=2.93e-5, gm2=1.44e-4, go2=3.81e-6,
             gmf2=8.18e-4, gml=1.1e-3, gol=2.58e-4, c_inp=1.2e-13, c_inn=1.3e-13, c_tail=4e-14,
             c_n1d=6.43e-12, c_n1=5.69e-12, c_gd4=1.5e-13, c_n2=8.8e-14, c_s2=2e-14,
             c_out=5.3e-13, cm1=3.6e-12, cm2=1.3e-12)

PINS = slice(0, 2)
INNER = slice(2, 6)


def write_wrdata(path, freq, columns):
    # as ngspice writes it with wr_singlescale and wr_vecnames: a complex vector takes two columns
    names = ["frequency"]
    table = [freq]
    for name, values in columns.items():
        names += [name, name]
        table += [values.real, values.imag]
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.array(table).T]
    path.write_text("\n".join(lines) + "\n")


# amplifier runs

def known_admittance():
    s = 2j * np.pi * FREQ
    y = model.amplifier_admittance(KNOWN, s)

    # pin couplings that the model leaves out, so every block of Y is exercised
    inp, inn, n1d, n1, n2, out = range(6)
    y[:, inp, n1] += -s * 30e-15
    y[:, inn, n1d] += -s * 30e-15
    y[:, inp, out] += -s * 2e-15
    y[:, out, inn] += -s * 3e-15
    y[:, n2, inp] += 1e-8
    return y


def amplifier_runs(y):
    """The six ac runs: vd v1 v2 vo at the inner nodes, ip and im as i(vinp) and i(vinn)."""
    y_inner = y[:, INNER, INNER]
    runs = {}

    # 1 A into one inner node, the pins at ac ground
    for index, node in enumerate(blocks.INJECTIONS):
        drive = np.zeros((FREQ.size, 4, 1))
        drive[:, index] = 1
        v = np.linalg.solve(y_inner, drive)
        runs[node] = (v[..., 0], (y[:, PINS, INNER] @ v)[..., 0])

    # 1 V on one pin, the other at ac ground
    for index, pin in enumerate(blocks.PINS):
        drive = np.zeros((FREQ.size, 2, 1))
        drive[:, index] = 1
        v = -np.linalg.solve(y_inner, y[:, INNER, PINS] @ drive)
        current = y[:, PINS, PINS] @ drive + y[:, PINS, INNER] @ v
        runs[pin] = (v[..., 0], current[..., 0])

    # i(v) flows into the source's + node, away from the pin
    return {node: {"vd": v[:, 0], "v1": v[:, 1], "v2": v[:, 2], "vo": v[:, 3],
                   "ip": -current[:, 0], "im": -current[:, 1]}
            for node, (v, current) in runs.items()}


def as_waveforms(runs, freq=FREQ):
    waves = {}
    for node, probes in runs.items():
        waves[node] = measure.Waveforms(f"amp_idle_{node}.txt")
        waves[node]["frequency"] = freq
        waves[node].update(probes)
    return waves


def write_runs(folder, runs):
    for node, probes in runs.items():
        write_wrdata(folder / f"amp_idle_{node}.txt", FREQ, probes)


def test_port_admittance_rebuilds_y():
    y = known_admittance()
    freq, rebuilt = blocks.port_admittance(as_waveforms(amplifier_runs(y)))
    assert np.array_equal(freq, FREQ)
    scale = np.abs(y).max(axis=(1, 2))[:, None, None]
    assert np.max(np.abs(rebuilt - y) / scale) < 1e-9


def test_amplifier_parameters_from_runs(tmp_path):
    write_runs(tmp_path, amplifier_runs(known_admittance()))
    found = blocks.amplifier_parameters(*blocks.read_amplifier(str(tmp_path), "idle"))
    assert list(found) == list(model.AMPLIFIER)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=0), name


def test_swapped_runs_change_the_answer(tmp_path):
    runs = amplifier_runs(known_admittance())
    runs["n1"], runs["n2"] = runs["n2"], runs["n1"]
    write_runs(tmp_path, runs)
    found = blocks.amplifier_parameters(*blocks.read_amplifier(str(tmp_path), "idle"))

    # the rows of n1 and n2 trade places, the out row stays
    wrong = {name for name, value in KNOWN.items()
             if found[name] != pytest.approx(value, rel=0.01, abs=0)}
    assert {"gm4", "go1", "gm2", "go2", "c_n1", "c_n2", "cm1", "cm2"} <= wrong
    assert {"gmf2", "gml", "gol", "c_out"}.isdisjoint(wrong)


def test_runs_on_other_frequencies_raise():
    waves = as_waveforms(amplifier_runs(known_admittance()))
    waves["n2"]["frequency"] = FREQ * 1.01
    with pytest.raises(BlockError):
        blocks.port_admittance(waves)


def test_amplifier_parameters_need_10_hz_and_1_mhz():
    y = known_admittance()
    with pytest.raises(BlockError):
        blocks.amplifier_parameters(FREQ[20:], y[20:])
    with pytest.raises(BlockError):
        blocks.amplifier_parameters(FREQ[:80], y[:80])


# network runs

NETWORK = dict(r1a=5.1e3, r2a=49.5e3, r1b=4.9e3, r2b=50.5e3,
               c_net_inp=31e-15, c_net_inn=42e-15, c_net_out=53e-15)


def network_admittance():
    s = 2j * np.pi * FREQ
    y = np.zeros((FREQ.size, 6, 6), dtype=complex)
    ports = {port: index for index, port in enumerate(blocks.NETWORK_PORTS)}

    def resistor(a, b, r):
        for x, z in ((a, b), (b, a)):
            y[:, ports[x], ports[x]] += 1 / r
            y[:, ports[x], ports[z]] -= 1 / r

    resistor("sensen", "inn", NETWORK["r1a"])
    resistor("inn", "out", NETWORK["r2a"])
    resistor("sensep", "inp", NETWORK["r1b"])
    resistor("inp", "vref", NETWORK["r2b"])
    for port in ("inp", "inn", "out"):
        y[:, ports[port], ports[port]] += s * NETWORK[f"c_net_{port}"]
    for port, capacitance in (("sensep", 11e-15), ("sensen", 12e-15), ("vref", 13e-15)):
        y[:, ports[port], ports[port]] += s * capacitance
    return y


def test_network_parameters_from_runs(tmp_path):
    y = network_admittance()
    for column, port in enumerate(blocks.NETWORK_PORTS):
        write_wrdata(tmp_path / f"net_{port}.txt", FREQ,
                     {f"i(v{other})": -y[:, row, column]
                      for row, other in enumerate(blocks.NETWORK_PORTS)})

    found = blocks.network_parameters(*blocks.read_network(str(tmp_path)))
    assert list(found) == list(model.NETWORK)
    for name, value in NETWORK.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=0), name
    assert found["cl"] == 5e-12


# noise fit

NOISE_FREQ = np.logspace(1, 7, 121)
WHITE = 9.5e-9
FLICKER = 120e-9
RISE = 1.4e-9


def test_noise_fit_known_densities():
    density = np.sqrt(WHITE ** 2 + FLICKER ** 2 / NOISE_FREQ + (RISE * NOISE_FREQ / 1e6) ** 2)
    found = blocks.noise_parameters(NOISE_FREQ, density)
    assert found["white_nv"] == pytest.approx(9.5, rel=1e-6, abs=0)
    assert found["flicker_nv"] == pytest.approx(120, rel=1e-6, abs=0)
    assert found["rise_nv"] == pytest.approx(1.4, rel=1e-6, abs=0)

    without_rise = blocks.noise_parameters(NOISE_FREQ, np.sqrt(WHITE ** 2 + FLICKER ** 2 / NOISE_FREQ))
    assert without_rise["flicker_nv"] == pytest.approx(120, rel=1e-6, abs=0)
    assert without_rise["rise_nv"] == pytest.approx(0, abs=1e-3)

    white_only = blocks.noise_parameters(NOISE_FREQ, np.full(NOISE_FREQ.size, WHITE))
    assert white_only["white_nv"] == pytest.approx(9.5, rel=1e-6, abs=0)
    assert white_only["flicker_nv"] == pytest.approx(0, abs=1e-3)


def test_noise_fit_ignores_points_outside_its_range():
    freq = np.logspace(0, 9, 181)
    density = np.sqrt(WHITE ** 2 + FLICKER ** 2 / freq)
    density[(freq < 10) | (freq > 1e7)] *= 3
    found = blocks.noise_parameters(freq, density)
    assert found["white_nv"] == pytest.approx(9.5, rel=1e-6, abs=0)
    assert found["flicker_nv"] == pytest.approx(120, rel=1e-6, abs=0)


def test_noise_fit_needs_five_points():
    freq = np.array([10, 100, 1e3, 1e4, 1e5, 3e7, 1e8])
    density = np.sqrt(WHITE ** 2 + FLICKER ** 2 / freq)
    assert blocks.noise_parameters(freq, density)["white_nv"] == pytest.approx(9.5, rel=1e-6, abs=0)
    with pytest.raises(BlockError):
        blocks.noise_parameters(freq[1:], density[1:])


@pytest.mark.parametrize("bad", [-1e-9, math.nan, 0.0])
def test_noise_fit_bad_density_raises(bad):
    density = np.sqrt(WHITE ** 2 + FLICKER ** 2 / NOISE_FREQ)
    density[30] = bad
    with pytest.raises(BlockError):
        blocks.noise_parameters(NOISE_FREQ, density)


# ngspice runs

GOOD_DECK = """* divider
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
ac dec 2 10 1k
wrdata divider.txt v(b)
.endc
.end
"""

BAD_DECKS = {
    "unbalanced_parenthesis": GOOD_DECK.replace("v(b)", "v(b"),
    "unknown_parameter": GOOD_DECK.replace("r2 b 0 1k", "r2 b 0 1k k"),
    "instance_without_value": GOOD_DECK.replace("r2 b 0 1k", "r2 b"),
    "unknown_command": GOOD_DECK.replace("wrdata", "wrdat"),
    "unknown_subcircuit": GOOD_DECK.replace("r2 b 0 1k", "x2 b 0 nosuchcell"),
}


@pytest.fixture
def spice_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    blocks.spice_init(str(tmp_path))
    return tmp_path


def test_simulate_good_deck(spice_folder):
    blocks.simulate(str(spice_folder), "divider", GOOD_DECK)
    waves = measure.read_wrdata(spice_folder / "divider.txt")
    assert waves["v(b)"] == pytest.approx(np.full(5, 0.5))


@pytest.mark.parametrize("name", BAD_DECKS)
def test_simulate_bad_deck_raises(spice_folder, name):
    with pytest.raises(BlockError):
        blocks.simulate(str(spice_folder), name, BAD_DECKS[name])


def test_spice_init_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BlockError):
        blocks.spice_init(str(tmp_path))
    assert not (tmp_path / ".spiceinit").exists()


# command line

@pytest.mark.parametrize("what", ["bench", "mismatch"])
def test_main_without_signoff_dir(monkeypatch, capsys, tmp_path, what):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert blocks.main([what]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err
    assert os.listdir(tmp_path) == []
