"""The tables and plots of doc/datasheet.rst, from the runs and the model records."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from lsa10 import measure, model, records, results

IDEAL_GAIN = 10.0
SHUNT_RANGE_MV = (0.0, 60.0)
ERROR_SHUNTS_MV = (5.0, 10.0, 30.0, 60.0)
SETTLE_BAND_MV = 0.6
STEP_EDGE = 4e-6
STEP_STOP = 11e-6

# The noise record holds its model to 10 % of the transistors, and we read noise the same way.
NOISE_AGREEMENT_PCT = 10.0

FIGURE = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}

EXTRACTED = "extracted"
SCHEMATIC = "schematic"
MODEL = "model"
RESULTS_RUN = "signoff run, make results"
MODEL_BENCH_RUN = "model bench in signoff run, make results"
OVERLOAD_RUN = "signoff sim datasheet/lsa10.toml, make datasheet"
SPREAD_RUN = "make spread"
PARAMETERS_RUN = "make model-record"

SPREAD_KEYS = ("model_gain_mean_vv", "model_gain_sigma_vv", "model_offset_mean_mv",
               "model_offset_sigma_mv", "transistor_gain_mean_vv", "transistor_gain_sigma_vv",
               "transistor_offset_mean_mv", "transistor_offset_sigma_mv")
NOISE_CORNERS = ("tt", "ss_hot")
MODEL_FIGURES = ("bw_error_pct", "model_bw_mhz", "reference_bw_mhz", "model_pm_deg", "model_gain_vv")


class DatasheetError(ValueError):
    pass


# file readers

def _text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise DatasheetError(f"{path}: {reason}") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def read_figures(path, counts, strict=True):
    """Figures printed as 'name = number', each name of counts exactly as often as it says.

    In a post script's output (strict) every line must be a figure. In an ngspice or command log
    only the lines of the named figures are read, and each of those must parse.
    """
    found = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        where = f"{path}, line {number}"
        name = text.partition("=")[0].strip().lower()
        if not strict and name not in counts:
            continue
        match = FIGURE.fullmatch(text)
        if not match:
            raise DatasheetError(f"{where}: expected 'name = number', got {text!r}")
        found.setdefault(match[1].lower(), []).append(_number(match[2], where))
    for name, count in counts.items():
        if len(found.get(name, [])) != count:
            raise DatasheetError(f"{path}: {len(found.get(name, []))} lines of {name}, expected {count}")
    return {name: found[name] for name in counts}


def read_toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def _table(record, name, path):
    table = record.get(name)
    if not isinstance(table, dict):
        raise DatasheetError(f"{path}: no [{name}] table")
    return table


def _float(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} = {value}")
    return float(value)


def _sentence(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value.strip():
        raise DatasheetError(f"{where}: no {key} sentence")
    return value.strip()


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise DatasheetError(f"{where}: {text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


# specification and fixture

def read_corners(path):
    corners = read_toml(path).get("corner")
    if not isinstance(corners, list) or not corners:
        raise DatasheetError(f"{path}: no [[corner]] entries")
    found = {}
    for entry in corners:
        where = f"{path}, corner {entry.get('name')!r}"
        if not isinstance(entry.get("name"), str) or not isinstance(entry.get("process"), str):
            raise DatasheetError(f"{where}: no name or process")
        found[entry["name"]] = dict(process=entry["process"], vdd=_float(entry, "vdd", where),
                                    temp=_float(entry, "temp", where), res=entry.get("res", ""))
    if "tt" not in found:
        raise DatasheetError(f"{path}: no tt corner")
    return found


def read_rows(path):
    rows = read_toml(path).get("spec")
    if not isinstance(rows, list):
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return {row.get("name"): row for row in rows}


def temperature_pairs(corners):
    """(label, cold, hot) for each process, supply and passives that the corners hold at two temperatures."""
    groups = {}
    for name, corner in corners.items():
        groups.setdefault((corner["process"], corner["vdd"], corner["res"]), []).append(name)
    pairs = []
    for (process, _, _), names in groups.items():
        if len(names) == 2:
            cold, hot = sorted(names, key=lambda name: corners[name]["temp"])
            pairs.append((process, cold, hot))
    if not pairs:
        raise DatasheetError("no two corners differ in temperature alone")
    return pairs


def read_fixture(path):
    """Reference, its source resistance, bias current and load of the testbench fixture."""
    patterns = {"vref": r"vrefsrc\s+\S+\s+0\s+(\S+)", "rref": r"rref\s+\S+\s+vref\s+(\S+)",
                "ibias": r"ibench\s+\S+\s+ibias\s+(\S+)", "cload": r"cadc\s+out\s+0\s+(\S+)"}
    text = _text(path)
    found = {}
    for name, pattern in patterns.items():
        matches = re.findall(rf"(?im)^{pattern}\s*$", text)
        if len(matches) != 1:
            raise DatasheetError(f"{path}: {len(matches)} lines for {name}, expected 1")
        found[name] = spice_number(matches[0], f"{path}, {name}")
    return found


# runs

class Runs:
    """The folders of one signoff run: spec/values.csv and spec/BENCH/CORNER/."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.values = results.read_values(self.folder / "values.csv")

    def path(self, bench, corner, name):
        path = self.folder / bench / corner / name
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        return path

    def figures(self, bench, corners, name, counts, strict=True):
        return {corner: read_figures(self.path(bench, corner, name), counts, strict) for corner in corners}

    def samples(self, bench, corner, count, names):
        """Each name's values over the mismatch samples 1 to count, from their post.log."""
        try:
            return records.sample_figures(self.folder.parent, bench, corner, "post.log", names, count)
        except records.RecordError as error:
            raise DatasheetError(str(error)) from None

    def check(self, row, where, figures):
        """The run's own figures must be what signoff put into values.csv for the row."""
        listed = [value for value, place in self.values.get(row, []) if place == where]
        if len(listed) != len(figures) or not np.allclose(listed, figures, rtol=1e-5, atol=1e-12):
            raise DatasheetError(f"{self.folder / 'values.csv'}: {row} at {where} is {listed}, "
                                 f"the run's files give {list(figures)}")


def per_corner(found, name):
    return {corner: figures[name] for corner, figures in found.items()}


def read_transistor_runs(runs, corners, rows):
    names = list(corners)
    dc = runs.figures("dc", names, "post.log", {"gain_vv": 1, "offset_mv": 1})
    ac = runs.figures("ac", names, "post.log", {"bw_mhz": 2})
    loop = runs.figures("loop", names, "post.log", {name: 2 for name in (
        "pm_deg", "gm_db", "fc_mhz", "gm_bound", "crossing", "t10_db", "bwt_mhz")})
    step = runs.figures("step", names, "post.log", {"settle_us": 2, "settled": 2})
    power_corners = rows["power"].get("corners", names)
    power = runs.figures("power", power_corners, "run.log", {"power_mw": 1}, strict=False)
    psrr = runs.figures("psrr", names, "run.log", {"psrr_db": 1}, strict=False)
    # codes 0, +63 and -63 in that order; the datasheet quotes code 0, before trim
    noise = runs.figures("noise", names, "run.log", {"en_nv": 3}, strict=False)
    model = runs.figures("model", names, "command.log",
                         {name: 2 for name in MODEL_FIGURES} | {"model_en_nv": 1}, strict=False)

    for corner in names:
        if step[corner]["settled"] != [1.0, 1.0]:
            raise DatasheetError(f"step at {corner}: the output did not settle after both edges")
        if loop[corner]["crossing"] != [1.0, 1.0]:
            raise DatasheetError(f"loop at {corner}: no unity-gain crossing")

    data = {
        "gain": per_corner(dc, "gain_vv"), "offset": per_corner(dc, "offset_mv"),
        "bw": per_corner(ac, "bw_mhz"), "pm": per_corner(loop, "pm_deg"), "gm": per_corner(loop, "gm_db"),
        "settle": per_corner(step, "settle_us"), "power": per_corner(power, "power_mw"),
        "psrr": per_corner(psrr, "psrr_db"), "noise": per_corner(noise, "en_nv"),
        "model_bw": per_corner(model, "model_bw_mhz"), "bw_error": per_corner(model, "bw_error_pct"),
        "model_noise": per_corner(model, "model_en_nv"),
    }
    for row, key in (("gain", "gain"), ("bandwidth", "bw"), ("phase_margin", "pm"), ("gain_margin", "gm"),
                     ("settling", "settle"), ("power", "power"), ("psrr", "psrr"), ("noise", "noise"),
                     ("model_bandwidth", "bw_error")):
        for corner, figures in data[key].items():
            runs.check(row, corner, figures)
    return data


def sample_sigmas(runs, row):
    """Gain and offset sigma over the row's mismatch samples, checked against values.csv."""
    corners, count = row.get("corners"), row.get("samples")
    if row.get("statistic") != "sigma" or not isinstance(count, int) or count < 2 or not corners:
        raise DatasheetError(f"row {row.get('name')}: expected a sigma over 2 or more samples at named corners")
    corner = corners[0]
    samples = runs.samples("dc", corner, count, ("gain_vv", "offset_mv"))
    sigma = {name: float(np.std(values, ddof=1)) for name, values in samples.items()}
    runs.check(row["name"], f"{corner}, sigma of {count} samples", [sigma["offset_mv"]])
    return dict(gain=sigma["gain_vv"], offset=sigma["offset_mv"], count=count, corner=corner)


def read_overload(folder, corners):
    found = {}
    for corner in corners:
        path = Path(folder) / f"overload-{corner}" / "spec" / "overload" / corner / "post.log"
        found[corner] = read_figures(path, {"recover_us": 2})["recover_us"]
    return found


def read_dc_sweeps(runs, corners):
    sweeps = {}
    for corner in corners:
        try:
            waves = measure.read_wrdata(runs.path("dc", corner, "dc.txt"))
            sweeps[corner] = (waves["shunt"], waves["vout"], waves["vrefv"])
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
    return sweeps


def read_wave(path, names):
    try:
        waves = measure.read_wrdata(path)
        return {name: waves[name] for name in names}
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


# model records

def read_spread(path, corners):
    record = read_toml(path)
    for key in ("samples_model", "samples_transistor", "seed"):
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise DatasheetError(f"{path}: {key} = {value!r} is not a count")
    spread = {"samples_model": record["samples_model"], "samples_transistor": record["samples_transistor"]}
    for corner in corners:
        table = _table(record, corner, path)
        where = f"{path}, [{corner}]"
        spread[corner] = {key: _float(table, key, where) for key in SPREAD_KEYS}
        spread[corner]["agreement"] = _sentence(table, "agreement", where)
    return spread


def read_noise_spectrum(path):
    record = read_toml(path)
    spectrum = {}
    for corner in NOISE_CORNERS:
        table = _table(record, corner, path)
        where = f"{path}, [{corner}]"
        entry = {}
        for freq_key, value_key in (("freq_hz", "model_nv"), ("transistor_freq_hz", "transistor_nv")):
            pair = []
            for key in (freq_key, value_key):
                values = table.get(key)
                if not isinstance(values, list) or not values:
                    raise DatasheetError(f"{where}: {key} is not a list of numbers")
                pair.append(np.array([_float({key: value}, key, where) for value in values]))
            if pair[0].shape != pair[1].shape:
                raise DatasheetError(f"{where}: {freq_key} and {value_key} differ in length")
            entry[freq_key], entry[value_key] = pair
        if entry["freq_hz"][0] > 10 * 1.001 or entry["freq_hz"][-1] < 1e7 / 1.001:
            raise DatasheetError(f"{where}: freq_hz does not span 10 Hz to 10 MHz")
        entry["agreement"] = _sentence(table, "agreement", where)
        spectrum[corner] = entry
    return spectrum


def read_network(path):
    try:
        return model.read_parameters(path)["network"]
    except model.ModelError as error:
        raise DatasheetError(str(error)) from None


# arithmetic

def drift(cold, hot, span_c):
    """Relative change per degree between two corners, about the pair's mean."""
    return (hot - cold) / (0.5 * (hot + cold) * span_c)


def offset_drift(cold, hot, span_c):
    return (hot - cold) / span_c


def sigma_agrees(model_sigma, transistor_sigma, samples):
    # the spread record's own criterion
    return records.sigma_within(model_sigma, transistor_sigma, samples)


def reading_errors(shunt, out, vref, points_mv):
    """Input-referred error in % of reading at each shunt voltage, against vref + 10 (sensep - sensen)."""
    shunt = np.asarray(shunt, dtype=float)
    if np.any(np.diff(shunt) <= 0):
        raise DatasheetError("dc sweep: shunt voltage does not rise")
    error = (np.asarray(out) - np.asarray(vref)) / IDEAL_GAIN - shunt
    found = []
    for point in points_mv:
        volts = point * 1e-3
        if not shunt[0] <= volts <= shunt[-1] + 1e-9:
            raise DatasheetError(f"dc sweep: {point:g} mV lies outside {shunt[0] * 1e3:g} to {shunt[-1] * 1e3:g} mV")
        found.append(float(np.interp(volts, shunt, error)) / volts * 100)
    return found


def spread_pct(gain_sigma, offset_sigma_mv, point_mv):
    """Sigma of the error in % of reading, gain and offset spreads taken as independent."""
    return 100 * math.hypot(gain_sigma / IDEAL_GAIN, offset_sigma_mv / point_mv)


def extremes(values):
    """(min, typ, max) of {corner: value}, typ at tt."""
    return min(values.values()), values.get("tt"), max(values.values())


# tables

def number(value, digits=4):
    if value is None:
        return ""
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        cells = [str(cell) for cell in row]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def conditions_table(corners, fixture):
    vdd = [corner["vdd"] for corner in corners.values()]
    temp = [corner["temp"] for corner in corners.values()]
    tt = corners["tt"]
    rows = [
        ["Supply voltage (vdd)", number(min(vdd)), number(tt["vdd"]), number(max(vdd)), "V",
         "corners of the specification"],
        ["Temperature", number(min(temp)), number(tt["temp"]), number(max(temp)), "°C",
         "corners of the specification"],
        ["Shunt voltage (sensep - sensen)", number(SHUNT_RANGE_MV[0]), "", number(SHUNT_RANGE_MV[1]), "mV",
         "specification"],
        ["Reference (vref)", "", number(fixture["vref"]), "", "V", "testbench fixture"],
        ["Reference source resistance", "", "", number(fixture["rref"]), "Ω", "testbench fixture"],
        ["Bias current into ibias", "", number(fixture["ibias"] * 1e6), "", "µA", "testbench fixture"],
        ["Load on out (ADC sampling capacitor)", "", number(fixture["cload"] * 1e12), "", "pF",
         "testbench fixture"],
    ]
    table = list_table(["Parameter", "Min", "Typ", "Max", "Unit", "Source"], rows, [34, 10, 10, 10, 8, 28])
    corner_rows = [[name, corner["process"], number(corner["vdd"]), number(corner["temp"]), corner["res"]]
                   for name, corner in corners.items()]
    corner_table = list_table(["Corner", "MOS", "vdd (V)", "Temperature (°C)", "Resistors and capacitors"],
                              corner_rows)
    return f"{table}\n\nThe corners over which every minimum and maximum below is taken:\n\n{corner_table}"


def _row(name, conditions, values, unit, source, run, digits=4):
    low, typical, high = values
    return [name, conditions, number(low, digits), number(typical, digits), number(high, digits), unit, source, run]


def _point(data, index):
    return {corner: figures[index] for corner, figures in data.items()}


def characteristics(data, corners, pairs, sigmas, schematic_sigmas, spread, spectrum, network, overload,
                    bw_limit):
    rows, notes = [], []
    every = "every corner"
    gain = {corner: figures[0] for corner, figures in data["gain"].items()}
    offset = {corner: figures[0] for corner, figures in data["offset"].items()}
    _, cold, hot = pairs[0]
    pair_words = (f"{' and '.join(process for process, _, _ in pairs)} pairs, "
                  f"{number(corners[cold]['temp'])} °C to {number(corners[hot]['temp'])} °C")

    # gain and offset
    rows.append(_row("Gain", f"5 mV to 60 mV slope, {every}", extremes(gain), "V/V", EXTRACTED, RESULTS_RUN, 5))
    gain_error = {corner: (value / IDEAL_GAIN - 1) * 100 for corner, value in gain.items()}
    rows.append(_row("Gain error", f"against {number(IDEAL_GAIN)} V/V, {every}", extremes(gain_error), "%",
                     EXTRACTED, RESULTS_RUN, 3))
    gain_drifts = [drift(gain[cold], gain[hot], corners[hot]["temp"] - corners[cold]["temp"]) * 1e6
                   for _, cold, hot in pairs]
    rows.append(_row("Gain drift", pair_words,
                     (min(gain_drifts), None, max(gain_drifts)), "ppm/°C", EXTRACTED, RESULTS_RUN, 3))
    rows.append(_row("Offset", f"input-referred, {every}", extremes(offset), "mV", EXTRACTED, RESULTS_RUN, 3))
    offset_drifts = [offset_drift(offset[cold], offset[hot], corners[hot]["temp"] - corners[cold]["temp"]) * 1e3
                     for _, cold, hot in pairs]
    rows.append(_row("Offset drift", pair_words,
                     (min(offset_drifts), None, max(offset_drifts)), "µV/°C", EXTRACTED, RESULTS_RUN, 3))

    # spread at tt
    corner, count = sigmas["corner"], sigmas["count"]
    model_count = spread["samples_model"]
    for label, key, unit in (("Offset sigma", "offset", "mV"), ("Gain sigma", "gain", "V/V")):
        rows.append(_row(label, f"{count} transistor samples at {corner}", (None, sigmas[key], None), unit,
                         EXTRACTED, f"signoff run, {count} samples, make results", 3))
        if key == "offset":
            rows.append(_row(label, f"{count} transistor samples at {corner}",
                             (None, schematic_sigmas["offset"], None), unit, SCHEMATIC,
                             f"signoff sim --schematic, {count} samples, make results", 3))
        model_sigma = spread[corner][f"model_{key}_sigma_{'mv' if key == 'offset' else 'vv'}"]
        words = f"{model_count} model samples at {corner}"
        if not sigma_agrees(model_sigma, sigmas[key], count):
            words += ", disagrees with the transistors, whose figure stands"
            notes.append(f"The model's {label.lower()} ({number(model_sigma, 3)} {unit}) disagrees with the "
                         f"{count} transistor samples ({number(sigmas[key], 3)} {unit}), so the transistor "
                         "figure is the one to use.")
        rows.append(_row(label, words, (None, model_sigma, None), unit, MODEL, SPREAD_RUN, 3))

    # network, from the model's parameters
    rows.append(_row("Input resistance at sensep", "R1 + R2 of the network at tt",
                     (None, (network["r1b"] + network["r2b"]) * 1e-3, None), "kΩ", MODEL, PARAMETERS_RUN, 3))
    rows.append(_row("Noise gain", "1 + R2/R1 of the network at tt",
                     (None, 1 + network["r2a"] / network["r1a"], None), "V/V", MODEL, PARAMETERS_RUN, 3))

    # dynamics
    for index, point in enumerate(("idle", "60 mV")):
        rows.append(_row(f"Bandwidth, {point}", f"-3 dB, 5 pF load, {every}", extremes(_point(data["bw"], index)),
                         "MHz", EXTRACTED, RESULTS_RUN, 3))
    for index, point in enumerate(("idle", "60 mV")):
        errors = _point(data["bw_error"], index)
        worst = max(errors, key=errors.get)
        words = f"-3 dB, 5 pF load, {every}"
        if errors[worst] > bw_limit:
            words += (f", disagrees with the transistors by {number(errors[worst], 3)} % at {worst}, "
                      "the transistor figure stands")
            notes.append(f"The model's bandwidth at {point} is {number(errors[worst], 3)} % away from the "
                         f"transistors at {worst}, beyond the specification's {number(bw_limit)} %, so the "
                         "transistor bandwidth is the one to use.")
        rows.append(_row(f"Bandwidth, {point}", words, extremes(_point(data["model_bw"], index)), "MHz",
                         MODEL, MODEL_BENCH_RUN, 3))
    for label, key, unit in (("Phase margin", "pm", "deg"), ("Gain margin", "gm", "dB")):
        for index, point in enumerate(("idle", "60 mV")):
            rows.append(_row(f"{label}, {point}", every, extremes(_point(data[key], index)), unit,
                             EXTRACTED, RESULTS_RUN, 3))
    for index, edge in enumerate(("rising", "falling")):
        rows.append(_row(f"Settling, {edge}", f"0.6 V output step to ±{number(SETTLE_BAND_MV)} mV, {every}",
                         extremes(_point(data["settle"], index)), "µs", EXTRACTED, RESULTS_RUN, 3))
    for index, rail in enumerate(("vdd", "ground")):
        words = f"back to 30 mV after 5 µs clipped, to ±{number(SETTLE_BAND_MV)} mV, {every}"
        rows.append(_row(f"Overload recovery from {rail}", words, extremes(_point(overload, index)), "µs",
                         EXTRACTED, OVERLOAD_RUN, 3))

    # supply
    power = _point(data["power"], 0)
    places = ", ".join(power)
    current = {name: value * 1e3 / corners[name]["vdd"] for name, value in power.items()}
    rows.append(_row("Supply current", f"idle, {places}, bench bias current included",
                     (None, current.get("tt"), None), "µA", EXTRACTED, RESULTS_RUN, 3))
    rows.append(_row("Power", f"idle, {places}, bench bias current included",
                     (None, power.get("tt"), None), "mW", EXTRACTED, RESULTS_RUN, 3))
    rows.append(_row("PSRR", f"100 kHz, input-referred, {every}", extremes(_point(data["psrr"], 0)), "dB",
                     EXTRACTED, RESULTS_RUN, 3))

    # noise
    noise = _point(data["noise"], 0)
    model_noise = _point(data["model_noise"], 0)
    errors = {name: abs(model_noise[name] / noise[name] - 1) * 100 for name in noise}
    worst = max(errors, key=errors.get)
    rows.append(_row("Input noise", f"100 kHz, network included, {every}", extremes(noise), "nV/√Hz",
                     EXTRACTED, RESULTS_RUN, 3))
    words = f"100 kHz, network included, {every}"
    if errors[worst] > NOISE_AGREEMENT_PCT:
        words += (f", disagrees with the transistors by {number(errors[worst], 2)} % at {worst}, "
                  "the transistor figure stands")
        notes.append(f"The model's noise at 100 kHz is {number(errors[worst], 2)} % away from the transistors "
                     f"at {worst}, so the transistor figure is the one to use.")
    rows.append(_row("Input noise", words, extremes(model_noise), "nV/√Hz", MODEL, MODEL_BENCH_RUN, 3))

    for corner, entry in spectrum.items():
        verdict = entry["agreement"].split(";")[0].strip()
        notes.append(f"Noise spectrum at {corner} (make noise-spectrum): {verdict}.")

    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source", "Run"]
    table = list_table(header, rows, [18, 30, 8, 8, 8, 8, 9, 20])
    return table + "\n\n" + "\n".join(f"- {note}" for note in notes)


def total_error(sweeps, sigmas, spread):
    corner, count = sigmas["corner"], sigmas["count"]
    entry = spread[corner]
    model_count = spread["samples_model"]
    agree = (sigma_agrees(entry["model_gain_sigma_vv"], sigmas["gain"], count)
             and sigma_agrees(entry["model_offset_sigma_mv"], sigmas["offset"], count))
    if agree:
        gain_sigma, offset_sigma = entry["model_gain_sigma_vv"], entry["model_offset_sigma_mv"]
        source = (f"The sigma is the model's, from {model_count} samples at {corner} (make spread), which agrees "
                  f"with the {count} transistor samples.")
    else:
        gain_sigma, offset_sigma = sigmas["gain"], sigmas["offset"]
        source = (f"The model's spread at {corner} disagrees with the {count} transistor samples, so the sigma "
                  "is the transistors' (signoff run, make results).")

    errors = {name: reading_errors(*sweep, ERROR_SHUNTS_MV) for name, sweep in sweeps.items()}
    rows = []
    for index, point in enumerate(ERROR_SHUNTS_MV):
        low, typical, high = extremes({name: found[index] for name, found in errors.items()})
        sigma = spread_pct(gain_sigma, offset_sigma, point)
        rows.append([number(point), number(low, 3), number(typical, 3), number(high, 3), number(3 * sigma, 3),
                     number(low - 3 * sigma, 3), number(high + 3 * sigma, 3)])
    header = ["Shunt (mV)", "Nominal, min (%)", "Nominal, typ (%)", "Nominal, max (%)", "3 sigma at tt (%)",
              "With 3 sigma, min (%)", "With 3 sigma, max (%)"]
    table = list_table(header, rows)
    return (f"{table}\n\nNominal errors are from the dc testbench at every corner ({EXTRACTED}, {RESULTS_RUN}), "
            f"with the gain sigma {number(gain_sigma, 3)} V/V and the offset sigma {number(offset_sigma, 3)} mV. "
            f"{source}")


# modes

# The mode rows of signoff/lsa10.toml, as the datasheet names them: row, parameter, conditions,
# unit and digits. Each is read from values.csv of the same signoff run as the table above.
MODE_ROWS = (
    ("gain21", "Gain, gain 21", "2.5 mV to 28.6 mV slope", "V/V", 5),
    ("bandwidth21", "Closed-loop bandwidth, gain 21", "5 pF load, idle and 28.6 mV", "MHz", 3),
    ("phase_margin21", "Phase margin, gain 21", "idle and 28.6 mV, gain 21 and pre-charge", "°", 3),
    ("gain_margin21", "Gain margin, gain 21", "idle and 28.6 mV, gain 21 and pre-charge", "dB", 3),
    ("settling21", "Settling time, gain 21", "0.6 V step to 0.1 %, both edges", "µs", 3),
    ("standby", "Standby supply current", "en low, the front end's own current", "µA", 3),
    ("standby_out", "Output in standby", "en low", "mV", 3),
    ("wake", "Wake-up time", "en rising to 0.1 %, codes 0, +63 and -63, idle and 60 mV", "µs", 3),
    ("mode_change", "Output error after a gain change", "2 µs after the last step, at 20 mV and from 50 mV",
     "mV", 3),
    ("ready_error", "Output error at ready", "|out - final| at each rise of ready, lsa10_ctrl driving", "mV", 3),
    ("trim_range", "Trim range", "+63 and -63 from +0, the smaller, input-referred", "mV", 3),
    ("trim_step", "Trim step", "largest between adjacent signed codes, input-referred", "mV", 3),
    ("trim_settle", "Trim settling time", "to 0.6 mV after 0 to +63, +63 to +31 and +31 to +32 at 20 mV", "µs", 3),
    ("cb_switches", "Cm1b switch resistance", "cmb, cmo and cmbp over their voltage range", "Ω", 3),
    ("kelvin_switches", "Kelvin switch resistance", "the four taps over their gain's shunt range", "Ω", 3),
)


def mode_values(values, row):
    """(min, the values at tt, max) of a row over every corner and condition. A row with several
    values at a corner (idle and 28.6 mV, or three switches) gives all of them at tt."""
    found = values.get(row)
    if not found:
        raise DatasheetError(f"values.csv: no values of the mode row {row}")
    numbers = [value for value, _ in found]
    typical = [value for value, where in found if where == "tt"]
    if not typical:
        raise DatasheetError(f"values.csv: the mode row {row} has no value at tt")
    return min(numbers), typical, max(numbers)


def mode_table(runs):
    rows = []
    for row, name, conditions, unit, digits in MODE_ROWS:
        low, typical, high = mode_values(runs.values, row)
        typical_text = " / ".join(number(value, digits) for value in typical)
        rows.append([name, f"{conditions}, every corner", number(low, digits), typical_text, number(high, digits),
                     unit, EXTRACTED, RESULTS_RUN])
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source", "Run"]
    return list_table(header, rows, (18, 30, 8, 8, 8, 8, 9, 20))


# document

def markers(name):
    return (f".. {name}: written by make datasheet, do not edit by hand", f".. end of {name}")


def replace_between(text, name, body):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"the datasheet has no single pair of {name} markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def check_images(text, folder, written):
    for image in re.findall(r"(?m)^\.\. (?:image|figure):: +(\S+)\s*$", text):
        path = (folder / image).resolve()
        if path not in written and not path.is_file():
            raise DatasheetError(f"the datasheet shows {image}, which does not exist")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.datasheet")
    parser.add_argument("datasheet")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--fixture", required=True)
    parser.add_argument("--extracted", required=True, help="spec folder of the signoff run")
    parser.add_argument("--schematic-dc", required=True, help="spec folder of the schematic dc run")
    parser.add_argument("--overload", required=True, help="folder of the overload-CORNER runs")
    parser.add_argument("--parameters", required=True)
    parser.add_argument("--spread", required=True)
    parser.add_argument("--noise-spectrum", required=True)
    parser.add_argument("--response-plot", required=True)
    parser.add_argument("--step-plot", required=True)
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits)
        rows = read_rows(args.limits)
        for name in ("offset_sigma", "power", "model_bandwidth"):
            if name not in rows:
                raise DatasheetError(f"{args.limits}: no row {name}")
        pairs = temperature_pairs(corners)
        fixture = read_fixture(args.fixture)

        runs = Runs(args.extracted)
        data = read_transistor_runs(runs, corners, rows)
        sigmas = sample_sigmas(runs, rows["offset_sigma"])
        schematic_sigmas = sample_sigmas(Runs(args.schematic_dc), rows["offset_sigma"])
        sweeps = read_dc_sweeps(runs, corners)
        overload = read_overload(args.overload, corners)
        responses = [(name, read_wave(runs.path("ac", name, "ac_0.txt"), ("frequency", "h"))) for name in corners]
        slowest = max(corners, key=lambda name: max(data["settle"][name]))
        steps = [(name if name == "tt" else f"{name}, slowest",
                  read_wave(runs.path("step", name, "step.txt"), ("time", "vout")))
                 for name in dict.fromkeys(("tt", slowest))]

        spread = read_spread(args.spread, corners)
        spectrum = read_noise_spectrum(args.noise_spectrum)
        network = read_network(args.parameters)

        document = Path(args.datasheet)
        text = _text(document)
        text = replace_between(text, "operating conditions", conditions_table(corners, fixture))
        text = replace_between(text, "electrical characteristics", characteristics(
            data, corners, pairs, sigmas, schematic_sigmas, spread, spectrum, network, overload,
            rows["model_bandwidth"]["max"]))
        text = replace_between(text, "total error", total_error(sweeps, sigmas, spread))
        text = replace_between(text, "modes", mode_table(runs))
        plots = {Path(args.response_plot).resolve(), Path(args.step_plot).resolve()}
        check_images(text, document.parent, plots)
    except (DatasheetError, results.ResultsError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    from lsa10 import plots as plotting
    plotting.response_plot(responses, args.response_plot)
    plotting.step_plot(steps, STEP_EDGE, STEP_STOP, SETTLE_BAND_MV * 1e-3, args.step_plot)
    document.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
