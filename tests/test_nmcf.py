import math
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from lsa10 import nmcf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "nmcf")


def case(name):
    return os.path.join(CASES, name)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "lsa10.nmcf", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def one_pole(freqs, a0=1000.0, fp=1e3, order=1):
    return a0 / (1 + 1j * freqs / fp) ** order


# closed form

def test_closed_form_nmc_known_answer():
    result = nmcf.closed_form(gm1=100e-6, gm2=50e-6, gml=1e-3, gmf2=50e-6, cl=10e-12, beta=1.0)
    assert result["cm1_f"] == pytest.approx(4e-12, rel=1e-3)
    assert result["cm2_f"] == pytest.approx(1e-12, rel=1e-3)
    assert result["fc_hz"] == pytest.approx(1e-3 / (8 * math.pi * 10e-12), rel=1e-3)
    assert result["zero_condition"] is True


def test_closed_form_beta_and_zero_condition():
    result = nmcf.closed_form(gm1=100e-6, gm2=50e-6, gml=1e-3, gmf2=50e-6, cl=10e-12, beta=0.25)
    assert result["cm1_f"] == pytest.approx(1e-12, rel=1e-3)
    assert result["cm2_f"] == pytest.approx(1e-12, rel=1e-3)

    weak = nmcf.closed_form(gm1=100e-6, gm2=50e-6, gml=300e-6, gmf2=50e-6, cl=10e-12, beta=1.0)
    assert weak["zero_condition"] is False

    with pytest.raises(ValueError):
        nmcf.closed_form(gm1=100e-6, gm2=120e-6, gml=20e-6, gmf2=20e-6, cl=5e-12, beta=0.1)


# loop model

def test_loop_gain_matches_nodal_solve():
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    freqs = np.array([10.0, 1e5, 3e6, 1e8])
    cm1, cm2 = 1.3e-12, 0.6e-12
    t = nmcf.loop_gain(freqs, params, cm1, cm2)

    p = params
    for f, value in zip(freqs, t):
        s = 2j * math.pi * f
        y = np.array([
            [p["go1"] + s * (p["c1"] + cm1), 0, -s * cm1],
            [-p["gm2"], p["go2"] + s * (p["c2"] + cm2), -s * cm2],
            [p["gmf2"] - s * cm1, p["gml"] - s * cm2, p["gol"] + s * (p["cout"] + cm1 + cm2)],
        ])
        vo = np.linalg.solve(y, np.array([-p["gm1"], 0, 0]))[2]
        assert value == pytest.approx(p["beta"] * vo, rel=1e-9)

    dc = p["beta"] * p["gm1"] * (p["gm2"] * p["gml"] + p["go2"] * p["gmf2"]) / (p["go1"] * p["go2"] * p["gol"])
    low = nmcf.loop_gain(np.array([1e-3]), params, cm1, cm2)[0]
    assert low.real == pytest.approx(dc, rel=1e-3)
    assert abs(low.imag) < 1e-3 * dc


# loop figures

def test_one_pole_figures():
    freqs = nmcf.sweep()
    figures = nmcf.loop_figures(freqs, one_pole(freqs))
    assert figures["fc_hz"] == pytest.approx(1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90.06, abs=0.5)
    assert figures["gm_db"] is None


def test_three_poles_margin_is_negative():
    freqs = nmcf.sweep()
    figures = nmcf.loop_figures(freqs, one_pole(freqs, order=3))
    fc = 1e3 * math.sqrt(1000 ** (2 / 3) - 1)
    assert figures["fc_hz"] == pytest.approx(fc, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(fc / 1e3)), abs=0.5)
    assert figures["pm_deg"] < 0
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(1000 / 8), abs=0.2)


def test_no_crossing():
    freqs = nmcf.sweep()
    figures = nmcf.loop_figures(freqs, one_pole(freqs, a0=0.5))
    assert figures["pm_deg"] is None
    assert figures["fc_hz"] is None


def test_last_gain_crossing_and_first_phase_crossing():
    # |T| falls through 1 near 3.2 kHz, rises again and falls for good near 170 kHz.
    # The phase passes -180 near 616 Hz and again above 100 kHz.
    freqs = nmcf.sweep()
    log_f = np.log10(freqs)
    mag = 10 ** np.interp(log_f, [1, 3, 4, 5, 6, 10], np.log10([2, 2, 0.5, 2, 0.1, 1e-5]))
    phase = np.interp(log_f, [1, 3, 4, 5, 6, 10], [-10, -200, -150, -100, -270, -270])
    figures = nmcf.loop_figures(freqs, mag * np.exp(1j * np.radians(phase)))

    fc = 10 ** (5 + math.log10(2) / (math.log10(2) + 1))
    assert figures["fc_hz"] == pytest.approx(fc, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 + np.interp(math.log10(fc), [5, 6], [-100, -270]), abs=0.5)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(2), abs=0.1)


def test_closed_loop_bandwidth_one_pole():
    freqs = nmcf.sweep()
    assert nmcf.closed_loop_bw(freqs, one_pole(freqs)) == pytest.approx(1e3 * 1001, rel=0.01)


def test_best_pair_order_and_ties():
    pm = [70, 70, 50]
    gm = [20, np.nan, 20]
    assert nmcf.best_pair([1, 2, 3], [1, 1, 1], pm, gm, [5e6, 6e6, 9e6]) == 1
    assert nmcf.best_pair([1, 2, 3], [1, 1, 1], pm, gm, [6e6, 5e6, 9e6]) == 0

    # low gain margin excludes a pair
    assert nmcf.best_pair([1, 2], [1, 1], [70, 70], [5, 20], [9e6, 5e6]) == 1
    assert nmcf.best_pair([1, 2], [1, 1], [70, 70], [20, 5], [5e6, 9e6]) == 0

    # equal bandwidth goes to the smaller total
    assert nmcf.best_pair([2, 1], [1, 1], [70, 70], [20, 20], [5e6, 5e6]) == 1
    assert nmcf.best_pair([1, 2], [1, 1], [70, 70], [20, 20], [5e6, 5e6]) == 0

    assert nmcf.best_pair([1], [1], [50], [20], [5e6]) is None


# sizing

def test_typical_record(tmp_path):
    record = tmp_path / "nmcf.toml"
    result = run_cli(case("typical_op.txt"), "-o", str(record))
    assert result.returncode == 0, result.stderr

    text = record.read_text()
    first = text.splitlines()[0]
    assert first.startswith("#") and "python3 -m lsa10.nmcf" in first and "typical_op.txt" in first
    assert CASES not in text

    data = tomllib.loads(text)
    assert data["loop"]["pm_deg"] >= 62
    assert data["loop"]["gm_db"] >= 10
    assert data["loop"]["fc_hz"] >= 2e6
    assert data["loop"]["bw_hz"] >= 1.5e6
    assert data["used"]["c1"] == pytest.approx(1e-12 + 20e-15)
    assert data["used"]["cout"] == pytest.approx(5.3e-12 + 50e-15)
    assert data["closed_form"]["zero_condition"] is True
    assert data["extra"]["gm3"] == pytest.approx(2.5e-4)

    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["cm1_pf"]) == pytest.approx(data["cm1_f"] * 1e12, rel=1e-3)
    assert float(printed["pm_deg"]) == pytest.approx(data["loop"]["pm_deg"], abs=0.01)

    # sensitivity run at the chosen pair
    keep = run_cli(case("typical_op.txt"), "--keep", str(data["cm1_f"]), str(data["cm2_f"]))
    assert keep.returncode == 0, keep.stderr
    figures = dict(line.split(" = ") for line in keep.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(data["loop"]["pm_deg"], abs=0.01)

    loaded = run_cli(case("typical_op.txt"), "--keep", str(data["cm1_f"]), str(data["cm2_f"]),
                     "--add-n1", "1e-12")
    assert loaded.returncode == 0, loaded.stderr
    figures = dict(line.split(" = ") for line in loaded.stdout.splitlines())
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")), add_n1=1e-12)
    expected = nmcf.evaluate(params, data["cm1_f"], data["cm2_f"])
    assert float(figures["pm_deg"]) == pytest.approx(expected["pm_deg"], abs=0.01)
    assert abs(expected["pm_deg"] - data["loop"]["pm_deg"]) > 0.1


@pytest.mark.parametrize("name, reason", [("weak_op.txt", "no solution"),
                                          ("slow_op.txt", "crossover")])
def test_weak_points_are_refused(name, reason):
    params = nmcf.loop_params(nmcf.read_op(case(name)))
    with pytest.raises(nmcf.SizingRefused, match=reason):
        nmcf.size(params)


def test_refusal_on_command_line(tmp_path):
    record = tmp_path / "nmcf.toml"
    result = run_cli(case("weak_op.txt"), "-o", str(record))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert not record.exists()


# bad inputs

@pytest.mark.parametrize("name, problem", [
    ("missing_gm2.txt", "gm2"),
    ("garbled_line.txt", "go2"),
    ("gm1_abc.txt", "abc"),
    ("negative_cap.txt", "c_n2"),
    ("duplicate_gm1.txt", "gm1"),
    ("nan_gol.txt", "gol"),
])
def test_bad_operating_point(name, problem):
    with pytest.raises(nmcf.OpFileError, match=problem):
        nmcf.read_op(case(name))


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        nmcf.read_op(case("no_such_op.txt"))

    record = tmp_path / "nmcf.toml"
    result = run_cli(case("gm1_abc.txt"), "-o", str(record))
    assert result.returncode != 0
    assert not record.exists()


# checks of a finished sizing on other operating points

def test_check_passes_on_its_own_point(tmp_path):
    record = tmp_path / "nmcf.toml"
    assert run_cli(case("typical_op.txt"), "-o", str(record)).returncode == 0
    data = tomllib.loads(record.read_text())

    result = run_cli(case("typical_op.txt"), "--check", str(record))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(data["loop"]["pm_deg"], abs=0.01)
    assert float(figures["gmf2_s"]) == pytest.approx(3e-4, rel=1e-3)


def test_check_refuses_collapsed_margins():
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    with pytest.raises(nmcf.SizingRefused, match="phase margin"):
        nmcf.check(params, 2e-13, 2e-13)

    result = run_cli(case("typical_op.txt"), "--check", case("small_caps_record.toml"))
    assert result.returncode == 2
    assert result.stdout == ""


def test_check_needs_a_readable_record():
    result = run_cli(case("typical_op.txt"), "--check", case("garbled_record.toml"))
    assert result.returncode == 1
    assert "cm2_f" in result.stderr

    result = run_cli(case("typical_op.txt"), "--check", case("no_such_record.toml"))
    assert result.returncode == 1
