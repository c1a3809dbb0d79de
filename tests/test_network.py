import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lsa10 import network
from lsa10.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "network"


def divider(near, far, ratio, offset=0.0):
    near, far = np.asarray(near, dtype=float), np.asarray(far, dtype=float)
    return near + (far - near) / (1 + ratio) + offset


def cli(capsys, *argv):
    code = network.main(["--dir", str(CASES), *argv])
    captured = capsys.readouterr()
    values = []
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name == "ratio_err_pct", line
        values.append(float(value))
    return code, values, captured.err


@pytest.mark.parametrize("ratio, gain, error", [
    (10.0, 10, 0.0),
    (10.005, 10, 0.05),
    (9.995, 10, 0.05),
    (21.021, 21, 0.1),
    (20.0, 10, 100.0),
    (10.0, 21, 100 * 11 / 21),
])
def test_known_ratio(ratio, gain, error):
    far = np.array([0.1, 0.7])
    assert network.ratio_error([0, 0], far, divider(0, far, ratio), gain) == pytest.approx(error, abs=1e-6)


def test_inverted_divider_is_a_large_error():
    # R1 and R2 swapped reads 1/10, which must not pass as 10
    far = np.array([0.1, 0.7])
    assert network.ratio_error([0, 0], far, divider(0, far, 0.1), 10) == pytest.approx(99.0, abs=1e-6)


def test_constant_tap_shift_is_not_ratio():
    far = np.array([0.1, 0.7])
    assert network.ratio_error([0, 0], far, divider(0, far, 10.0, 50e-6), 10) == pytest.approx(0.0, abs=1e-6)


def test_sense_end_driven():
    near = np.array([0.0, 0.06])
    tap = divider(near, 0.1, 10.01)
    assert network.ratio_error(near, [0.1, 0.1], tap, 10) == pytest.approx(0.1, abs=1e-6)


def test_files(capsys):
    code, values, err = cli(capsys, "exact10.txt=10", "plus005_offset.txt=10", "minus01_g21_near.txt=21")
    assert code == 0
    assert values == [pytest.approx(0.0, abs=1e-5), pytest.approx(0.05, abs=1e-5), pytest.approx(0.1, abs=1e-5)]


def test_files_keep_their_order(capsys):
    code, values, err = cli(capsys, "minus01_g21_near.txt=21", "plus005_offset.txt=10")
    assert code == 0
    assert values == [pytest.approx(0.1, abs=1e-5), pytest.approx(0.05, abs=1e-5)]


def test_gain_belongs_to_its_file(capsys):
    code, values, err = cli(capsys, "exact10.txt=21")
    assert values == [pytest.approx(100 * 11 / 21, abs=1e-4)]


@pytest.mark.parametrize("case, reason", [
    ("missing.txt=10", "No such file"),
    ("garbled.txt=10", "not a finite number"),
    ("no_far.txt=10", "no column 'far'"),
    ("one_point.txt=10", "two are needed"),
    ("no_span.txt=10", "less than 1 mV"),
    ("exact10.txt=0", "not positive"),
])
def test_bad_input_fails_without_figures(capsys, case, reason):
    code, values, err = cli(capsys, "exact10.txt=10", case)
    assert code == 1
    assert values == []
    assert reason in err


def test_case_needs_a_gain():
    with pytest.raises(SystemExit):
        network.main(["exact10.txt"])
    with pytest.raises(SystemExit):
        network.main(["exact10.txt=ten"])


def test_tap_at_the_sense_end():
    with pytest.raises(MeasureError, match="follows the sense end"):
        network.ratio_error([0, 0.06], [0.1, 0.1], [0, 0.06], 10)


def test_cli_exit_code():
    result = subprocess.run([sys.executable, "-m", "lsa10.network", "--dir", str(CASES), "missing.txt=10"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
