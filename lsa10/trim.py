"""Offset trim figures from a trim testbench's table of offset against code: every signed code
(the trim bench), only +0, +63 and -63 (the trim_ends bench, --ends), or those three at two
temperatures (the trim_drift bench, --drift)."""

import argparse
import math
import os
import sys

from lsa10.measure import MeasureError, _format, _resolve

HEADER = ("sign", "magnitude", "offset_mv")
FULL_SCALE = 63

# The two zeros differ only by the sign switches' leakage into tp and tn, a few tens of nV at the
# input. Steps against the direction smaller than this are not counted; the bench resolves the
# offset to about 0.1 uV.
REVERSE_TOLERANCE_MV = 1e-3


def signed_codes():
    """(sign, magnitude) from -63 through -0 and +0 to +63: sign 1 puts tn above tp."""
    negative = [(1, magnitude) for magnitude in range(FULL_SCALE, -1, -1)]
    positive = [(0, magnitude) for magnitude in range(FULL_SCALE + 1)]
    return negative + positive


# the codes that the range needs: -63, +0 and +63
ENDS = ((1, FULL_SCALE), (0, 0), (0, FULL_SCALE))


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


def read_table(path, required=None):
    """offset_mv by (sign, magnitude); every signed code must be there, or every code of required."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise MeasureError(f"{path}: {reason}") from None
    return _parse_table(text, path, required)


def _parse_table(text, path, required):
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

    if required is None:
        required = signed_codes()
    missing = [code_name(*code) for code in required if code not in table]
    if missing:
        raise MeasureError(f"{path}: {len(missing)} codes missing ({', '.join(missing[:8])}"
                           f"{', ...' if len(missing) > 8 else ''})")
    return table


def end_figures(table):
    """The range: the smaller of the trims at +63 and -63 from +0, each in its designed direction
    (+63 raises the offset, -63 lowers it), so a swapped sign gives a negative range."""
    zero = table[0, 0]
    plus, minus = table[0, FULL_SCALE], table[1, FULL_SCALE]
    return [
        ("trim_range_mv", min(plus - zero, zero - minus)),
        ("offset_code0_mv", zero),
        ("offset_plus63_mv", plus),
        ("offset_minus63_mv", minus),
    ]


def figures(table):
    """The designed direction is an offset that rises with the signed code."""
    zero = table[0, 0]
    delta = [table[code] - zero for code in signed_codes()]
    steps = [after - before for before, after in zip(delta, delta[1:])]
    ends = end_figures(table)
    return ends[:1] + [
        ("trim_step_mv", max(abs(step) for step in steps)),
        ("trim_nonmono", sum(step < -REVERSE_TOLERANCE_MV for step in steps)),
    ] + ends[1:]


# trim_drift: run 0 at the corner's temperature, run 1 at the reference
DRIFT_HEADER = ("run",) + HEADER
REFERENCE_C = 27.0


def read_drift_table(path):
    """Two trim_ends tables, one for each run of the trim_drift bench."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise MeasureError(f"{path}: {reason}") from None
    if not lines or tuple(lines[0]) != DRIFT_HEADER:
        raise MeasureError(f"{path}: first line should be '{' '.join(DRIFT_HEADER)}'")

    runs = {}
    for fields in lines[1:]:
        if not fields or fields[0] not in ("0", "1"):
            raise MeasureError(f"{path}: run {fields[0] if fields else ''!r} is neither 0 nor 1")
        runs.setdefault(int(fields[0]), []).append(" ".join(fields[1:]))
    tables = []
    for run in (0, 1):
        part = f"{path} (run {run})"
        text = "\n".join([" ".join(HEADER)] + runs.get(run, []))
        tables.append(_parse_table(text, part, ENDS))
    return tables


def drift_figures(corner, reference, temp_c):
    """Move of the full-scale trim (+63 and -63, each from +0) between the reference temperature
    and the corner's, in uV/C per mV of trim at the reference."""
    span = temp_c - REFERENCE_C
    if abs(span) < 1.0:
        raise MeasureError(f"drift: the corner's {temp_c:g} C is the reference temperature")
    lines = []
    for code in ((0, FULL_SCALE), (1, FULL_SCALE)):
        at_corner = corner[code] - corner[0, 0]
        at_reference = reference[code] - reference[0, 0]
        if abs(at_reference) < 0.1:
            raise MeasureError(f"drift: code {code_name(*code)} trims only {at_reference:.3g} mV at {REFERENCE_C:g} C")
        lines.append(("trim_drift_uv", abs(at_corner - at_reference) * 1e3 / abs(span) / abs(at_reference)))
    for code in ((0, FULL_SCALE), (1, FULL_SCALE)):
        name = "plus63" if code[0] == 0 else "minus63"
        lines.append((f"trim_{name}_mv", corner[code] - corner[0, 0]))
        lines.append((f"trim_{name}_27c_mv", reference[code] - reference[0, 0]))
    return lines


def corner_temperature(text):
    if text is None:
        text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("drift: no temperature given and SIGNOFF_TEMP is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"drift: temperature {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"drift: temperature {text!r} is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.trim", description=__doc__)
    parser.add_argument("table", help="the bench's table, relative to $SIGNOFF_DIR if set")
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--ends", action="store_true",
                      help="the table holds +0, +63 and -63 only; print the range and those offsets")
    kind.add_argument("--drift", action="store_true",
                      help="the table holds +0, +63 and -63 at the corner and at 27 C; print the drift")
    parser.add_argument("--temp", help="the corner's temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)

    path = _resolve(args.table, None)
    try:
        if args.drift:
            lines = drift_figures(*read_drift_table(path), corner_temperature(args.temp))
        elif args.ends:
            lines = end_figures(read_table(path, ENDS))
        else:
            lines = figures(read_table(path))
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
