import math
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from lsa10 import measure, model, nmcf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "nmcf")


def case(name):
    return os.path.join(CASES, name)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "lsa10.nmcf", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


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

def typical_amplifier(cm1, cm2):
    return {"gm1": 3e-4, "gm2": 1.2e-4, "gml": 3e-4, "gmf2": 3e-4, "gm3": 2.5e-4, "gm4": 2.4e-4,
            "go1": 2e-6, "go2": 1e-6, "gol": 2e-5,
            "c_inp": 0.0, "c_inn": 0.0, "c_tail": 0.0, "c_gd4": 0.0, "c_s2": 0.0,
            "c_n1d": 0.2e-12, "c_n1": 1.02e-12, "c_n2": 0.32e-12, "c_out": 0.35e-12,
            "cm1": cm1, "cm2": cm2}


def test_amplifier_symbols_from_the_operating_point():
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    a = nmcf.amplifier(params, 1.3e-12, 0.6e-12)
    expected = typical_amplifier(1.3e-12, 0.6e-12)
    assert set(a) == set(model.AMPLIFIER)
    for name, value in expected.items():
        assert a[name] == pytest.approx(value, rel=1e-9, abs=1e-30), name
    assert params["cl"] == 5e-12
    assert params["beta"] == pytest.approx(1 / 11)


def test_loop_gain_at_dc():
    # n1d sits at gm1/(2 gm3), n1 takes both halves of the pair through the mirror, and
    # stage 2 amplifies n1 against n1d.
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    a = nmcf.amplifier(params, 1.3e-12, 0.6e-12)
    t = model.ideal_loop_gain(a, params["beta"], params["cl"], np.array([1e-3]))[0]

    v1d = 3e-4 / (2 * 2.5e-4)
    v1 = -(3e-4 / 2 + 2.4e-4 * v1d) / 2e-6
    v2 = 1.2e-4 * (v1 - v1d) / 1e-6
    dc = -(3e-4 * v1 + 3e-4 * v2) / 2e-5 / 11
    assert t.real == pytest.approx(dc, rel=1e-3)
    assert abs(t.imag) < 1e-3 * dc


def shared_figures(a, beta, cl, freqs):
    t = model.ideal_loop_gain(a, beta, cl, freqs)
    loop = measure.loop_figures(freqs, t)
    return loop, measure.bandwidth(freqs, t / (1 + t))


@pytest.mark.parametrize("cm1, cm2", [(1.3e-12, 0.6e-12), (0.6e-12, 1.3e-12), (3e-12, 1e-12)])
def test_candidate_figures_are_the_shared_ones(cm1, cm2):
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    freqs = nmcf.sweep()
    figures = nmcf.evaluate(params, cm1, cm2, freqs)
    loop, bw = shared_figures(typical_amplifier(cm1, cm2), 1 / 11, 5e-12, freqs)

    assert loop["crossing"] and not loop["gm_bound"]
    assert figures["pm_deg"] == pytest.approx(loop["pm_deg"], rel=1e-6)
    assert figures["gm_db"] == pytest.approx(loop["gm_db"], rel=1e-6)
    assert figures["fc_hz"] == pytest.approx(loop["fc_hz"], rel=1e-6)
    assert figures["bw_hz"] == pytest.approx(bw, rel=1e-6)

    # the search's grid goes through the same figures
    grid = nmcf._grid_figures(params, [cm1], [cm2], freqs)
    assert grid[2][0] == figures["pm_deg"]
    assert grid[3][0] == figures["gm_db"]
    assert grid[4][0] == figures["bw_hz"]


def test_mirror_pole_costs_margin():
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    fast = nmcf.evaluate(params, 1.2e-12, 0.45e-12)
    params["c_n1d"] = 5e-12
    slow = nmcf.evaluate(params, 1.2e-12, 0.45e-12)
    assert slow["pm_deg"] < fast["pm_deg"] - 5
    assert slow["gm_db"] < fast["gm_db"] - 1


def one_pole(freqs, a0=1000.0, fp=1e3):
    return a0 / (1 + 1j * np.asarray(freqs) / fp)


def test_no_phase_crossing_sets_no_gain_margin(monkeypatch):
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    monkeypatch.setattr(nmcf.model, "ideal_loop_gain", lambda a, beta, cl, freqs: one_pole(freqs))
    figures = nmcf.evaluate(params, 1e-12, 1e-12)
    assert figures["gm_db"] is None
    assert figures["fc_hz"] == pytest.approx(1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90.06, abs=0.5)
    assert figures["bw_hz"] == pytest.approx(1e3 * 1001, rel=0.01)
    assert nmcf.check(params, 1e-12, 1e-12)["gm_db"] is None


def test_no_gain_crossing(monkeypatch):
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    monkeypatch.setattr(nmcf.model, "ideal_loop_gain", lambda a, beta, cl, freqs: one_pole(freqs, a0=0.5))
    figures = nmcf.evaluate(params, 1e-12, 1e-12)
    assert figures["pm_deg"] is None
    assert figures["fc_hz"] is None
    with pytest.raises(nmcf.SizingRefused, match="no 0 dB crossing"):
        nmcf.check(params, 1e-12, 1e-12)


def test_inverted_loop_is_an_error(monkeypatch, tmp_path):
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    monkeypatch.setattr(nmcf.model, "ideal_loop_gain", lambda a, beta, cl, freqs: -one_pole(freqs))
    with pytest.raises(measure.MeasureError, match="sign"):
        nmcf.evaluate(params, 1e-12, 1e-12)

    record = tmp_path / "nmcf.toml"
    assert nmcf.main([case("typical_op.txt"), "-o", str(record)]) == 1
    assert not record.exists()


# search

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
    assert data["used"]["gm3"] == pytest.approx(2.5e-4)
    assert data["used"]["gm4"] == pytest.approx(2.4e-4)
    assert "extra" not in data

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
    ("missing_gm4.txt", "gm4"),
    ("garbled_line.txt", "go2"),
    ("gm1_abc.txt", "abc"),
    ("negative_cap.txt", "c_n2"),
    ("duplicate_gm1.txt", "gm1"),
    ("nan_gol.txt", "gol"),
])
def test_bad_operating_point(name, problem):
    with pytest.raises(nmcf.OpFileError, match=problem):
        nmcf.read_op(case(name))


def test_operating_point_deck_prints_every_required_name():
    with open(os.path.join(ROOT, "sizing", "op.sp")) as handle:
        prints = [line.split() for line in handle if line.startswith("print ")]
    assert len(prints) == 1
    assert prints[0][-2:] == [">", "values.txt"]
    assert set(nmcf.REQUIRED) <= set(prints[0][1:-2])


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


# gain-21 split

def test_split_takes_the_largest_cm1a_that_keeps_the_bandwidth():
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    beta = 1 / 22
    whole = nmcf.evaluate(dict(params, beta=beta), 3e-12, 1e-12)["bw_hz"]
    target = whole * 1.6
    result = nmcf.split(params, 3e-12, 1e-12, beta, target)

    assert result["cm1a_f"] + result["cm1b_f"] == pytest.approx(3e-12)
    assert result["bw_hz"] >= target
    larger = nmcf.evaluate(dict(params, beta=beta), result["cm1a_f"] + nmcf.CM_STEP, 1e-12)
    assert larger["bw_hz"] < target
    # the loop at gain 10 is left as it was
    assert params["beta"] == pytest.approx(1 / 11)


def test_split_bandwidth_follows_beta():
    # Half the feedback factor needs a smaller Cm1a for the same bandwidth.
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    whole = nmcf.evaluate(dict(params, beta=1 / 11), 3e-12, 1e-12)["bw_hz"]
    at_11 = nmcf.split(params, 4e-12, 1e-12, 1 / 11, whole * 0.999)
    at_22 = nmcf.split(params, 4e-12, 1e-12, 1 / 22, whole * 0.999)
    assert at_22["cm1a_f"] < at_11["cm1a_f"]
    assert at_11["cm1a_f"] == pytest.approx(3e-12, abs=nmcf.CM_STEP * 1.01)


def test_split_refuses_an_unreachable_bandwidth():
    params = nmcf.loop_params(nmcf.read_op(case("typical_op.txt")))
    with pytest.raises(nmcf.SizingRefused):
        nmcf.split(params, 3e-12, 1e-12, 1 / 22, 1e9)


def test_split_cli(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text("cm1_f = 3e-12\ncm2_f = 1e-12\n")
    target = tmp_path / "split.toml"
    result = run_cli(case("typical_op.txt"), "--split", str(record), "--beta", "0.0454545",
                     "--bw-target", "1e6", "-o", str(target))
    assert result.returncode == 0, result.stderr
    written = tomllib.loads(target.read_text())
    assert written["cm1a_f"] + written["cm1b_f"] == pytest.approx(3e-12)
    assert "cm1a_pf" in result.stdout

    missing = run_cli(case("typical_op.txt"), "--split", str(record), "-o", str(target))
    assert missing.returncode != 0

    record.write_text("cm1_f = oops\n")
    garbled = run_cli(case("typical_op.txt"), "--split", str(record), "--beta", "0.0454545",
                      "--bw-target", "1e6", "-o", str(target))
    assert garbled.returncode == 1
