"""Gain ratios of the difference network from the rnet testbench."""

import argparse
import sys

import numpy as np

from lsa10.measure import MeasureError, _format, _resolve, read_wrdata

# Below this across a string the tap voltage says nothing about the ratio.
MIN_SPAN_V = 1e-3


def ratio_error(near, far, tap, gain):
    """|R2/R1 / gain - 1| in percent, from the first and the last operating point.

    The string runs from near (the sense end) through R1 to the tap and on through R2 to far.
    A current into the tap, such as the on switch's gate current, shifts the tap by a constant
    that the front end sees as offset, so the ratio is taken from the changes between the two
    points: R2/R1 = (d far - d tap) / (d tap - d near).
    """
    if gain <= 0:
        raise MeasureError(f"gain {gain:g} is not positive")
    near, far, tap = (np.asarray(wave, dtype=float) for wave in (near, far, tap))
    if near.size < 2:
        raise MeasureError(f"{near.size} operating point, two are needed")
    d_near, d_far, d_tap = (wave[-1] - wave[0] for wave in (near, far, tap))
    if abs(d_far - d_near) < MIN_SPAN_V:
        raise MeasureError(f"the drive across the string changes by less than {MIN_SPAN_V * 1e3:g} mV")
    if d_tap == d_near:
        raise MeasureError("the tap follows the sense end exactly")
    ratio = (d_far - d_tap) / (d_tap - d_near)
    return abs(ratio / gain - 1) * 100


def file_error(path, gain):
    waves = read_wrdata(path)
    return float(ratio_error(waves["near"], waves["far"], waves["tap"], gain))


def _case(text):
    name, equals, gain = text.rpartition("=")
    if not equals or not name:
        raise argparse.ArgumentTypeError(f"{text!r} is not FILE=GAIN")
    try:
        return name, float(gain)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: gain {gain!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.network",
                                     description="|R2/R1 / G - 1| of each rnet run, in percent")
    parser.add_argument("cases", nargs="+", type=_case, metavar="FILE=GAIN",
                        help="wrdata file with near, far and tap columns, and the gain it should show")
    parser.add_argument("--dir", help="folder of the files (default $SIGNOFF_DIR or .)")
    parser.add_argument("--figure", default="ratio_err_pct")
    args = parser.parse_args(argv)

    try:
        errors = [file_error(_resolve(name, args.dir), gain) for name, gain in args.cases]
    except MeasureError as error:
        print(f"network: {' '.join(str(error).splitlines())}", file=sys.stderr)
        return 1

    for error in errors:
        print(f"{args.figure} = {_format(error)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
