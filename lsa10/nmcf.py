"""Miller capacitor sizing for the lsa10 NMCF amplifier."""

import argparse
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

from lsa10 import measure, model

CONDUCTANCES = ("gm1", "gm2", "gml", "gmf2", "gm3", "gm4", "go1", "go2", "gol")
REQUIRED = CONDUCTANCES + ("c_n1", "c_n1d", "c_n2", "c_out", "cl", "beta")
TEXT_NAMES = ("corner",)

WIRE_N1 = 20e-15
WIRE_N2 = 20e-15
WIRE_OUT = 50e-15

PM_TARGET = 62.0
GM_TARGET = 10.0
PM_FLOOR = 60.0
GM_FLOOR = 10.0
FC_FLOOR = 2e6

# capacitor grid in units of CM_STEP
CM_STEP = 0.05e-12
CM_FIRST = 4
CM_LAST = 200
COARSE_STRIDE = 4
FINE_SPAN = 8

POINTS_PER_DECADE = 100

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class OpFileError(ValueError):
    pass


class SizingRefused(Exception):
    pass


# operating point

def read_op(path):
    source = os.path.basename(path)
    values = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#":
            continue
        match = LINE.match(line)
        if not match:
            raise OpFileError(f"{source}:{number}: not a 'name = value' line: {stripped!r}")
        name = match.group(1).lower()
        text = match.group(2)

        if name in TEXT_NAMES:
            value = text
        else:
            try:
                value = float(text)
            except ValueError:
                raise OpFileError(f"{source}:{number}: {name} = {text} is not a number") from None
            if not math.isfinite(value):
                raise OpFileError(f"{source}:{number}: {name} = {text} is not finite")

        if name in values and values[name] != value:
            raise OpFileError(f"{source}:{number}: {name} given twice with different values "
                              f"({values[name]} and {value})")
        values[name] = value

    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise OpFileError(f"{source}: missing {', '.join(missing)}")

    for name, value in values.items():
        if name in TEXT_NAMES:
            continue
        if name.startswith(("gm", "go", "c_")) or name == "cl":
            if value <= 0:
                raise OpFileError(f"{source}: {name} = {value} must be positive")
    if not 0 < values["beta"] <= 1:
        raise OpFileError(f"{source}: beta = {values['beta']} is outside (0, 1]")

    return values


def loop_params(op, wire_n1=WIRE_N1, wire_n2=WIRE_N2, wire_out=WIRE_OUT, add_n1=0.0):
    params = {name: op[name] for name in CONDUCTANCES + ("c_n1d", "cl", "beta")}
    params["c_n1"] = op["c_n1"] + wire_n1 + add_n1
    params["c_n2"] = op["c_n2"] + wire_n2
    params["c_out"] = op["c_out"] + wire_out
    for name in ("c_n1", "c_n2", "c_out"):
        if params[name] <= 0:
            raise ValueError(f"{name} = {params[name]} is not positive after the wire estimates")

    # The operating point has no reading of the input pins, the tail, the mirror's gate-drain
    # overlap or the stage-2 transcapacitance, so the loop takes them as zero.
    params.update(c_inp=0.0, c_inn=0.0, c_tail=0.0, c_gd4=0.0, c_s2=0.0)
    return params


def total_out(params):
    return params["c_out"] + params["cl"]


# closed form

def closed_form(gm1, gm2, gml, gmf2, cl, beta):
    # Analysis of Multistage Amplifier-Frequency Compensation (Leung and Mok),
    # Section VII and Table III, with gm1 scaled by beta for the closed loop.
    sigma = gml + gmf2 - gm2
    if sigma <= 0:
        raise ValueError(f"gml + gmf2 - gm2 = {sigma:.3e} S is not positive, so NMCF has no solution")
    gm1_loop = beta * gm1
    return {
        "sigma_s": sigma,
        "cm1_f": 4 * gm1_loop * cl / sigma,
        "cm2_f": 2 * gm2 * cl / sigma,
        "fc_hz": sigma / (4 * 2 * math.pi * cl),
        "zero_condition": gml > (math.sqrt(2) - 1) * (gmf2 - gm2) + 4 * gm1_loop,
    }


# loop gain and its figures

def sweep(points_per_decade=POINTS_PER_DECADE):
    return np.logspace(1, 10, 9 * points_per_decade + 1)


def amplifier(params, cm1, cm2):
    a = {name: params[name] for name in model.AMPLIFIER if name not in ("cm1", "cm2")}
    a["cm1"] = float(cm1)
    a["cm2"] = float(cm2)
    return a


def evaluate(params, cm1, cm2, freqs=None):
    freqs = sweep() if freqs is None else freqs
    t = model.ideal_loop_gain(amplifier(params, cm1, cm2), params["beta"], params["cl"], freqs)
    loop = measure.loop_figures(freqs, t)

    # A phase that never reaches -180 deg sets no gain margin.
    figures = {
        "pm_deg": loop["pm_deg"] if loop["crossing"] else None,
        "gm_db": None if loop["gm_bound"] else loop["gm_db"],
        "fc_hz": loop["fc_hz"] if loop["crossing"] else None,
    }
    try:
        figures["bw_hz"] = measure.bandwidth(freqs, t / (1 + t))
    except measure.MeasureError:
        figures["bw_hz"] = None
    return figures


# search

def best_pair(cm1, cm2, pm, gm, bw, pm_target=PM_TARGET, gm_target=GM_TARGET):
    cm1, cm2, pm, gm, bw = (np.asarray(x, dtype=float).ravel() for x in (cm1, cm2, pm, gm, bw))

    # We also ask for gain margin because this loop can meet the phase margin target
    # with its phase passing -180 just above fc, which peaks the closed loop by several dB.
    # A missing gain margin means the phase never reaches -180.
    margin = np.where(np.isnan(gm), np.inf, gm)
    ok = (pm >= pm_target) & (margin >= gm_target) & np.isfinite(bw)
    if not ok.any():
        return None

    top = np.max(bw[ok])
    tied = ok & (bw >= top * (1 - 1e-9))
    total = np.where(tied, cm1 + cm2, np.inf)
    return int(np.argmin(total))


def _grid_figures(params, cm1_values, cm2_values, freqs):
    cm1, cm2 = (grid.ravel() for grid in np.meshgrid(cm1_values, cm2_values, indexing="ij"))
    pm, gm, bw = (np.empty(cm1.size) for _ in range(3))
    for index, pair in enumerate(zip(cm1, cm2)):
        figures = evaluate(params, *pair, freqs)
        pm[index], gm[index], bw[index] = (math.nan if figures[name] is None else figures[name]
                                           for name in ("pm_deg", "gm_db", "bw_hz"))
    return cm1, cm2, pm, gm, bw


def size(params, pm_target=PM_TARGET, gm_target=GM_TARGET):
    try:
        reference = closed_form(params["gm1"], params["gm2"], params["gml"], params["gmf2"],
                                total_out(params), params["beta"])
    except ValueError as error:
        raise SizingRefused(str(error)) from None
    freqs = sweep()

    # coarse grid over the whole range, then fine steps around the best
    coarse = np.arange(CM_FIRST, CM_LAST + 1, COARSE_STRIDE)
    candidates = _grid_figures(params, coarse * CM_STEP, coarse * CM_STEP, freqs)
    choice = best_pair(*candidates, pm_target=pm_target, gm_target=gm_target)
    if choice is None:
        raise SizingRefused(f"no Cm1, Cm2 pair between {CM_FIRST * CM_STEP * 1e12:g} and "
                            f"{CM_LAST * CM_STEP * 1e12:g} pF reaches {pm_target:g} deg phase margin "
                            f"with {gm_target:g} dB gain margin")

    axes = []
    for value in (candidates[0][choice], candidates[1][choice]):
        centre = int(round(value / CM_STEP))
        low = max(CM_FIRST, centre - FINE_SPAN)
        high = min(CM_LAST, centre + FINE_SPAN)
        axes.append(np.arange(low, high + 1) * CM_STEP)
    candidates = _grid_figures(params, axes[0], axes[1], freqs)
    choice = best_pair(*candidates, pm_target=pm_target, gm_target=gm_target)
    cm1 = float(candidates[0][choice])
    cm2 = float(candidates[1][choice])

    figures = evaluate(params, cm1, cm2, freqs)
    if figures["pm_deg"] is None:
        raise SizingRefused("the chosen loop has no 0 dB crossing in the sweep")
    if figures["pm_deg"] < PM_FLOOR:
        raise SizingRefused(f"phase margin {figures['pm_deg']:.1f} deg is below {PM_FLOOR:g} deg")
    if figures["fc_hz"] < FC_FLOOR:
        raise SizingRefused(f"crossover {figures['fc_hz'] / 1e6:.2f} MHz is below "
                            f"{FC_FLOOR / 1e6:g} MHz")

    return {"cm1_f": cm1, "cm2_f": cm2, **figures, "closed_form": reference,
            "pm_target_deg": pm_target, "gm_target_db": gm_target}


def check(params, cm1, cm2):
    # Away from the sizing point the crossover may fall below FC_FLOOR, so only the margins count.
    figures = evaluate(params, cm1, cm2)
    if figures["pm_deg"] is None:
        raise SizingRefused("the loop has no 0 dB crossing in the sweep")
    if figures["pm_deg"] < PM_FLOOR:
        raise SizingRefused(f"phase margin {figures['pm_deg']:.1f} deg is below {PM_FLOOR:g} deg")
    if figures["gm_db"] is not None and figures["gm_db"] < GM_FLOOR:
        raise SizingRefused(f"gain margin {figures['gm_db']:.1f} dB is below {GM_FLOOR:g} dB")
    return figures


# gain-21 split of Cm1

def split(params, cm1, cm2, beta, bw_target):
    """The largest Cm1a whose loop at beta keeps bw_target, with Cm1b the rest of cm1."""
    if not 0 < beta <= 1:
        raise ValueError(f"beta = {beta} is outside (0, 1]")
    params = dict(params, beta=beta)
    freqs = sweep()

    # Less Cm1a raises the crossover, so we walk down from the whole Cm1 and stop at the first
    # value that reaches the bandwidth; every larger one buys margin at the cost of bandwidth.
    steps = np.arange(int(math.floor(cm1 / CM_STEP + 1e-9)), CM_FIRST - 1, -1)
    for step in steps:
        cm1a = float(step * CM_STEP)
        figures = evaluate(params, cm1a, cm2, freqs)
        if figures["bw_hz"] is not None and figures["bw_hz"] >= bw_target:
            break
    else:
        raise SizingRefused(f"no Cm1a between {CM_FIRST * CM_STEP * 1e12:g} pF and {cm1 * 1e12:g} pF "
                            f"reaches {bw_target / 1e6:g} MHz at beta = {beta:.4g}")
    if cm1a >= cm1:
        raise SizingRefused(f"the whole Cm1 already reaches {bw_target / 1e6:g} MHz, so nothing need switch")

    if figures["pm_deg"] is None or figures["pm_deg"] < PM_FLOOR:
        raise SizingRefused(f"Cm1a = {cm1a * 1e12:.3g} pF leaves {_show(figures['pm_deg'])} deg of phase margin")
    if figures["gm_db"] is not None and figures["gm_db"] < GM_FLOOR:
        raise SizingRefused(f"Cm1a = {cm1a * 1e12:.3g} pF leaves {figures['gm_db']:.1f} dB of gain margin")
    return {"cm1a_f": cm1a, "cm1b_f": cm1 - cm1a, "beta": beta, "bw_target_hz": bw_target, **figures}


def split_text(op_name, record_name, result):
    lines = [f"# Generated by python3 -m lsa10.nmcf --split {record_name} from {op_name}"]
    lines += [f"{name} = {_toml_value(result[name])}" for name in ("cm1a_f", "cm1b_f", "beta", "bw_target_hz")]
    lines += ["", "[loop]"]
    lines += [f"{name} = {_toml_value(result[name])}" for name in ("pm_deg", "gm_db", "fc_hz", "bw_hz")]
    return "\n".join(lines) + "\n"


# record

def read_record(path):
    with open(path, "rb") as handle:
        try:
            record = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{os.path.basename(path)}: {error}") from None
    values = [record.get(name) for name in ("cm1_f", "cm2_f")]
    if not all(isinstance(value, float) and value > 0 for value in values):
        raise ValueError(f"{os.path.basename(path)}: cm1_f and cm2_f must be positive numbers")
    return values


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if value is None:
        return '"none"'
    if isinstance(value, str):
        return json.dumps(value)
    return repr(float(f"{float(value):.6g}"))


def record_text(op_name, op, params, result, wires):
    lines = [f"# Generated by python3 -m lsa10.nmcf from {op_name}",
             f"cm1_f = {_toml_value(result['cm1_f'])}",
             f"cm2_f = {_toml_value(result['cm2_f'])}",
             f"gmf2_s = {_toml_value(params['gmf2'])}"]
    for name in TEXT_NAMES:
        if name in op:
            lines.append(f"{name} = {_toml_value(op[name])}")

    used = {name: params[name] for name in CONDUCTANCES + ("beta",)}
    used.update(c1=params["c_n1"], c2=params["c_n2"], cout=total_out(params))
    used.update({name: op[name] for name in ("c_n1", "c_n1d", "c_n2", "c_out", "cl")})
    used.update(wires)
    lines += ["", "[used]"] + [f"{name} = {_toml_value(value)}" for name, value in used.items()]

    reference = result["closed_form"]
    lines += ["", "[closed_form]"]
    lines += [f"{name} = {_toml_value(reference[name])}"
              for name in ("cm1_f", "cm2_f", "fc_hz", "zero_condition")]

    lines += ["", "[loop]"]
    lines += [f"{name} = {_toml_value(result[name])}"
              for name in ("pm_deg", "gm_db", "fc_hz", "bw_hz", "pm_target_deg", "gm_target_db")]

    extra = {name: value for name, value in op.items()
             if name not in REQUIRED and name not in TEXT_NAMES}
    if extra:
        lines += ["", "[extra]"] + [f"{name} = {_toml_value(value)}" for name, value in extra.items()]

    return "\n".join(lines) + "\n"


# command line

def _show(value, scale=1.0):
    return "none" if value is None else f"{value * scale:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.nmcf",
                                     description="Size the NMCF Miller capacitors from an operating point.")
    parser.add_argument("op_file")
    parser.add_argument("-o", "--output", help="TOML record to write")
    parser.add_argument("--pm-target", type=float, default=PM_TARGET, help="degrees")
    parser.add_argument("--gm-target", type=float, default=GM_TARGET, help="dB")
    parser.add_argument("--wire-n1", type=float, default=WIRE_N1, help="farads")
    parser.add_argument("--wire-n2", type=float, default=WIRE_N2, help="farads")
    parser.add_argument("--wire-out", type=float, default=WIRE_OUT, help="farads")
    parser.add_argument("--add-n1", type=float, default=0.0, help="farads")
    parser.add_argument("--keep", type=float, nargs=2, metavar=("CM1", "CM2"),
                        help="evaluate the loop at these capacitors (farads) instead of sizing")
    parser.add_argument("--check", metavar="RECORD",
                        help="evaluate the loop at the record's capacitors, and refuse it below the floors")
    parser.add_argument("--split", metavar="RECORD",
                        help="split the record's Cm1 into Cm1a and Cm1b for the loop at --beta")
    parser.add_argument("--beta", type=float, help="feedback factor of the split's loop")
    parser.add_argument("--bw-target", type=float, help="closed-loop bandwidth of the split's loop, Hz")
    args = parser.parse_args(argv)
    if args.keep is None and args.check is None and not args.output:
        parser.error("-o RECORD is needed unless --keep or --check is given")
    if args.split is not None and (args.beta is None or args.bw_target is None):
        parser.error("--split needs --beta and --bw-target")

    try:
        op = read_op(args.op_file)
        params = loop_params(op, args.wire_n1, args.wire_n2, args.wire_out, args.add_n1)
    except (OSError, ValueError) as error:
        print(f"nmcf: {error}", file=sys.stderr)
        return 1

    # A loop that cannot be measured, such as one whose phase starts far from 0, is an error
    # of the operating point and not a refusal.
    try:
        return _run(args, op, params)
    except measure.MeasureError as error:
        print(f"nmcf: {error}", file=sys.stderr)
        return 1


def _run(args, op, params):
    if args.split is not None:
        try:
            cm1, cm2 = read_record(args.split)
            result = split(params, cm1, cm2, args.beta, args.bw_target)
        except (OSError, ValueError) as error:
            print(f"nmcf: {error}", file=sys.stderr)
            return 1
        except SizingRefused as error:
            print(f"nmcf: refused: {error}", file=sys.stderr)
            return 2
        with open(args.output, "w") as handle:
            handle.write(split_text(os.path.basename(args.op_file), os.path.basename(args.split), result))
        print(f"cm1a_pf = {_show(result['cm1a_f'], 1e12)}")
        print(f"cm1b_pf = {_show(result['cm1b_f'], 1e12)}")
        print(f"pm_deg = {_show(result['pm_deg'])}")
        print(f"bw_mhz = {_show(result['bw_hz'], 1e-6)}")
        return 0

    # another operating point on a finished sizing
    if args.check is not None:
        try:
            cm1, cm2 = read_record(args.check)
        except (OSError, ValueError) as error:
            print(f"nmcf: {error}", file=sys.stderr)
            return 1
        try:
            figures = check(params, cm1, cm2)
        except SizingRefused as error:
            print(f"nmcf: refused: {error}", file=sys.stderr)
            return 2
        print(f"pm_deg = {_show(figures['pm_deg'])}")
        print(f"gm_db = {_show(figures['gm_db'])}")
        print(f"fc_mhz = {_show(figures['fc_hz'], 1e-6)}")
        print(f"bw_mhz = {_show(figures['bw_hz'], 1e-6)}")
        print(f"gmf2_s = {params['gmf2']:.4g}")
        print(f"gol_s = {params['gol']:.4g}")
        return 0

    # sensitivity run
    if args.keep is not None:
        figures = evaluate(params, *args.keep)
        print(f"pm_deg = {_show(figures['pm_deg'])}")
        print(f"fc_mhz = {_show(figures['fc_hz'], 1e-6)}")
        print(f"bw_mhz = {_show(figures['bw_hz'], 1e-6)}")
        print(f"gm_db = {_show(figures['gm_db'])}")
        return 0

    try:
        result = size(params, args.pm_target, args.gm_target)
    except SizingRefused as error:
        print(f"nmcf: refused: {error}", file=sys.stderr)
        return 2

    wires = {"wire_n1": args.wire_n1, "wire_n2": args.wire_n2, "wire_out": args.wire_out,
             "add_n1": args.add_n1}
    text = record_text(os.path.basename(args.op_file), op, params, result, wires)
    with open(args.output, "w") as handle:
        handle.write(text)

    print(f"cm1_pf = {_show(result['cm1_f'], 1e12)}")
    print(f"cm2_pf = {_show(result['cm2_f'], 1e12)}")
    print(f"pm_deg = {_show(result['pm_deg'])}")
    print(f"fc_mhz = {_show(result['fc_hz'], 1e-6)}")
    print(f"bw_mhz = {_show(result['bw_hz'], 1e-6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
