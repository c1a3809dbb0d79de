"""Offset trim figures from the trim testbench's table of offset against code."""

import argparse
import math
import os
import sys

from lsa10.measure import MeasureError

HEADER = ("sign", "magnitude", "offset_mv")
FULL_SCALE = 63

# The two zeros differ only by leakage into n1 or n1d, and at the cold corners the sign
# switches' gate current leaves -0 a few tens of nV above +0. Steps against the direction
# smaller than this are not counted; the bench resolves the offset to about 0.1 uV.
REVERSE_TOLERANCE_MV = 1e-3


def signed_codes():
    """(sign, magnitude) from -63 through -0 and +0 to +63: sign 1 steers to n1d."""
    negative = [(1, magnitude) for magnitude in range(FULL_SCALE, -1, -1)]
    positive = [(0, magnitude) for magnitude in range(FULL_SCALE + 1)]
    return negative + positive


def code_name(sign, magnitude):
    return f"{'-' if sign else '+'}{magnitude}"


def _integer(field, where, low, high):
    try:
        value = int(field)
    except ValueError:
        raise MeasureError(f"{where}: {field!r} is not an integer") from None
    if not low <= value <= high:
        raise MeasureError(f"{where}: {value} is outside {low} to {high}")
    return value


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise MeasureError(f"{path}: {reason}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    if tuple(lines[0][1]) != HEADER:
        raise MeasureError(f"{path}: first line should be '{' '.join(HEADER)}'")

    table = {}
    for number, fields in lines[1:]:
        where = f"{path}, line {number}"
        if len(fields) != len(HEADER):
            raise MeasureError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        sign = _integer(fields[0], where, 0, 1)
        magnitude = _integer(fields[1], where, 0, FULL_SCALE)
        try:
            offset = float(fields[2])
        except ValueError:
            raise MeasureError(f"{where}: {fields[2]!r} is not a number") from None
        if not math.isfinite(offset):
            raise MeasureError(f"{where}: {fields[2]} is not a finite number")
        if (sign, magnitude) in table:
            raise MeasureError(f"{where}: code {code_name(sign, magnitude)} given twice")
        table[sign, magnitude] = offset

    missing = [code_name(*code) for code in signed_codes() if code not in table]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} codes missing ({', '.join(missing[:8])}"
                           f"{', ...' if len(missing) > 8 else ''})")
    return table


def figures(table):
    """The designed direction is an offset that rises with the signed code."""
    zero = table[0, 0]
    delta = [table[code] - zero for code in signed_codes()]
    steps = [after - before for before, after in zip(delta, delta[1:])]
    return [
        ("trim_range_mv", min(delta[-1], -delta[0])),
        ("trim_step_mv", max(abs(step) for step in steps)),
        ("trim_nonmono", sum(step < -REVERSE_TOLERANCE_MV for step in steps)),
        ("offset_code0_mv", zero),
        ("offset_plus63_mv", table[0, FULL_SCALE]),
        ("offset_minus63_mv", table[1, FULL_SCALE]),
    ]


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.trim", description=__doc__)
    parser.add_argument("table", help="the bench's table, relative to $SIGNOFF_DIR if set")
    args = parser.parse_args(argv)

    path = args.table
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR") or ".", path)
    try:
        lines = figures(read_table(path))
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
