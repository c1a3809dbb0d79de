import os
import subprocess
import sys
from pathlib import Path

import pytest

from lsa10 import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))


def run(capsys, name, *options):
    code = trim.main([name, *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        key, equals, value = line.partition(" = ")
        assert equals, line
        figures[key] = float(value)
    return code, figures, captured.err


def figures_of(capsys, name, *options):
    code, figures, err = run(capsys, name, *options)
    assert code == 0, err
    return figures


# known DACs

def test_ideal(cases, capsys):
    figures = figures_of(capsys, "ideal.txt")
    assert figures["trim_range_mv"] == pytest.approx(3.15, abs=1e-9)
    assert figures["trim_step_mv"] == pytest.approx(0.05, abs=1e-9)
    assert figures["trim_nonmono"] == 0
    assert figures["offset_code0_mv"] == pytest.approx(0.1, abs=1e-9)
    assert figures["offset_plus63_mv"] == pytest.approx(3.25, abs=1e-9)
    assert figures["offset_minus63_mv"] == pytest.approx(-3.05, abs=1e-9)


def test_double_step_doubles_range_and_step(cases, capsys):
    figures = figures_of(capsys, "double_step.txt")
    assert figures["trim_range_mv"] == pytest.approx(6.3, abs=1e-9)
    assert figures["trim_step_mv"] == pytest.approx(0.1, abs=1e-9)
    assert figures["trim_nonmono"] == 0


@pytest.mark.parametrize("name, plus63, minus63", [
    ("wider_negative.txt", 3.25, -3.68),
    ("wider_positive.txt", 3.88, -3.05),
])
def test_range_is_the_narrower_side_either_way(cases, capsys, name, plus63, minus63):
    figures = figures_of(capsys, name)
    assert figures["trim_range_mv"] == pytest.approx(3.15, abs=1e-9)
    assert figures["trim_step_mv"] == pytest.approx(0.06, abs=1e-9)
    assert figures["offset_plus63_mv"] == pytest.approx(plus63, abs=1e-9)
    assert figures["offset_minus63_mv"] == pytest.approx(minus63, abs=1e-9)


def test_swapped_sign_gives_negative_range(cases, capsys):
    figures = figures_of(capsys, "sign_swapped.txt")
    assert figures["trim_range_mv"] == pytest.approx(-3.15, abs=1e-9)
    assert figures["trim_step_mv"] == pytest.approx(0.05, abs=1e-9)
    assert figures["trim_nonmono"] == 126


def test_carry_deficit_is_one_reverse_step(cases, capsys):
    # +32 sits 0.07 mV low: 0.02 mV back from +31, then 0.12 mV up to +33
    figures = figures_of(capsys, "carry_deficit.txt")
    assert figures["trim_nonmono"] == 1
    assert figures["trim_step_mv"] == pytest.approx(0.12, abs=1e-9)
    assert figures["trim_range_mv"] == pytest.approx(3.15, abs=1e-9)


@pytest.mark.parametrize("name, count", [
    ("zeros_apart_small.txt", 0),
    ("zeros_apart_large.txt", 1),
])
def test_zeros_apart_against_the_direction(cases, capsys, name, count):
    assert figures_of(capsys, name)["trim_nonmono"] == count


# the short range bench's table: +0, +63 and -63 only

def test_ends_ideal(cases, capsys):
    figures = figures_of(capsys, "ends_ideal.txt", "--ends")
    assert figures == pytest.approx({"trim_range_mv": 3.15, "offset_code0_mv": 0.1,
                                     "offset_plus63_mv": 3.25, "offset_minus63_mv": -3.05}, abs=1e-9)


def test_ends_range_is_the_narrower_side_either_way(cases, capsys):
    assert figures_of(capsys, "ends_wider_negative.txt", "--ends")["trim_range_mv"] == \
        pytest.approx(3.15, abs=1e-9)
    # +63 the wider side, read from a full table
    assert figures_of(capsys, "wider_positive.txt", "--ends")["trim_range_mv"] == \
        pytest.approx(3.15, abs=1e-9)


def test_ends_swapped_sign_gives_negative_range(cases, capsys):
    assert figures_of(capsys, "ends_sign_swapped.txt", "--ends")["trim_range_mv"] == \
        pytest.approx(-3.15, abs=1e-9)


def test_ends_read_from_a_full_table_agree(cases, capsys):
    full = figures_of(capsys, "ideal.txt")
    ends = figures_of(capsys, "ideal.txt", "--ends")
    assert set(ends) == {"trim_range_mv", "offset_code0_mv", "offset_plus63_mv", "offset_minus63_mv"}
    assert all(ends[name] == full[name] for name in ends)


def test_ends_table_fails_without_all_three(cases, capsys):
    code, figures, err = run(capsys, "ends_missing.txt", "--ends")
    assert code != 0 and figures == {}
    assert "-63" in err
    # and the full figures need every code
    code, figures, err = run(capsys, "ends_ideal.txt")
    assert code != 0 and figures == {}
    assert "codes missing" in err


# inputs that must fail

@pytest.mark.parametrize("name, reason", [
    ("missing_code.txt", "+17"),
    ("missing_zero.txt", "-0"),
    ("garbled.txt", "'0.9x' is not a number"),
    ("truncated.txt", "2 fields"),
    ("not_finite.txt", "not a finite number"),
    ("duplicate.txt", "+7 given twice"),
    ("no_header.txt", "first line"),
    ("absent.txt", "No such file"),
])
def test_bad_table_fails(cases, capsys, name, reason):
    code, figures, err = run(capsys, name)
    assert code != 0
    assert figures == {}
    assert reason in err


def test_command_line_reads_signoff_dir():
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    ok = subprocess.run([sys.executable, "-m", "lsa10.trim", "ideal.txt"], cwd=ROOT, env=env,
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert "trim_range_mv = 3.15" in ok.stdout
    bad = subprocess.run([sys.executable, "-m", "lsa10.trim", "missing_code.txt"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""


# drift between the corner and 27 C

def drift_of(capsys, name, temp):
    return figures_of(capsys, name, "--drift", "--temp", temp)


def test_drift_known_answer(cases, capsys):
    # +63 trims 3.3 mV at 125 C and 3.0 mV at 27 C, -63 trims -3.1 mV and -3.0 mV
    figures = drift_of(capsys, "drift_known.txt", "125")
    assert figures["trim_plus63_mv"] == pytest.approx(3.3)
    assert figures["trim_minus63_27c_mv"] == pytest.approx(-3.0)


def test_drift_prints_both_ends_in_order(cases, capsys):
    # 0.3 mV over 98 C on 3.0 mV, then 0.1 mV over 98 C on 3.0 mV
    trim.main(["drift_known.txt", "--drift", "--temp", "125"])
    out = capsys.readouterr().out.splitlines()
    drifts = [float(line.split(" = ")[1]) for line in out if line.startswith("trim_drift_uv")]
    assert drifts == pytest.approx([0.3e3 / 98 / 3.0, 0.1e3 / 98 / 3.0], rel=1e-5)


def test_drift_is_a_magnitude_either_way(cases, capsys):
    hot = drift_of(capsys, "drift_known.txt", "125")
    cold = drift_of(capsys, "drift_known.txt", "-40")
    assert hot["trim_drift_uv"] == pytest.approx(0.1e3 / 98 / 3.0)
    assert cold["trim_drift_uv"] == pytest.approx(0.1e3 / 67 / 3.0)


def test_drift_reads_signoff_temp(cases, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert figures_of(capsys, "drift_known.txt", "--drift")["trim_drift_uv"] == pytest.approx(0.1e3 / 67 / 3.0)


@pytest.mark.parametrize("options, reason", [
    (["--temp", "27"], "reference temperature"),
    (["--temp", "hot"], "not a number"),
    ([], "SIGNOFF_TEMP is not set"),
])
def test_drift_without_a_usable_temperature_fails(cases, capsys, monkeypatch, options, reason):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    code, figures, err = run(capsys, "drift_known.txt", "--drift", *options)
    assert code == 1 and not figures and reason in err


@pytest.mark.parametrize("name, reason", [
    ("drift_one_run.txt", "codes missing"),
    ("drift_bad_run.txt", "neither 0 nor 1"),
    ("ends_ideal.txt", "first line should be"),
])
def test_bad_drift_table_fails(cases, capsys, name, reason):
    code, figures, err = run(capsys, name, "--drift", "--temp", "125")
    assert code == 1 and not figures and reason in err
