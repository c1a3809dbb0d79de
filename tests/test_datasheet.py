import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lsa10 import datasheet
from lsa10.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# gain, offset (mV) and the pair of each two-point figure (idle then 60 mV, or both edges)
FIGURES = {
    "tt": dict(gain=9.995, offset=0.02, bw=(3.8, 4.7), pm=(63.8, 60.1), gm=(14.4, 13.4),
               settle=(0.50, 0.48), psrr=69.5, noise=19.9, model_bw=(3.9, 4.6), bw_error=(2.6, 2.1),
               model_noise=20.3, recover=(0.64, 0.60)),
    "ss_cold": dict(gain=9.99, offset=0.01, bw=(4.4, 4.8), pm=(63.5, 61.9), gm=(13.6, 13.7),
                    settle=(0.42, 0.44), psrr=70.5, noise=17.7, model_bw=(4.5, 4.9), bw_error=(2.3, 2.1),
                    model_noise=18.0, recover=(0.55, 0.52)),
    "ss_hot": dict(gain=10.01, offset=0.043, bw=(2.4, 3.4), pm=(66.7, 62.6), gm=(15.8, 14.3),
                   settle=(0.53, 0.60), psrr=64.8, noise=24.4, model_bw=(2.5, 3.5), bw_error=(4.2, 2.9),
                   model_noise=25.0, recover=(0.80, 0.75)),
    "ff_cold": dict(gain=10.02, offset=-0.03, bw=(5.7, 6.5), pm=(60.2, 57.0), gm=(12.7, 12.3),
                    settle=(0.43, 0.46), psrr=72.9, noise=16.6, model_bw=(5.8, 6.6), bw_error=(1.8, 1.5),
                    model_noise=16.9, recover=(0.50, 0.45)),
    "ff_hot": dict(gain=9.98, offset=-0.08, bw=(3.1, 4.5), pm=(64.6, 57.8), gm=(15.0, 12.9),
                   settle=(0.53, 0.55), psrr=67.0, noise=22.8, model_bw=(3.2, 4.6), bw_error=(3.3, 2.2),
                   model_noise=23.1, recover=(0.70, 0.66)),
}
POWER_MW = 0.24
SAMPLE_GAINS = (9.97, 9.99, 10.01)
SAMPLE_OFFSETS = (-0.3, 0.0, 0.3)
SCHEMATIC_OFFSETS = (-0.5, 0.0, 0.5)


# run tree

def table(names, columns):
    header = "".join(f" {name:<16}" for name in names)
    rows = ["".join(f" {value: .10e}" for value in row) for row in np.column_stack(columns)]
    return "\n".join([header, *rows]) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def figures_text(pairs):
    return "".join(f"{name} = {value:.6g}\n" for name, value in pairs)


def ngspice_log(name, *values):
    lines = "".join(f"{name} = {value:.10e}\n" for value in values)
    return f"Circuit: * run\nNo. of Data Rows : 41\nsupply_gain         =  3.35e-03\n{lines}"


# noise at trim codes 0, +63 and -63: the datasheet must quote code 0, neither the least nor the most
NOISE_CODES = (0.0, 0.3, -0.2)


def build_runs(root):
    spec = root / "spec"
    values = ["row,where,value,unit,netlist"]
    for corner, found in FIGURES.items():
        gain, offset = found["gain"], found["offset"]
        write(spec / "dc" / corner / "post.log", figures_text([
            ("gain_vv", gain), ("offset_mv", offset), ("pair_margin_mv", 150), ("tail_margin_mv", 60)]))
        shunt = np.arange(0, 70.5e-3, 1e-3)
        vref = np.full(shunt.shape, 0.09998)
        out = vref + gain * (shunt + offset * 1e-3)
        write(spec / "dc" / corner / "dc.txt", table(["i-sweep", "shunt", "vout", "vrefv"], [shunt * 50, shunt, out, vref]))

        freq = np.logspace(1, 9, 81)
        h = 10 / (1 + 1j * freq / (found["bw"][0] * 1e6))
        write(spec / "ac" / corner / "ac_0.txt", table(["frequency", "h", "h"], [freq, h.real, h.imag]))
        write(spec / "ac" / corner / "post.log", figures_text([("bw_mhz", value) for value in found["bw"]]))

        loops = []
        for pm, gm in zip(found["pm"], found["gm"]):
            loops += [("pm_deg", pm), ("gm_db", gm), ("fc_mhz", 2.0), ("gm_bound", 0), ("crossing", 1),
                      ("t10_db", 50.0), ("bwt_mhz", 4.0)]
        write(spec / "loop" / corner / "post.log", figures_text(loops))

        time = np.linspace(0, 18e-6, 1801)
        rise = np.clip(time - 4e-6, 0, None)
        fall = np.clip(time - 11e-6, 0, None)
        out = 0.1 + 0.6 * (1 - np.exp(-rise / 80e-9)) - 0.6 * (1 - np.exp(-fall / 80e-9))
        write(spec / "step" / corner / "step.txt", table(["time", "vout", "n2"], [time, out, out]))
        write(spec / "step" / corner / "post.log", figures_text(
            [pair for value in found["settle"] for pair in (("settle_us", value), ("settled", 1))]))

        write(spec / "psrr" / corner / "run.log", ngspice_log("psrr_db", found["psrr"]))
        write(spec / "noise" / corner / "run.log",
              ngspice_log("en_nv", *(found["noise"] + step for step in NOISE_CODES)))

        command = ["Note: block runs"]
        for index in range(2):
            command += [f"bw_error_pct = {found['bw_error'][index]}", f"model_bw_mhz = {found['model_bw'][index]}",
                        f"reference_bw_mhz = {found['bw'][index]}", "model_pm_deg = 62", "model_gain_vv = 9.996"]
        command.append(f"model_en_nv = {found['model_noise']}")
        write(spec / "model" / corner / "command.log", "\n".join(command) + "\n")

        write(root / "overload" / f"overload-{corner}" / "spec" / "overload" / corner / "post.log",
              figures_text([("recover_us", value) for value in found["recover"]]))

        values += [f"gain,{corner},{gain},V/V,schematic", f"psrr,{corner},{found['psrr']},dB,schematic",
                   *(f"noise,{corner},{found['noise'] + step},nV/rtHz,schematic" for step in NOISE_CODES)]
        for row, key in (("bandwidth", "bw"), ("phase_margin", "pm"), ("gain_margin", "gm"),
                         ("settling", "settle"), ("model_bandwidth", "bw_error")):
            values += [f"{row},{corner},{value},,schematic" for value in found[key]]

    write(spec / "power" / "tt" / "run.log", ngspice_log("power_mw", POWER_MW))
    values.append(f"power,tt,{POWER_MW},mW,schematic")

    for folder, offsets in ((spec, SAMPLE_OFFSETS), (root / "schematic" / "spec", SCHEMATIC_OFFSETS)):
        for number, (gain, offset) in enumerate(zip(SAMPLE_GAINS, offsets), 1):
            write(folder / "dc" / f"tt_sample_{number}" / "post.log", figures_text([
                ("gain_vv", gain), ("offset_mv", offset), ("pair_margin_mv", 150), ("tail_margin_mv", 60)]))
    values.append(f'offset_sigma,"tt, sigma of 3 samples",{np.std(SAMPLE_OFFSETS, ddof=1)},mV,schematic')
    values += mode_values_lines()
    write(spec / "values.csv", "\n".join(values) + "\n")
    write(root / "schematic" / "spec" / "values.csv", "row,where,value,unit,netlist\n"
          f'offset_sigma,"tt, sigma of 3 samples",{np.std(SCHEMATIC_OFFSETS, ddof=1)},mV,schematic\n')


# Mode rows: the largest value at ss_hot, the smallest at ff_cold, and tt in the middle; rows with
# two values at a corner list them low-high at tt and high-low elsewhere, so either order is seen.
MODE_VALUES = {
    "gain21": {"tt": (20.98,), "ss_cold": (20.985,), "ss_hot": (21.05,), "ff_cold": (20.9,), "ff_hot": (20.97,)},
    "bandwidth21": {"tt": (2.6, 3.7), "ss_cold": (3.9, 3.2), "ss_hot": (4.5, 1.64), "ff_cold": (3.3, 1.2),
                    "ff_hot": (3.1, 2.0)},
    "wake": {"tt": (1.06, 1.69), "ss_cold": (1.8, 1.1), "ss_hot": (2.56, 1.9), "ff_cold": (0.9, 0.5),
             "ff_hot": (1.2, 1.0)},
}
MODE_ROWS_SAME = ("phase_margin21", "gain_margin21", "settling21", "standby", "standby_out", "mode_change",
                  "ready_error", "trim_range", "trim_step", "trim_settle", "cb_switches", "kelvin_switches")


def mode_values_lines():
    lines = []
    for row, corners in MODE_VALUES.items():
        lines += [f"{row},{corner},{value},,schematic" for corner, found in corners.items() for value in found]
    for row in MODE_ROWS_SAME:
        lines += [f"{row},{corner},1.5,,schematic" for corner in CORNERS]
    return lines


@pytest.fixture
def tree(tmp_path):
    build_runs(tmp_path)
    shutil.copy(CASES / "datasheet.rst", tmp_path / "datasheet.rst")
    for name in ("spread.toml", "noise_spectrum.toml", "parameters_tt.toml"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def run(tree):
    return datasheet.main([
        str(tree / "datasheet.rst"), "--limits", str(CASES / "limits.toml"), "--fixture", str(CASES / "fixture.inc"),
        "--extracted", str(tree / "spec"), "--schematic-dc", str(tree / "schematic" / "spec"),
        "--overload", str(tree / "overload"), "--parameters", str(tree / "parameters_tt.toml"),
        "--spread", str(tree / "spread.toml"), "--noise-spectrum", str(tree / "noise_spectrum.toml"),
        "--response-plot", str(tree / "response.png"), "--step-plot", str(tree / "step.png")])


def table_rows(text):
    """Each list-table row as a list of its cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") or line == "     -":
            rows[-1].append(line[7:])
    return rows


def row_named(text, name, source):
    found = [row for row in table_rows(text) if row[0] == name and row[6] == source]
    assert len(found) == 1, (name, source)
    return found[0]


# arithmetic

@pytest.mark.parametrize("cold, hot, expected", [(9.99, 10.01, 12.12), (10.01, 9.99, -12.12)])
def test_gain_drift_sign_and_size(cold, hot, expected):
    assert datasheet.drift(cold, hot, 165) * 1e6 == pytest.approx(expected, abs=0.01)


def test_offset_drift_in_uv_per_degree():
    assert datasheet.offset_drift(-0.0123, -0.0339, 165) * 1e3 == pytest.approx(-0.1309, abs=1e-4)


def test_reading_error_known_answer():
    shunt = np.arange(0, 70.5e-3, 1e-3)
    vref = np.full(shunt.shape, 0.1)
    out = vref + 10.1 * (shunt + 0.05e-3)
    errors = datasheet.reading_errors(shunt, out, vref, (5, 60))
    assert errors == pytest.approx([(10.1 * 5.05 / 10 - 5) / 5 * 100, (10.1 * 60.05 / 10 - 60) / 60 * 100])
    assert errors[0] == pytest.approx(2.01, abs=1e-6)


def test_reading_error_outside_sweep_fails():
    shunt = np.arange(0, 50.5e-3, 1e-3)
    with pytest.raises(DatasheetError):
        datasheet.reading_errors(shunt, 0.1 + 10 * shunt, np.full(shunt.shape, 0.1), (60,))


def test_spread_of_reading():
    assert datasheet.spread_pct(0.02, 0.3, 5) == pytest.approx(100 * math.hypot(0.002, 0.06))
    assert datasheet.spread_pct(0.02, 0.3, 60) == pytest.approx(100 * math.hypot(0.002, 0.005))


@pytest.mark.parametrize("values", [dict(tt=2.0, ss_hot=1.0, ff_cold=3.0), dict(ff_cold=3.0, ss_hot=1.0, tt=2.0)])
def test_extremes_in_either_order(values):
    assert datasheet.extremes(values) == (1.0, 2.0, 3.0)


def test_sigma_agreement_bar():
    # 40 samples: twice 1/sqrt(78) is 22.6 %
    assert datasheet.sigma_agrees(0.34, 0.345, 40)
    assert datasheet.sigma_agrees(0.42, 0.345, 40)
    assert not datasheet.sigma_agrees(0.43, 0.345, 40)
    assert not datasheet.sigma_agrees(0.26, 0.345, 40)


# the table writer

def test_replace_between_markers_keeps_the_rest():
    text = (CASES / "datasheet.rst").read_text()
    written = datasheet.replace_between(text, "total error", "new table")
    begin, end = datasheet.markers("total error")
    assert f"{begin}\n\nnew table\n\n{end}" in written
    assert "old total error" not in written
    assert "old characteristics" in written and written.endswith("after\n")


@pytest.mark.parametrize("text", ["no markers\n", ".. end of total error\n.. total error: written by make "
                                  "datasheet, do not edit by hand\n"])
def test_replace_between_without_a_pair_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.replace_between(text, "total error", "new table")


# the whole datasheet

def test_datasheet_known_answers(tree):
    assert run(tree) == 0
    text = (tree / "datasheet.rst").read_text()
    assert "old conditions" not in text and "old total error" not in text and text.endswith("after\n")

    assert row_named(text, "Gain", "extracted")[2:6] == ["9.98", "9.995", "10.02", "V/V"]
    # ss pair +12.12 ppm/C, ff pair -24.24 ppm/C
    assert row_named(text, "Gain drift", "extracted")[2:5] == ["-24.2", "", "12.1"]
    # ss pair (0.043 - 0.01)/165, ff pair (-0.08 + 0.03)/165, in uV/C
    assert row_named(text, "Offset drift", "extracted")[2:5] == ["-0.303", "", "0.2"]
    assert row_named(text, "Bandwidth, 60 mV", "extracted")[2:5] == ["3.4", "4.7", "6.5"]
    assert row_named(text, "Settling, falling", "extracted")[2:5] == ["0.44", "0.48", "0.6"]
    assert row_named(text, "Overload recovery from ground", "extracted")[2:5] == ["0.45", "0.6", "0.75"]
    assert row_named(text, "Supply current", "extracted")[3] == "200"
    assert row_named(text, "Offset sigma", "extracted")[3] == "0.3"
    assert row_named(text, "Offset sigma", "schematic")[3] == "0.5"
    assert row_named(text, "Noise gain", "model")[3] == "11"
    # code 0 at every corner: 16.6 (ff_cold), 19.9 (tt), 24.4 (ss_hot)
    assert row_named(text, "Input noise", "extracted")[2:5] == ["16.6", "19.9", "24.4"]
    assert row_named(text, "Input resistance at sensep", "model")[3] == "55"
    assert "disagrees" not in text

    # total error at 5 mV and 60 mV, lowest at ff_hot and highest at ss_hot
    for shunt in (5, 60):
        errors = {corner: (found["gain"] * (shunt + found["offset"]) / 10 - shunt) / shunt * 100
                  for corner, found in FIGURES.items()}
        low, high = min(errors.values()), max(errors.values())
        assert (low, high) == (errors["ff_hot"], errors["ss_hot"])
        sigma = 3 * 100 * math.hypot(0.02 / 10, 0.3 / shunt)
        total = [row for row in table_rows(text) if row[0] == str(shunt)]
        assert [float(cell) for cell in total[0][1:]] == pytest.approx(
            [low, errors["tt"], high, sigma, low - sigma, high + sigma], rel=5e-3)

    for name in ("response.png", "step.png"):
        assert 0 < (tree / name).stat().st_size < 100_000


def test_datasheet_model_that_disagrees(tree):
    break_file(tree, "spread.toml", "model_offset_sigma_mv = 0.3\n", "model_offset_sigma_mv = 0.7\n")
    command = tree / "spec" / "model" / "ss_hot" / "command.log"
    command.write_text(command.read_text().replace("model_en_nv = 25.0", "model_en_nv = 30.0"))
    assert run(tree) == 0
    text = (tree / "datasheet.rst").read_text()
    assert "disagrees with the transistors, whose figure stands" in row_named(text, "Offset sigma", "model")[1]
    assert "ss_hot" in row_named(text, "Input noise", "model")[1]
    assert "the sigma is the transistors'" in text
    total = [row for row in table_rows(text) if row[0] == "5"]
    assert float(total[0][4]) == pytest.approx(3 * 100 * math.hypot(0.02 / 10, 0.3 / 5), rel=2e-3)


def break_file(tree, relative, old, new):
    path = tree / relative
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize("damage", [
    lambda tree: (tree / "spec" / "psrr" / "ff_hot" / "run.log").unlink(),
    lambda tree: shutil.rmtree(tree / "spec" / "ac" / "ss_cold"),
    lambda tree: (tree / "overload" / "overload-ff_cold" / "spec" / "overload" / "ff_cold" / "post.log").unlink(),
    lambda tree: (tree / "noise_spectrum.toml").unlink(),
    lambda tree: shutil.rmtree(tree / "spec" / "dc" / "tt_sample_2"),
    lambda tree: break_file(tree, "spec/dc/ss_hot/post.log", "gain_vv = 10.01", "gain_vv = 10.O1"),
    lambda tree: break_file(tree, "spec/step/tt/post.log", "settle_us = 0.48\n", ""),
    lambda tree: break_file(tree, "spec/noise/tt/run.log", "en_nv = ", "en_nv = nan #"),
    lambda tree: break_file(tree, "spec/model/ff_hot/command.log", "model_en_nv = 23.1", ""),
    lambda tree: break_file(tree, "spec/step/ss_hot/post.log", "settled = 1", "settled = 0"),
    lambda tree: break_file(tree, "spec/values.csv", "gain,ff_cold,10.02", "gain,ff_cold,10.03"),
    lambda tree: break_file(tree, "spread.toml", "[ff_hot]", "[ff_warm]"),
    lambda tree: break_file(tree, "spread.toml", "model_gain_sigma_vv = 0.02", "model_gain_sigma_vv = \"0.02\""),
    lambda tree: break_file(tree, "parameters_tt.toml", "[network]", "[net]"),
    lambda tree: break_file(tree, "spec/dc/tt/dc.txt", "vrefv", "vref"),
    lambda tree: break_file(tree, "datasheet.rst", ".. end of total error", ""),
    lambda tree: break_file(tree, "datasheet.rst", ".. figure:: step.png", ".. figure:: nothere.png"),
])
def test_missing_or_garbled_input_fails(tree, capsys, damage):
    damage(tree)
    damaged = (tree / "datasheet.rst").read_text()
    assert run(tree) == 1
    assert (tree / "datasheet.rst").read_text() == damaged
    assert not (tree / "response.png").exists()
    message = capsys.readouterr().err
    assert message.startswith("datasheet: ") and len(message.splitlines()) == 1


# modes

def test_mode_table_known_answers(tree):
    assert run(tree) == 0
    text = (tree / "datasheet.rst").read_text()
    assert "old modes" not in text
    modes = text.split(".. modes:")[1]
    rows = {row[0]: row for row in table_rows(modes)}
    assert rows["Gain, gain 21"][2:6] == ["20.9", "20.98", "21.05", "V/V"]
    assert rows["Closed-loop bandwidth, gain 21"][2:5] == ["1.2", "2.6 / 3.7", "4.5"]
    assert rows["Wake-up time"][2:5] == ["0.5", "1.06 / 1.69", "2.56"]
    assert rows["Trim range"][2:5] == ["1.5", "1.5", "1.5"]
    assert len(rows) == 1 + len(datasheet.MODE_ROWS)
    assert all(row[6] == "extracted" for name, row in rows.items() if name != "Parameter")


@pytest.mark.parametrize("damage, reason", [
    ("wake,", "no values of the mode row wake"),
    ("gain21,tt,", "gain21 has no value at tt"),
])
def test_mode_table_needs_every_row_at_tt(tree, capsys, damage, reason):
    path = tree / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(damage)))
    assert run(tree) != 0
    assert reason in capsys.readouterr().err
