import subprocess
import sys
from pathlib import Path

import pytest

from lsa10 import trim_dac

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_dac"


@pytest.fixture
def cases(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))


def run(capsys, name):
    code = trim_dac.main([name])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        key, equals, value = line.partition(" = ")
        assert equals, line
        figures[key] = float(value)
    return code, figures, captured.err


def figures_of(capsys, name):
    code, figures, err = run(capsys, name)
    assert code == 0, err
    return figures


# known tables

def test_ideal_string(cases, capsys):
    figures = figures_of(capsys, "ideal.txt")
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["full_scale_plus_mv"] == pytest.approx(98.4375, abs=1e-6)
    assert figures["full_scale_minus_mv"] == pytest.approx(-98.4375, abs=1e-6)


def test_double_step_is_one_lsb_off(cases, capsys):
    assert figures_of(capsys, "double_step.txt")["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_lsb_follows_the_source(cases, capsys):
    assert figures_of(capsys, "half_source.txt")["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_swapped_sign_steps_backwards(cases, capsys):
    figures = figures_of(capsys, "sign_swapped.txt")
    assert figures["dnl_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert figures["full_scale_plus_mv"] < 0 < figures["full_scale_minus_mv"]


@pytest.mark.parametrize("name", ["wide_then_narrow.txt", "narrow_then_wide.txt"])
def test_worst_step_either_order(cases, capsys, name):
    assert figures_of(capsys, name)["dnl_lsb"] == pytest.approx(0.45, abs=1e-6)


# tables that must fail

@pytest.mark.parametrize("name, reason", [
    ("missing_code.txt", "codes missing (17)"),
    ("out_of_order.txt", "in order"),
    ("two_zeros.txt", "codes missing (63)"),
    ("garbled.txt", "is not a number"),
    ("not_finite.txt", "not a finite number"),
    ("fractional_code.txt", "not an integer"),
    ("short_line.txt", "2 fields"),
    ("no_header.txt", "first line"),
    ("negative_source.txt", "positive"),
    ("empty.txt", "empty file"),
    ("absent.txt", "No such file"),
])
def test_bad_table_fails(cases, capsys, name, reason):
    code, figures, err = run(capsys, name)
    assert code != 0
    assert figures == {}
    assert reason in err


def test_command_exit_status(cases):
    result = subprocess.run([sys.executable, "-m", "lsa10.trim_dac", "missing_code.txt"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
