import os
import subprocess
import sys
from pathlib import Path

import pytest

from lsa10 import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
NETLIST = ROOT / "build" / "netlist" / "lsa10_trim.spice"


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


# the drawn DAC

def devices():
    found = {}
    for line in NETLIST.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_units_weigh_two_to_the_bit():
    found = devices()
    summing = found["XMSP"][0][2]
    for bit in range(6):
        stack = sorted((name for name in found if name.startswith(f"XMU{bit}_")),
                       key=lambda name: int(name.split("_")[1]))
        node = summing
        for name in stack:
            (drain, gate, source, body), values = found[name]
            assert (drain, gate, body) == (node, "vbn", "vss"), name
            assert (values["l"], float(values["w"].rstrip("u")) / int(values["ng"])) == ("4u", 3.5), name
            node = source
        (drain, gate, source, _), _ = found[f"XMS{bit}"]
        assert (drain, gate, source) == (node, f"trim{bit}", "vss")
        fingers = int(found[stack[0]][1]["ng"])
        assert 64 * fingers / len(stack) == 2 ** bit


def test_trim6_low_steers_to_n1():
    found = devices()
    (n1_side, n1_gate, summing, _), _ = found["XMSP"]
    (n1d_side, n1d_gate, other, _), _ = found["XMSN"]
    (inverted, inverter_in, _, _), _ = found["XMIN"]
    assert (n1_side, n1d_side, other) == ("n1", "n1d", summing)
    assert (n1d_gate, inverter_in, n1_gate) == ("trim6", "trim6", inverted)
