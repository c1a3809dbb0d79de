import shutil
from pathlib import Path

import pytest

from lsa10 import results

CASES = Path(__file__).resolve().parent / "cases" / "results"
GAIN = {"min": 9.9, "max": 10.1, "unit": "V/V"}
SETTLING = {"max": 0.4, "unit": "us"}


@pytest.mark.parametrize("name", ["values_a.csv", "values_b.csv"])
def test_worst_in_both_orders(name):
    values = results.read_values(CASES / name)
    assert results.worst(GAIN, values["gain"]) == (9.95, "ss_hot")
    assert results.worst(SETTLING, values["settling"]) == (0.5, "ss_hot")


def test_empty_value_is_left_out():
    values = results.read_values(CASES / "values_a.csv")
    assert "model_bandwidth" not in values


def test_typical_and_verdict():
    values = results.read_values(CASES / "values_a.csv")
    assert results.typical(values["gain"]) == "9.99"
    assert results.verdict(GAIN, [], values["gain"]) == "yes"
    assert results.verdict(SETTLING, [], values["settling"]) == "no"
    assert results.verdict({"max": 25, "stretch": True}, [], values["noise"]) == "no (stretch)"
    assert results.verdict(GAIN, [], []) == "not built"


@pytest.mark.parametrize("name, message", [("garbled.csv", "not a number"), ("no_columns.csv", "columns"),
                                           ("missing.csv", "No such file")])
def test_bad_values_fail(name, message):
    with pytest.raises(results.ResultsError, match=message):
        results.read_values(CASES / name)


def test_readme_table(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "ROWS", [("gain", "lsa10", "slope"), ("settling", "lsa10", "step"),
                                          ("noise", "lsa10", "100 kHz")])
    readme = tmp_path / "readme.md"
    shutil.copy(CASES / "readme.md", readme)
    code = results.main([str(readme), "--limits", f"lsa10={CASES / 'limits.toml'}",
                         "--schematic", f"lsa10={CASES / 'values_b.csv'}",
                         "--extracted", f"lsa10={CASES / 'values_a.csv'}"])
    assert code == 0
    text = readme.read_text()
    assert "old table" not in text and text.endswith("after\n")
    assert "| gain | slope | at least 9.9 and at most 10.1 V/V | 9.95 (ss_hot) | 9.95 (ss_hot) | 9.99 | yes |" in text
    assert "| settling | step | at most 0.4 us | 0.5 (ss_hot) | 0.5 (ss_hot) | 0.3 | no |" in text
    assert "| noise | 100 kHz | at most 25 nV/rtHz | not run | 28 (ss_hot) | 23 | no (stretch) |" in text


def test_readme_without_markers_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "ROWS", [("gain", "lsa10", "slope")])
    readme = tmp_path / "readme.md"
    readme.write_text("# no markers\n")
    code = results.main([str(readme), "--limits", f"lsa10={CASES / 'limits.toml'}",
                         "--extracted", f"lsa10={CASES / 'values_a.csv'}"])
    assert code == 1
    assert readme.read_text() == "# no markers\n"


def test_row_missing_from_limits_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "ROWS", [("bandwidth", "lsa10", "5 pF")])
    readme = tmp_path / "readme.md"
    shutil.copy(CASES / "readme.md", readme)
    assert results.main([str(readme), "--limits", f"lsa10={CASES / 'limits.toml'}"]) == 1
