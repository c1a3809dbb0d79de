import glob
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lsa10 import model, records
from lsa10.records import RecordError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.toml"
GARBLED = ROOT / "tests" / "cases" / "model" / "garbled.toml"

# typical.toml: noise gain (r1a + r2a)/r1a and the [full] loop gain at 10 Hz
NOISE_GAIN = 11.0
T0_FULL = 357.094

# five unequal mismatch samples of the block runs, in sample order
BLOCKS = {
    "amp_vos_mv": np.array([0.42, -0.65, 0.18, -0.07, 0.31]),
    "net_gain_vv": np.array([10.012, 9.981, 10.004, 9.993, 10.021]),
    "net_offset_mv": np.array([0.034, -0.052, 0.011, -0.018, 0.047]),
    "pair_delta_na": np.array([-120.0, 310.0, 40.0, -95.0, 15.0]),
    "stage1_delta_na": np.array([-280.0, 450.0, -140.0, 60.0, -230.0]),
}

# typical.toml: gm1 = 0.713 mS and gm4 = 0.718 mS at both operating points
GM1 = 0.713e-3
GM_MIRROR = 0.718e-3

SPREAD_KEYS = [
    "model_gain_mean_vv", "model_gain_sigma_vv", "model_offset_mean_mv", "model_offset_sigma_mv",
    "transistor_gain_mean_vv", "transistor_gain_sigma_vv", "transistor_offset_mean_mv",
    "transistor_offset_sigma_mv", "block_amp_vos_sigma_mv", "block_pair_sigma_mv", "block_mirror_sigma_mv",
    "mirror_gain", "block_mirror_share_sigma_mv", "block_later_sigma_mv", "block_later_mean_mv",
    "block_net_gain_sigma_vv",
    "block_net_offset_sigma_mv", "gain_sigma_ratio", "offset_sigma_ratio",
    "same_draw_gain_error_rms_vv", "same_draw_offset_error_rms_mv", "agreement",
]

NOISE_KEYS = ["freq_hz", "model_nv", "transistor_freq_hz", "transistor_nv", "model_error_pct", "agreement"]
NOISE_POINTS = [10, 100, 1e3, 1e4, 1e5, 1e6, 3e6, 1e7]


def typical():
    return model.read_parameters(TYPICAL)


def t0_full(parameters):
    return abs(model.return_ratio(parameters["full"], parameters["network"], np.array([model.SWEEP[0]]))[0])


def write_log(path, figures, extra=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = list(extra) + [f"{name} = {value!r}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def write_samples(folder, bench, corner, log, columns, numbers=None):
    size = len(next(iter(columns.values())))
    for index, number in enumerate(numbers or range(1, size + 1)):
        figures = {name: float(values[index]) for name, values in columns.items()}
        write_log(folder / "spec" / bench / f"{corner}_sample_{number}" / log, figures,
                  extra=["* sample log", f"sample = {number}"])


def exact_dc(blocks, t0):
    # the front end as the model's equations have it, sample by sample
    ratio = blocks["net_gain_vv"]
    return {"gain_vv": ratio * t0 / (1 + t0),
            "offset_mv": blocks["amp_vos_mv"] * NOISE_GAIN / ratio + blocks["net_offset_mv"]}


def write_runs(runs, corner="tt", blocks=BLOCKS):
    target = runs / f"model-{corner}" / "spec" / "model" / corner / "parameters.toml"
    target.parent.mkdir(parents=True)
    shutil.copy(TYPICAL, target)
    write_samples(runs / f"blocks-{corner}", "block_mismatch", corner, "command.log", blocks)
    write_samples(runs / f"dc-{corner}", "dc", corner, "post.log", exact_dc(blocks, t0_full(typical())))


def run_records(*argv):
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", MPLBACKEND="Agg")
    return subprocess.run([sys.executable, "-m", "lsa10.records", *map(str, argv)], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


# read_figures

def test_read_figures_finds_each_name(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("* dc testbench\n"
                    "gain_vv_nominal = 12.5\n"
                    "offset_mv = -1.25\n"
                    "offset = 7\n"
                    "note = settled\n"
                    "  gain_vv =   9.97  \n"
                    "gain_vv: 3.0\n")
    assert records.read_figures(path, ("gain_vv", "offset_mv")) == {"gain_vv": 9.97, "offset_mv": -1.25}


BAD_LOGS = {
    "printed_twice": ("gain_vv = 9.97\noffset_mv = 0.5\ngain_vv = 9.97\n", "twice"),
    "missing_name": ("gain_vv = 9.97\noffset_mv_max = 0.5\n", "offset_mv"),
    "not_a_number": ("gain_vv = 9.97\noffset_mv = high\n", "not a number"),
    "nan": ("gain_vv = nan\noffset_mv = 0.5\n", "gain_vv"),
    "infinite": ("gain_vv = 9.97\noffset_mv = -inf\n", "offset_mv"),
}


@pytest.mark.parametrize("name", BAD_LOGS)
def test_read_figures_bad_log_raises(tmp_path, name):
    text, problem = BAD_LOGS[name]
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(RecordError, match=problem):
        records.read_figures(path, ("gain_vv", "offset_mv"))


def test_read_figures_missing_file_raises(tmp_path):
    with pytest.raises(RecordError, match="post.log"):
        records.read_figures(tmp_path / "post.log", ("gain_vv",))


# sample_figures

# Eleven samples, so that a sort by name would put sample_10 and sample_11 ahead of sample_2.
ELEVEN = {"gain_vv": 9.9 + 0.01 * np.arange(1, 12), "offset_mv": -0.1 * np.arange(1, 12)}


@pytest.mark.parametrize("order", ["by_name", "reversed"])
def test_sample_figures_in_sample_order(tmp_path, monkeypatch, order):
    write_samples(tmp_path, "dc", "tt", "post.log", ELEVEN)
    write_log(tmp_path / "spec" / "dc" / "ss_hot_sample_1" / "post.log", {"gain_vv": 1.0, "offset_mv": 1.0})

    listing = glob.glob
    listed = []

    def scrambled(pattern):
        found = sorted(listing(pattern), reverse=order == "reversed")
        listed.extend(os.path.basename(path) for path in found)
        return found

    monkeypatch.setattr(records.glob, "glob", scrambled)
    figures = records.sample_figures(tmp_path, "dc", "tt", "post.log", ("gain_vv", "offset_mv"), 11)
    assert listed != [f"tt_sample_{number}" for number in range(1, 12)]
    np.testing.assert_array_equal(figures["gain_vv"], ELEVEN["gain_vv"])
    np.testing.assert_array_equal(figures["offset_mv"], ELEVEN["offset_mv"])


BAD_SAMPLES = {
    "missing_sample": ([1, 2, 4], 3),
    "extra_sample": ([1, 2, 3, 4], 3),
    "fewer_than_count": ([1, 2, 3], 4),
    "more_than_count": ([1, 2, 3], 2),
    "no_samples": ([], 3),
    "from_zero": ([0, 1, 2], 3),
}


@pytest.mark.parametrize("name", BAD_SAMPLES)
def test_sample_figures_wrong_samples_raise(tmp_path, name):
    numbers, count = BAD_SAMPLES[name]
    (tmp_path / "spec" / "dc").mkdir(parents=True)
    write_samples(tmp_path, "dc", "tt", "post.log",
                  {"gain_vv": np.full(len(numbers), 9.97), "offset_mv": np.full(len(numbers), 0.1)}, numbers)
    with pytest.raises(RecordError, match="expected 1 to"):
        records.sample_figures(tmp_path, "dc", "tt", "post.log", ("gain_vv", "offset_mv"), count)


def test_sample_figures_missing_log_raises(tmp_path):
    write_samples(tmp_path, "dc", "tt", "post.log", {"gain_vv": np.array([9.9, 10.0, 10.1])})
    os.remove(tmp_path / "spec" / "dc" / "tt_sample_2" / "post.log")
    with pytest.raises(RecordError, match="tt_sample_2"):
        records.sample_figures(tmp_path, "dc", "tt", "post.log", ("gain_vv",), 3)


def test_sample_figures_stray_folder_raises(tmp_path):
    # a folder whose tail is no sample number must be refused by name, not crash in int()
    write_samples(tmp_path, "dc", "tt", "post.log", {"gain_vv": np.array([9.9, 10.0, 10.1])})
    (tmp_path / "spec" / "dc" / "tt_sample_old").mkdir()
    with pytest.raises(RecordError, match="tt_sample_old"):
        records.sample_figures(tmp_path, "dc", "tt", "post.log", ("gain_vv",), 3)


# model_samples

def test_amplifier_terms_known_currents():
    parameters = typical()
    blocks = {"amp_vos_mv": np.array([-0.05, 0.2]), "pair_delta_na": np.array([-100.0, 50.0]),
              "stage1_delta_na": np.array([70.0, -20.0])}
    terms = records.amplifier_terms(parameters, blocks)

    # pair: -(I_M2 - I_M1)/gm1; mirror: (I_M4 - I_M3)/gm_mirror with I_M4 - I_M3 = pair - stage1
    assert terms["pair"] == pytest.approx([100e-9 / GM1 * 1e3, -50e-9 / GM1 * 1e3], rel=1e-9, abs=0)
    assert terms["pair"][0] == pytest.approx(0.140252, rel=1e-5, abs=0)
    assert terms["mirror"] == pytest.approx([-170e-9 / GM_MIRROR * 1e3, 70e-9 / GM_MIRROR * 1e3],
                                            rel=1e-9, abs=0)

    # stage 1 alone is -stage1/gm1, so the later stages keep the rest of the amplifier's offset
    assert terms["later"] == pytest.approx([-0.05 + 70e-9 / GM1 * 1e3, 0.2 - 20e-9 / GM1 * 1e3],
                                           rel=1e-9, abs=0)


def test_model_samples_gain_and_offset():
    parameters = typical()
    t0 = t0_full(parameters)
    assert t0 == pytest.approx(T0_FULL, rel=1e-5, abs=0)

    terms = {"pair": np.array([0.3, -0.1]), "mirror": np.array([0.5, 0.2]), "later": np.array([0.0, 0.05])}
    ratio = np.array([10.02, 9.95])
    network_offset = np.array([0.05, -0.12])
    gain, offset = records.model_samples(parameters, terms, ratio, network_offset)

    # 10.02 x 357.094/358.094 and 9.95 x 357.094/358.094
    assert gain == pytest.approx([9.992019, 9.922214], rel=1e-6, abs=0)
    assert gain == pytest.approx(ratio * t0 / (1 + t0), rel=1e-12, abs=0)

    # vos = pair + (0.718/0.713) mirror + later = 0.803506 and 0.151403 mV, then 11/ratio and the network
    vos = np.array([0.3 + GM_MIRROR / GM1 * 0.5, -0.1 + GM_MIRROR / GM1 * 0.2 + 0.05])
    assert vos == pytest.approx([0.803506, 0.151403], rel=1e-5, abs=0)
    assert offset == pytest.approx(vos * NOISE_GAIN / ratio + network_offset, rel=1e-12, abs=0)

    swapped = dict(terms, mirror=-terms["mirror"])
    _, offset_swapped = records.model_samples(parameters, swapped, ratio, network_offset)
    vos_swapped = np.array([0.3 - GM_MIRROR / GM1 * 0.5, -0.1 - GM_MIRROR / GM1 * 0.2 + 0.05])
    assert offset_swapped == pytest.approx(vos_swapped * NOISE_GAIN / ratio + network_offset, rel=1e-12, abs=0)


def test_model_samples_use_full_table():
    parameters = typical()
    idle = dict(parameters, full=parameters["idle"])
    t0_idle = t0_full(idle)
    assert abs(t0_idle / T0_FULL - 1) > 0.01

    terms = records.amplifier_terms(parameters, {name: values[:2] for name, values in BLOCKS.items()})
    gain, _ = records.model_samples(parameters, terms, BLOCKS["net_gain_vv"][:2], BLOCKS["net_offset_mv"][:2])
    assert gain == pytest.approx(BLOCKS["net_gain_vv"][:2] * T0_FULL / (1 + T0_FULL), rel=1e-6, abs=0)


# draw

def correlated_samples(correlation, count=40):
    rng = np.random.default_rng(11)
    first = rng.standard_normal(count)
    second = correlation * first + math.sqrt(1 - correlation ** 2) * rng.standard_normal(count)
    return {"ratio": 10.0 + 0.02 * first, "offset": -0.3 + 1.5 * second}


@pytest.mark.parametrize("correlation", [0.9, -0.9])
def test_draw_keeps_mean_sigma_and_correlation(correlation):
    samples = correlated_samples(correlation)
    given = np.corrcoef(samples["ratio"], samples["offset"])[0, 1]
    assert abs(given) > 0.8 and np.sign(given) == np.sign(correlation)

    drawn = records.draw(np.random.default_rng(3), samples, 20000)
    assert list(drawn) == ["ratio", "offset"]
    for name, values in samples.items():
        assert drawn[name].shape == (20000,)
        sigma = values.std(ddof=1)
        assert drawn[name].mean() == pytest.approx(values.mean(), abs=0.03 * sigma)
        assert drawn[name].std(ddof=1) == pytest.approx(sigma, rel=0.03, abs=0)
    assert np.corrcoef(drawn["ratio"], drawn["offset"])[0, 1] == pytest.approx(given, abs=0.02)


def test_draw_one_name():
    samples = {"vos": np.array([0.42, -0.65, 0.18, -0.07, 0.31, -0.22])}
    drawn = records.draw(np.random.default_rng(3), samples, 20000)
    sigma = samples["vos"].std(ddof=1)
    assert drawn["vos"].mean() == pytest.approx(samples["vos"].mean(), abs=0.03 * sigma)
    assert drawn["vos"].std(ddof=1) == pytest.approx(sigma, rel=0.03, abs=0)


def test_draw_repeats_with_seed():
    samples = correlated_samples(0.9)
    first = records.draw(np.random.default_rng(5), samples, 100)
    second = records.draw(np.random.default_rng(5), samples, 100)
    np.testing.assert_array_equal(first["offset"], second["offset"])


# agreement

# With 40 samples the uncertainty is 1/sqrt(78) = 11.3 %, so ratios from 0.774 to 1.226 agree.
@pytest.mark.parametrize("ratio, words", [
    (1.225, "agrees"), (1.228, "disagrees"),
    (0.775, "agrees"), (0.772, "disagrees"),
    (1.0, "agrees"), (2.0, "disagrees"), (0.5, "disagrees"),
])
def test_agreement_edges(ratio, words):
    transistor_sigma = 0.37
    found, text = records.agreement(ratio * transistor_sigma, transistor_sigma, 40)
    assert found == pytest.approx(ratio, rel=1e-12, abs=0)
    assert text.split()[0] == words
    assert "11%" in text


def test_agreement_uncertainty_follows_sample_count():
    # 1/sqrt(2 x 9) = 23.6 %, so 1.4 agrees with 10 samples but not with 40
    assert records.agreement(1.4, 1.0, 10)[1].startswith("agrees")
    assert records.agreement(1.4, 1.0, 40)[1].startswith("disagrees")


# spread

def test_spread_record_from_exact_samples(tmp_path):
    write_runs(tmp_path)
    record = records.spread_record(str(tmp_path), ["tt"], 20000, 1, 5)
    assert list(record) == ["tt"]
    entry, gain, offset, transistors = record["tt"]
    assert list(entry) == SPREAD_KEYS
    assert gain.shape == offset.shape == (20000,)

    # the dc samples are the model's own equations, so the same draws match
    assert entry["same_draw_gain_error_rms_vv"] < 1e-12
    assert entry["same_draw_offset_error_rms_mv"] < 1e-12
    assert "0 uV rms" in entry["agreement"] and "0 V/V rms" in entry["agreement"]

    dc = exact_dc(BLOCKS, T0_FULL)
    assert transistors["gain_vv"] == pytest.approx(dc["gain_vv"], rel=1e-6, abs=0)
    assert entry["transistor_offset_mean_mv"] == pytest.approx(dc["offset_mv"].mean(), rel=1e-5, abs=0)
    assert entry["transistor_offset_sigma_mv"] == pytest.approx(dc["offset_mv"].std(ddof=1), rel=1e-5, abs=0)
    assert entry["block_amp_vos_sigma_mv"] == pytest.approx(BLOCKS["amp_vos_mv"].std(ddof=1), rel=1e-12, abs=0)

    # 20000 draws: the network's ratio through T0/(1 + T0), and vos through 11/10 beside the
    # network's own offset
    loop = T0_FULL / (1 + T0_FULL)
    assert entry["model_gain_sigma_vv"] == pytest.approx(BLOCKS["net_gain_vv"].std(ddof=1) * loop, rel=0.03)
    assert entry["model_gain_mean_vv"] == pytest.approx(BLOCKS["net_gain_vv"].mean() * loop, rel=1e-4)
    # The pair, the mirror and the later stages are drawn apart, so their sigmas add in quadrature.
    terms = records.amplifier_terms(typical(), BLOCKS)
    vos_sigma = math.sqrt(terms["pair"].std(ddof=1) ** 2 + (GM_MIRROR / GM1 * terms["mirror"].std(ddof=1)) ** 2
                          + terms["later"].std(ddof=1) ** 2)
    offset_sigma = math.hypot(1.1 * vos_sigma, BLOCKS["net_offset_mv"].std(ddof=1))
    assert entry["model_offset_sigma_mv"] == pytest.approx(offset_sigma, rel=0.03)
    assert entry["mirror_gain"] == pytest.approx(GM_MIRROR / GM1, rel=1e-9, abs=0)
    assert entry["block_pair_sigma_mv"] == pytest.approx(terms["pair"].std(ddof=1), rel=1e-9, abs=0)
    assert entry["gain_sigma_ratio"] == pytest.approx(1, abs=0.03)
    assert entry["agreement"].startswith("gain sigma agrees")

    # The model draws vos apart from the network, and these five samples have them correlated,
    # so only the ratio's definition is checked for the offset.
    offset_ratio = entry["model_offset_sigma_mv"] / entry["transistor_offset_sigma_mv"]
    assert entry["offset_sigma_ratio"] == pytest.approx(offset_ratio, rel=1e-12, abs=0)


def test_spread_command_writes_record_and_plot(tmp_path):
    runs = tmp_path / "runs"
    write_runs(runs)
    output = tmp_path / "spread.toml"
    plot = tmp_path / "spread.png"
    result = run_records("spread", runs, "--corners", "tt", "--transistor-samples", 5,
                         "-o", output, "--plot", plot)
    assert result.returncode == 0, result.stderr

    with open(output, "rb") as handle:
        written = tomllib.load(handle)
    assert (written["samples_model"], written["samples_transistor"], written["seed"]) == (1000, 5, 1)
    assert list(written) == ["samples_model", "samples_transistor", "seed", "tt"]
    assert list(written["tt"]) == SPREAD_KEYS
    assert written["tt"]["same_draw_gain_error_rms_vv"] == pytest.approx(0, abs=1e-12)
    assert written["tt"]["same_draw_offset_error_rms_mv"] == pytest.approx(0, abs=1e-12)
    assert written["tt"]["transistor_gain_mean_vv"] == pytest.approx(
        BLOCKS["net_gain_vv"].mean() * T0_FULL / (1 + T0_FULL), rel=1e-5, abs=0)
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("missing", ["model-tt", "blocks-tt", "dc-tt"])
def test_spread_command_missing_run_fails(tmp_path, missing):
    runs = tmp_path / "runs"
    write_runs(runs)
    shutil.rmtree(runs / missing)
    output = tmp_path / "spread.toml"
    plot = tmp_path / "spread.png"
    result = run_records("spread", runs, "--corners", "tt", "--transistor-samples", 5,
                         "-o", output, "--plot", plot)
    assert result.returncode != 0
    assert result.stderr.startswith("records: ")
    assert not output.exists() and not plot.exists()


def test_spread_command_wrong_sample_count_fails(tmp_path):
    runs = tmp_path / "runs"
    write_runs(runs)
    output = tmp_path / "spread.toml"
    result = run_records("spread", runs, "--corners", "tt", "-o", output, "--plot", tmp_path / "spread.png")
    assert result.returncode != 0
    assert "expected 1 to 40" in result.stderr
    assert not output.exists()


# noise

def write_sweep(runs, scale=1.0, corner="tt", freqs=None, density=None):
    target = runs / f"model-{corner}" / "spec" / "model" / corner / "parameters.toml"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(TYPICAL, target)

    freqs = np.logspace(1, 7, 601) if freqs is None else freqs
    if density is None:
        density = scale * model.input_noise(typical(), freqs)
    path = runs / f"noise-{corner}" / "spec" / "noise_sweep" / corner / "noise_sweep.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"{'frequency':<16}{'inoise_spectrum':<16}"]
    lines += [f"{f: .12e} {d: .12e}" for f, d in zip(freqs, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_record_matches_own_model(tmp_path):
    write_sweep(tmp_path)
    entry = records.noise_record(str(tmp_path), ["tt"], NOISE_POINTS)["tt"]

    # 3 MHz falls between sweep points 100 a decade apart, where the log-log interpolation
    # of the rising noise is off by a few ppm
    assert np.max(np.abs(entry["model_error_pct"])) < 1e-3
    assert entry["transistor_freq_hz"] == pytest.approx(NOISE_POINTS, rel=1e-12, abs=0)
    on_grid = [index for index, point in enumerate(NOISE_POINTS) if point != 3e6]
    assert entry["transistor_nv"][on_grid] == pytest.approx(entry["model_nv"][::20], rel=1e-6, abs=0)
    assert entry["freq_hz"] == pytest.approx(np.logspace(1, 7, 121), rel=1e-12, abs=0)
    assert entry["model_nv"][80] == pytest.approx(17.08, abs=0.01)
    assert entry["agreement"].startswith("model within 10 % of the transistors at 8 of 8 points")


# 1/1.1 - 1 = -9.09 % and 1/0.9 - 1 = +11.1 %
@pytest.mark.parametrize("scale, error", [(1.1, -9.0909), (0.9, 11.1111)])
def test_noise_record_scaled_sweep(tmp_path, scale, error):
    write_sweep(tmp_path, scale)
    entry = records.noise_record(str(tmp_path), ["tt"], NOISE_POINTS)["tt"]
    assert entry["model_error_pct"] == pytest.approx(np.full(len(NOISE_POINTS), error), abs=1e-3)


@pytest.mark.parametrize("points", [[5.0, 1e3], [1e3, 2e7]], ids=["below", "above"])
def test_noise_point_outside_sweep_raises(tmp_path, points):
    write_sweep(tmp_path)
    with pytest.raises(RecordError, match="misses"):
        records.noise_record(str(tmp_path), ["tt"], points)


@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_noise_density_not_positive_raises(tmp_path, value):
    freqs = np.logspace(1, 7, 61)
    density = model.input_noise(typical(), freqs)
    density[30] = value
    write_sweep(tmp_path, freqs=freqs, density=density)
    with pytest.raises(RecordError, match="not positive"):
        records.noise_record(str(tmp_path), ["tt"], NOISE_POINTS)


def test_noise_missing_sweep_raises(tmp_path):
    os.remove(write_sweep(tmp_path))
    with pytest.raises(RecordError, match="noise_sweep.txt"):
        records.noise_record(str(tmp_path), ["tt"], NOISE_POINTS)


def test_noise_command_writes_record_and_plot(tmp_path):
    runs = tmp_path / "runs"
    write_sweep(runs, 1.1)
    output = tmp_path / "noise.toml"
    plot = tmp_path / "noise.png"
    result = run_records("noise", runs, "--corners", "tt", "--points", *NOISE_POINTS,
                         "-o", output, "--plot", plot)
    assert result.returncode == 0, result.stderr

    with open(output, "rb") as handle:
        written = tomllib.load(handle)
    assert list(written["tt"]) == NOISE_KEYS
    assert written["tt"]["model_error_pct"] == pytest.approx([-9.09091] * len(NOISE_POINTS), abs=1e-3)
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def drop_column(path):
    path.write_text("\n".join(line.split()[0] for line in path.read_text().splitlines()) + "\n")


NOISE_FAULTS = {
    "missing_sweep": (os.remove, NOISE_POINTS),
    "no_density_column": (drop_column, NOISE_POINTS),
    "point_outside": (lambda path: None, [1e3, 2e7]),
}


@pytest.mark.parametrize("name", NOISE_FAULTS)
def test_noise_command_bad_input_fails(tmp_path, name):
    change, points = NOISE_FAULTS[name]
    runs = tmp_path / "runs"
    change(write_sweep(runs))
    output = tmp_path / "noise.toml"
    plot = tmp_path / "noise.png"
    result = run_records("noise", runs, "--corners", "tt", "--points", *points, "-o", output, "--plot", plot)
    assert result.returncode != 0
    assert result.stderr.startswith("records: ")
    assert not output.exists() and not plot.exists()


# parameters

def test_parameters_command_adds_header(tmp_path):
    output = tmp_path / "parameters_tt.toml"
    result = run_records("parameters", TYPICAL, "-o", output, "--run", "signoff sim model/lsa10_model.toml model")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith("# Generated by make model-record from signoff sim model/lsa10_model.toml model:\n")
    assert model.read_parameters(output) == typical()


def test_parameters_command_garbled_fails(tmp_path):
    output = tmp_path / "parameters_tt.toml"
    result = run_records("parameters", GARBLED, "-o", output, "--run", "signoff sim")
    assert result.returncode != 0
    assert result.stderr.startswith("records: ")
    assert not output.exists()
