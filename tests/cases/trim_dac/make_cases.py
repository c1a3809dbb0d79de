#!/usr/bin/env python3
"""Write the trim_dac tables that tests/test_trim_dac.py reads."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = 0.1
LSB = SOURCE / 64
CODES = range(-63, 64)


def table(values, source=SOURCE, codes=CODES):
    lines = ["# written by make_cases.py", "code tp_tn_v source_v"]
    lines += [f"{code} {value:.9g} {source:g}" for code, value in zip(codes, values)]
    return "\n".join(lines) + "\n"


def ideal(scale=1.0):
    return [scale * code * LSB for code in CODES]


def with_steps(errors):
    """Ideal line plus extra LSB at each named step: the step from code c - 1 to c."""
    values, offset = [], 0.0
    for code in CODES:
        offset += errors.get(code, 0.0) * LSB
        values.append(code * LSB + offset)
    return values


def cases():
    yield "ideal.txt", table(ideal())
    yield "double_step.txt", table(ideal(2.0))
    yield "sign_swapped.txt", table(ideal(-1.0))
    yield "half_source.txt", table(ideal(), source=SOURCE / 2)
    yield "wide_then_narrow.txt", table(with_steps({-20: 0.3, 40: -0.45}))
    yield "narrow_then_wide.txt", table(with_steps({-20: -0.45, 40: 0.3}))

    yield "missing_code.txt", table(ideal(), codes=[code for code in CODES if code != 17])
    yield "out_of_order.txt", table(ideal(), codes=[*range(-63, 0), 1, 0, *range(2, 64)])
    yield "two_zeros.txt", table(ideal(), codes=[*range(-63, 1), *range(0, 63)])
    text = table(ideal()).splitlines()
    text[40] = "-25 0.0123x 0.1"
    yield "garbled.txt", "\n".join(text) + "\n"
    text[40] = "-25 nan 0.1"
    yield "not_finite.txt", "\n".join(text) + "\n"
    text[40] = "-25.5 -0.039 0.1"
    yield "fractional_code.txt", "\n".join(text) + "\n"
    text[40] = "-25 -0.039"
    yield "short_line.txt", "\n".join(text) + "\n"
    yield "no_header.txt", "\n".join(table(ideal()).splitlines()[2:]) + "\n"
    yield "negative_source.txt", table(ideal(), source=-SOURCE)
    yield "empty.txt", ""


if __name__ == "__main__":
    for name, text in cases():
        (HERE / name).write_text(text)
