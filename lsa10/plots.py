"""Plots of the lsa10 testbench waveforms for the README and the datasheet."""

import argparse
import sys

import numpy as np

from lsa10.measure import read_wrdata


def _two_panels():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)


def _finish(figure, axes, title, target):
    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)


def sense_plot(data, target):
    time_us = data["time"] * 1e6
    figure, (top, bottom) = _two_panels()
    top.plot(time_us, data["supply"], color="tab:gray", label="vdd")
    top.plot(time_us, data["vout"], color="tab:blue", label="out")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    bottom.plot(time_us, data["shunt"] * 1e3, color="tab:red")
    bottom.set_ylabel("shunt (mV)")
    bottom.set_xlabel("time (us)")
    _finish(figure, (top, bottom), "lsa10 sense testbench, typical corner, extracted lsa10_amp", target)


def loop_plot(loops, target):
    figure, (top, bottom) = _two_panels()
    for label, data in loops:
        freq, t = data["frequency"], data["t"]
        top.semilogx(freq, 20 * np.log10(np.abs(t)), label=label)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(t))), label=label)
    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-60, 80)
    bottom.set_ylim(-360, 30)
    top.legend(fontsize=8)
    _finish(figure, (top, bottom), "lsa10 loop gain, typical corner, extracted lsa10_amp", target)


def response_plot(responses, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for label, data in responses:
        axis.semilogx(data["frequency"], 20 * np.log10(np.abs(data["h"])), label=label)
    axis.axhline(20 - 10 * np.log10(2), color="black", linewidth=0.6, linestyle="--")
    axis.set_xlim(1e3, 1e9)
    axis.set_ylim(-40, 30)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|out / (sensep - sensen)| (dB)")
    axis.set_title("lsa10 closed-loop response at idle, 5 pF load, extracted lsa10_amp", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def step_plot(steps, edge, stop, band, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.0), dpi=100)
    for label, data in steps:
        time, out = data["time"], data["vout"]
        top.plot(time * 1e6, out, label=label)
        tail = (time >= stop - 0.1 * (stop - edge)) & (time <= stop)
        after = (time >= edge) & (time <= stop)
        bottom.plot((time[after] - edge) * 1e6, (out[after] - np.mean(out[tail])) * 1e3, label=label)
    for level in (-band, band):
        bottom.axhline(level * 1e3, color="black", linewidth=0.6, linestyle="--")
    top.set_ylabel("out (V)")
    top.set_xlabel("time (us)")
    top.legend(fontsize=8)
    bottom.set_xlim(0, 1.5)
    bottom.set_ylim(-5 * band * 1e3, 5 * band * 1e3)
    bottom.set_ylabel("out - final (mV)")
    bottom.set_xlabel("time after the rising edge (us)")
    _finish(figure, (top, bottom), "lsa10 0 to 60 mV shunt step, 5 pF load, extracted lsa10_amp", target)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.plots")
    parser.add_argument("kind", choices=["sense", "loop"])
    parser.add_argument("target")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)

    if args.kind == "sense":
        sense_plot(read_wrdata(args.files[0]), args.target)
    else:
        labels = ["idle (0 mV)", "60 mV"]
        loops = [(labels[index] if index < len(labels) else name, read_wrdata(name))
                 for index, name in enumerate(args.files)]
        loop_plot(loops, args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
