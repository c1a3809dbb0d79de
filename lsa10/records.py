"""The model's long records: gain and offset spread, and input noise from 10 Hz to 10 MHz."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

from lsa10 import measure, model

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
VREF = 0.1

NOISE_FREQS = np.logspace(1, 7, 6 * 20 + 1)


class RecordError(ValueError):
    pass


# run folders

def read_figures(path, names):
    """Each of names printed exactly once as 'name = number' in a log."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror or error}") from None
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise RecordError(f"{path}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: {name} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} = {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def sample_figures(folder, bench, corner, log, names, count):
    """The figures of every mismatch sample of one bench and corner, in sample order."""
    pattern = os.path.join(folder, "spec", bench, f"{corner}_sample_*")
    numbers = []
    for path in glob.glob(pattern):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", os.path.basename(path))
        if not match:
            raise RecordError(f"{path}: not a sample folder")
        numbers.append(int(match.group(1)))
    numbers.sort()
    if numbers != list(range(1, count + 1)):
        raise RecordError(f"{pattern}: samples {numbers[:3]}... ({len(numbers)}), expected 1 to {count}")
    rows = [read_figures(os.path.join(folder, "spec", bench, f"{corner}_sample_{number}", log), names)
            for number in numbers]
    return {name: np.array([row[name] for row in rows]) for name in names}


# spread

def draw(rng, samples, count):
    """count draws from a normal fitted to the given samples (mean and covariance)."""
    data = np.stack(list(samples.values()), axis=-1)
    mean = data.mean(axis=0)
    covariance = np.atleast_2d(np.cov(data, rowvar=False))
    drawn = rng.multivariate_normal(mean, covariance, size=count, method="cholesky")
    return {name: drawn[:, index] for index, name in enumerate(samples)}


BLOCK_FIGURES = ("amp_vos_mv", "net_gain_vv", "net_offset_mv", "pair_delta_na", "stage1_delta_na")


def stage1_transconductances(parameters):
    # The mismatch runs sit between the idle and the 60 mV operating points, so take the mean.
    gm1 = (parameters["idle"]["gm1"] + parameters["full"]["gm1"]) / 2
    gm_mirror = (parameters["idle"]["gm4"] + parameters["full"]["gm4"]) / 2
    return gm1, gm_mirror


def amplifier_terms(parameters, blocks):
    """The pair's and the mirror's gate mismatch and the later stages' share (mV), each block sample."""
    gm1, gm_mirror = stage1_transconductances(parameters)
    pair = -blocks["pair_delta_na"] * 1e-6 / gm1
    mirror = (blocks["pair_delta_na"] - blocks["stage1_delta_na"]) * 1e-6 / gm_mirror
    stage1 = model.amplifier_offset(pair, mirror, gm1, gm_mirror, 0.0)
    return {"pair": pair, "mirror": mirror, "later": blocks["amp_vos_mv"] - stage1}


def model_spread(parameters, blocks, rng, count):
    """Gain and offset of count model samples: the pair, the mirror and the later stages drawn apart,
    as devices that do not match each other's errors, and the network's ratio and offset together."""
    terms = amplifier_terms(parameters, blocks)
    drawn = {name: draw(rng, {name: values}, count)[name] for name, values in terms.items()}
    network_draws = draw(rng, {"ratio": blocks["net_gain_vv"], "offset": blocks["net_offset_mv"]}, count)
    return model_samples(parameters, drawn, network_draws["ratio"], network_draws["offset"])


def model_samples(parameters, terms, ratio, network_offset):
    """The model's gain and offset for given amplifier terms and network samples."""
    network = parameters["network"]
    t0 = abs(model.return_ratio(parameters["full"], network, np.array([model.SWEEP[0]]))[0])
    gm1, gm_mirror = stage1_transconductances(parameters)
    vos = model.amplifier_offset(terms["pair"], terms["mirror"], gm1, gm_mirror, terms["later"])
    noise_gain = (network["r1a"] + network["r2a"]) / network["r1a"]
    gain = model.closed_loop_gain(ratio, t0)
    offset = model.referred_offset(vos, noise_gain, ratio, network_offset)
    return gain, offset


def sigma_uncertainty(samples):
    """Relative uncertainty of a sigma from n samples, 1/sqrt(2 (n - 1)), 11 % at 40."""
    return 1 / math.sqrt(2 * (samples - 1))


def sigma_within(model_sigma, transistor_sigma, samples):
    """The model's sigma within twice the uncertainty of the transistors' n-sample sigma."""
    return abs(model_sigma / transistor_sigma - 1) <= 2 * sigma_uncertainty(samples)


def agreement(model_sigma, transistor_sigma, samples):
    spread = sigma_uncertainty(samples)
    ratio = model_sigma / transistor_sigma
    where = "within" if sigma_within(model_sigma, transistor_sigma, samples) else "beyond"
    word = "agrees" if where == "within" else "disagrees"
    return ratio, (f"{word} ({ratio:.2f} of the transistors' sigma, {where} twice its {samples}-sample "
                   f"uncertainty of {spread:.0%})")


def spread_record(runs, corners, count, seed, transistor_samples):
    rng = np.random.default_rng(seed)
    record = {}
    for corner in corners:
        parameters = model.read_parameters(os.path.join(runs, f"model-{corner}", "spec", "model", corner,
                                                        "parameters.toml"))
        blocks = sample_figures(os.path.join(runs, f"blocks-{corner}"), "block_mismatch", corner,
                                "command.log", BLOCK_FIGURES, transistor_samples)
        transistors = sample_figures(os.path.join(runs, f"dc-{corner}"), "dc", corner, "post.log",
                                     ("gain_vv", "offset_mv"), transistor_samples)
        gain, offset = model_spread(parameters, blocks, rng, count)
        terms = amplifier_terms(parameters, blocks)
        gm1, gm_mirror = stage1_transconductances(parameters)
        entry = {
            "model_gain_mean_vv": gain.mean(), "model_gain_sigma_vv": gain.std(ddof=1),
            "model_offset_mean_mv": offset.mean(), "model_offset_sigma_mv": offset.std(ddof=1),
            "transistor_gain_mean_vv": transistors["gain_vv"].mean(),
            "transistor_gain_sigma_vv": transistors["gain_vv"].std(ddof=1),
            "transistor_offset_mean_mv": transistors["offset_mv"].mean(),
            "transistor_offset_sigma_mv": transistors["offset_mv"].std(ddof=1),
            "block_amp_vos_sigma_mv": blocks["amp_vos_mv"].std(ddof=1),
            "block_pair_sigma_mv": terms["pair"].std(ddof=1),
            "block_mirror_sigma_mv": terms["mirror"].std(ddof=1),
            "mirror_gain": gm_mirror / gm1,
            "block_mirror_share_sigma_mv": (gm_mirror / gm1 * terms["mirror"]).std(ddof=1),
            "block_later_sigma_mv": terms["later"].std(ddof=1),
            "block_later_mean_mv": terms["later"].mean(),
            "block_net_gain_sigma_vv": blocks["net_gain_vv"].std(ddof=1),
            "block_net_offset_sigma_mv": blocks["net_offset_mv"].std(ddof=1),
        }
        gain_ratio, gain_words = agreement(entry["model_gain_sigma_vv"], entry["transistor_gain_sigma_vv"],
                                           transistor_samples)
        offset_ratio, offset_words = agreement(entry["model_offset_sigma_mv"],
                                               entry["transistor_offset_sigma_mv"], transistor_samples)
        entry["gain_sigma_ratio"] = gain_ratio
        entry["offset_sigma_ratio"] = offset_ratio

        # Sample k of the block runs and of the dc runs draws the same device mismatch, because
        # both decks place the blocks in the same order under the same seed. The model's
        # equations applied sample by sample then show how well they split the front end.
        same_gain, same_offset = model_samples(parameters, terms, blocks["net_gain_vv"], blocks["net_offset_mv"])
        entry["same_draw_gain_error_rms_vv"] = np.sqrt(np.mean((same_gain - transistors["gain_vv"]) ** 2))
        entry["same_draw_offset_error_rms_mv"] = np.sqrt(np.mean((same_offset - transistors["offset_mv"]) ** 2))
        entry["agreement"] = (f"gain sigma {gain_words}; offset sigma {offset_words}; the model draws the pair, "
                              "the mirror and the later stages apart from their block spreads, and the "
                              f"{transistor_samples}-sample sets of the blocks and the transistors share their "
                              "mismatch draws; sample by sample the model's equations give the transistors' offset to "
                              f"{entry['same_draw_offset_error_rms_mv'] * 1e3:.2g} uV rms and their gain to "
                              f"{entry['same_draw_gain_error_rms_vv']:.2g} V/V rms")
        record[corner] = (entry, gain, offset, transistors)
    return record


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace('"', "'") + '"'
    if isinstance(value, (list, np.ndarray)):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    return repr(float(f"{float(value):.6g}"))


def spread_text(record, count, seed, transistor_samples, header):
    lines = [f"# {line}" for line in header]
    lines += [f"samples_model = {count}", f"samples_transistor = {transistor_samples}", f"seed = {seed}"]
    for corner, (entry, *_) in record.items():
        lines += ["", f"[{corner}]"] + [f"{name} = {_toml(value)}" for name, value in entry.items()]
    return "\n".join(lines) + "\n"


def spread_plot(record, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    entry, gain, offset, transistors = record[corner]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=90)
    for axis, drawn, measured, label in ((left, offset, transistors["offset_mv"], "input offset (mV)"),
                                         (right, gain, transistors["gain_vv"], "gain (V/V)")):
        bins = np.linspace(min(drawn.min(), measured.min()), max(drawn.max(), measured.max()), 31)
        axis.hist(drawn, bins=bins, density=True, color="0.7", label=f"model, {drawn.size} samples")
        axis.hist(measured, bins=bins, density=True, histtype="step", color="C3", linewidth=1.5,
                  label=f"transistors, {measured.size} samples")
        axis.set_xlabel(label)
        axis.set_yticks([])
    left.legend(fontsize=7, loc="upper left")
    figure.suptitle(f"lsa10 mismatch spread at {corner}, extracted amplifier", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# noise

def noise_record(runs, corners, points):
    record = {}
    for corner in corners:
        parameters = model.read_parameters(os.path.join(runs, f"model-{corner}", "spec", "model", corner,
                                                        "parameters.toml"))
        path = os.path.join(runs, f"noise-{corner}", "spec", "noise_sweep", corner, "noise_sweep.txt")
        try:
            sweep = measure.read_wrdata(path)
        except measure.MeasureError as error:
            raise RecordError(str(error)) from None
        freq = sweep["frequency"]
        density = sweep["inoise_spectrum"]
        if np.any(density <= 0):
            raise RecordError(f"{path}: noise density not positive")

        wanted = np.asarray(points, dtype=float)
        if wanted.min() < freq[0] * (1 - 1e-6) or wanted.max() > freq[-1] * (1 + 1e-6):
            raise RecordError(f"{path}: sweep {freq[0]:g} Hz to {freq[-1]:g} Hz misses the compared points")
        transistor = np.exp(np.interp(np.log(wanted), np.log(freq), np.log(density))) * 1e9
        predicted = model.input_noise(parameters, wanted) * 1e9
        errors = (predicted / transistor - 1) * 100

        words = [f"{f:g} Hz {e:+.0f} %" for f, e in zip(wanted, errors)]
        within = [f for f, e in zip(wanted, errors) if abs(e) <= 10]
        verdict = (f"model within 10 % of the transistors at {len(within)} of {len(wanted)} points"
                   + (f" (worst {errors[np.argmax(np.abs(errors))]:+.0f} % at {wanted[np.argmax(np.abs(errors))]:g} Hz)"))
        record[corner] = {
            "freq_hz": NOISE_FREQS,
            "model_nv": model.input_noise(parameters, NOISE_FREQS) * 1e9,
            "transistor_freq_hz": wanted,
            "transistor_nv": transistor,
            "model_error_pct": errors,
            "agreement": f"{verdict}; model minus transistors: {', '.join(words)}",
            "sweep_freq_hz": freq,
            "sweep_nv": density * 1e9,
        }
    return record


def noise_text(record, header):
    lines = [f"# {line}" for line in header]
    for corner, entry in record.items():
        lines += ["", f"[{corner}]"]
        lines += [f"{name} = {_toml(entry[name])}"
                  for name in ("freq_hz", "model_nv", "transistor_freq_hz", "transistor_nv",
                               "model_error_pct", "agreement")]
    return "\n".join(lines) + "\n"


def noise_plot(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for index, (corner, entry) in enumerate(record.items()):
        colour = f"C{index}"
        axis.loglog(entry["freq_hz"], entry["model_nv"], color=colour, label=f"model, {corner}")
        axis.loglog(entry["sweep_freq_hz"], entry["sweep_nv"], color=colour, linestyle=":",
                    label=f"transistors (.noise), {corner}")
        axis.plot(entry["transistor_freq_hz"], entry["transistor_nv"], "o", color=colour, markersize=4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_xlim(10, 1e7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.records")
    commands = parser.add_subparsers(dest="what", required=True)

    spread = commands.add_parser("spread", help="1000-sample gain and offset spread of the model")
    spread.add_argument("runs")
    spread.add_argument("--corners", nargs="+", required=True)
    spread.add_argument("--samples", type=int, default=1000)
    spread.add_argument("--transistor-samples", type=int, default=40)
    spread.add_argument("--seed", type=int, default=1)
    spread.add_argument("-o", "--output", required=True)
    spread.add_argument("--plot", required=True)
    spread.add_argument("--plot-corner", default="tt")

    noise = commands.add_parser("noise", help="model input noise against a transistor .noise sweep")
    noise.add_argument("runs")
    noise.add_argument("--corners", nargs="+", required=True)
    noise.add_argument("--points", type=float, nargs="+", required=True)
    noise.add_argument("-o", "--output", required=True)
    noise.add_argument("--plot", required=True)

    parameters = commands.add_parser("parameters", help="the model's parameter record with its runs named")
    parameters.add_argument("source")
    parameters.add_argument("-o", "--output", required=True)
    parameters.add_argument("--run", required=True, help="the command that made the source")

    args = parser.parse_args(argv)
    try:
        if args.what == "spread":
            record = spread_record(args.runs, args.corners, args.samples, args.seed, args.transistor_samples)
            text = spread_text(record, args.samples, args.seed, args.transistor_samples, [
                "Generated by make spread (python3 -m lsa10.records spread): model samples drawn with a fixed",
                "seed from the block mismatch runs (block_mismatch of model/lsa10_model.toml, "
                f"{args.transistor_samples} samples),",
                f"against {args.transistor_samples} samples of the dc testbench on the whole front end "
                f"(signoff sim dc --samples {args.transistor_samples}),",
                "both on the extracted lsa10_amp."])
            if args.plot_corner not in record:
                raise RecordError(f"--plot-corner {args.plot_corner} is not among the corners")
            spread_plot(record, args.plot_corner, args.plot)
        elif args.what == "noise":
            record = noise_record(args.runs, args.corners, args.points)
            text = noise_text(record, [
                "Generated by make noise-spectrum (python3 -m lsa10.records noise): the model's input noise",
                "(parameters from the model bench, signoff sim model) against a transistor .noise sweep of the",
                "whole front end (noise_sweep of model/lsa10_model.toml), both on the extracted lsa10_amp."])
            noise_plot(record, args.plot)
        else:
            values = model.read_parameters(args.source)
            text = model.parameters_text(values, [
                f"Generated by make model-record from {args.run}:",
                "the block runs of the model bench (network.sp, amp_idle.sp, amp_full.sp) at this corner,",
                "on the extracted lsa10_amp with the schematic bias and network."])
    except (RecordError, model.ModelError, measure.MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
