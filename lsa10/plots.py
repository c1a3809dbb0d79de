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
