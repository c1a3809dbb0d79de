"""Step figures of the trim DAC from the trim_dac bench's table of tp - tn against signed code."""

import argparse
import math
import os
import sys

HEADER = ("code", "tp_tn_v", "source_v")
FULL_SCALE = 63
STEPS = 64


class TableError(ValueError):
    pass


def _number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise TableError(f"{where}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {field} is not a finite number")
    return value


def read_table(path):
    """Rows of (code, tp - tn, source) for the codes -63 to +63 in order, each exactly once."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: {getattr(error, 'strerror', None) or error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty file")
    if tuple(lines[0][1]) != HEADER:
        raise TableError(f"{path}: first line should be '{' '.join(HEADER)}'")

    rows = []
    for number, fields in lines[1:]:
        where = f"{path}, line {number}"
        if len(fields) != len(HEADER):
            raise TableError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        code, difference, source = (_number(field, where) for field in fields)
        if code != round(code):
            raise TableError(f"{where}: code {fields[0]} is not an integer")
        rows.append((int(round(code)), difference, source))

    expected = list(range(-FULL_SCALE, FULL_SCALE + 1))
    codes = [row[0] for row in rows]
    if codes != expected:
        missing = sorted(set(expected) - set(codes))
        if missing:
            raise TableError(f"{path}: {len(missing)} codes missing ({', '.join(map(str, missing[:8]))}"
                             f"{', ...' if len(missing) > 8 else ''})")
        raise TableError(f"{path}: codes are not -{FULL_SCALE} to +{FULL_SCALE} in order, each once")
    if any(row[2] <= 0 for row in rows):
        raise TableError(f"{path}: the source voltage must be positive")
    return rows


def figures(rows):
    """DNL against the ideal step of source/64, so a step in the wrong direction counts as 2 LSB."""
    lsb = sum(row[2] for row in rows) / len(rows) / STEPS
    differences = [row[1] for row in rows]
    steps = [after - before for before, after in zip(differences, differences[1:])]
    return [
        ("dnl_lsb", max(abs(step - lsb) for step in steps) / lsb),
        ("full_scale_plus_mv", differences[-1] * 1e3),
        ("full_scale_minus_mv", differences[0] * 1e3),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.trim_dac", description=__doc__)
    parser.add_argument("table", help="the bench's table, relative to $SIGNOFF_DIR if set")
    args = parser.parse_args(argv)

    path = args.table
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR") or ".", path)
    try:
        lines = figures(read_table(path))
    except TableError as error:
        print(f"trim_dac: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
