"""lsa10_ctrl's testbench and synthesis: python3 -m lsa10.ctrl bench | synth."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = ("rtl/lsa10_ctrl.sv", "rtl/lsa10_clock_gate.sv")
TESTBENCH = "tests/rtl/lsa10_ctrl_tb.sv"
TESTBENCH_TOP = "lsa10_ctrl_tb"
TOP = "lsa10_ctrl"

# testbench runs: the counts at their defaults and at their least, each with two seeds
SMALL_COUNTS = {"WAKE_CYCLES": 3, "SETTLE_CYCLES": 1, "PRECHARGE_CYCLES": 1}
COUNTS = {"default": {}, "small": SMALL_COUNTS}
SEEDS = (1, 2)

# The testbench stops itself at its own cycle limit. These only catch a hung tool.
COMPILE_SECONDS = 120
RUN_SECONDS = 900
SYNTH_SECONDS = 600

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
               "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v")
CLOCK_GATE_CELL = "sg13g2_lgcp_1"
LATCH_CELLS = re.compile(r"sg13g2_(dlh|dll|lgcp|slgcp)")

FLOP_INSTANCE = re.compile(r"\b(sg13g2_s?df\w+)\s+\S+\s*\((.*?)\);", re.S)
CLOCK_PIN = re.compile(r"\.CLK\(\s*([^)]*?)\s*\)")

# with en low, only the en_req synchroniser runs on the free clock
FREE_RUNNING_FLOPS = 2

FAILURES_LINE = re.compile(r"failures = (\d+)")
STAT_CELL = re.compile(r"\s*(\d+)\s+(?:\S+\s+)?(\S+)\s*")
STAT_AREA = re.compile(r"\s*Chip area for module '\\?(\S+)': (\S+)\s*")


class CtrlError(RuntimeError):
    pass


def require_tool(name):
    if shutil.which(name) is None:
        raise CtrlError(f"{name} is not on PATH")


def run_logged(command, log_path, seconds, what, env=None):
    """Runs a tool with its output in log_path; returns its exit code and output."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=seconds, env=env)
    except subprocess.TimeoutExpired:
        raise CtrlError(f"{what} timed out after {seconds} s") from None
    with open(log_path, "w") as log:
        log.write(result.stdout)
    return result.returncode, result.stdout


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


# testbench

def parse_failures(text):
    """The count of the testbench's single 'failures = N' line."""
    lines = [line for line in text.splitlines() if line.startswith("failures")]
    if not lines:
        raise CtrlError("the testbench printed no 'failures = N' line")
    if len(lines) > 1:
        raise CtrlError(f"the testbench printed {len(lines)} failures lines")
    match = FAILURES_LINE.fullmatch(lines[0].rstrip())
    if not match:
        raise CtrlError(f"garbled failures line: {lines[0]!r}")
    return int(match.group(1))


def judge_run(returncode, text):
    """Failures of one finished vvp run; a crash or a missing count is an error."""
    if returncode != 0:
        raise CtrlError(f"vvp exited with {returncode}\n{tail(text)}")
    try:
        return parse_failures(text)
    except CtrlError as error:
        raise CtrlError(f"{error}\n{tail(text)}") from None


def compile_testbench(folder, root, label, counts, sources=None, defines=()):
    require_tool("iverilog")
    image = os.path.join(folder, f"{TESTBENCH_TOP}_{label}.vvp")
    if os.path.exists(image):
        os.remove(image)
    sources = [os.path.join(root, path) for path in SOURCES] if sources is None else list(sources)
    command = ["iverilog", "-g2012", "-gno-specify", "-o", image, "-s", TESTBENCH_TOP]
    command += [f"-D{define}" for define in defines]
    for name, value in counts.items():
        command += ["-P", f"{TESTBENCH_TOP}.{name}={value}"]
    command += sources + [os.path.join(root, TESTBENCH)]
    log = os.path.join(folder, f"compile_{label}.log")
    code, text = run_logged(command, log, COMPILE_SECONDS, f"iverilog ({label} counts)")
    if code != 0 or not os.path.exists(image):
        raise CtrlError(f"iverilog failed ({label} counts), see {log}\n{tail(text)}")
    return image


def run_testbench(folder, image, label, seed):
    require_tool("vvp")
    log = os.path.join(folder, f"run_{label}_seed{seed}.log")
    code, text = run_logged(["vvp", "-n", image, f"+seed={seed}"], log, RUN_SECONDS,
                            f"vvp ({label} counts, seed {seed})")
    try:
        return judge_run(code, text)
    except CtrlError as error:
        raise CtrlError(f"{label} counts, seed {seed}, see {log}: {error}") from None


def bench(folder, root=ROOT):
    """Every testbench run; prints one line a run and returns the sum of their failures."""
    require_tool("iverilog")
    require_tool("vvp")
    os.makedirs(folder, exist_ok=True)
    total = 0
    for label, counts in COUNTS.items():
        image = compile_testbench(folder, root, label, counts)
        for seed in SEEDS:
            failures = run_testbench(folder, image, label, seed)
            print(f"lsa10_ctrl testbench, {label} counts, seed {seed}: {failures} failures")
            total += failures
    return total


# synthesis

def synth_script(root, liberty, netlist):
    sources = " ".join(os.path.join(root, path) for path in SOURCES)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang -D SYNTHESIS {sources} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "setundef -zero",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "check -assert",
        f"stat -liberty {liberty}",
        "select -assert-none t:$*",
        f"write_verilog -noattr -noexpr {netlist}",
    ]) + "\n"


def parse_stat(text):
    """Cell counts by type and the area from the last 'stat -liberty' in a Yosys log."""
    start = text.rfind("Printing statistics.")
    if start < 0:
        raise CtrlError("the Yosys log has no statistics")
    cells, area, listing = {}, None, False
    for line in text[start:].splitlines():
        if re.fullmatch(r"\s*\d+\s+(\S+\s+)?cells\s*", line):
            listing = True
            continue
        if listing:
            match = STAT_CELL.fullmatch(line)
            if match:
                cells[match.group(2)] = int(match.group(1))
                continue
            listing = False
        match = STAT_AREA.fullmatch(line)
        if match:
            try:
                area = float(match.group(2))
            except ValueError:
                raise CtrlError(f"garbled area line: {line!r}") from None
    if not cells:
        raise CtrlError("the Yosys statistics list no cells")
    if area is None:
        raise CtrlError("the Yosys statistics give no area")
    return cells, area


def check_cells(cells):
    """Only kit cells, and no latch but the single clock gate."""
    unmapped = sorted(name for name in cells if not name.startswith("sg13g2_"))
    if unmapped:
        raise CtrlError(f"unmapped cells: {', '.join(unmapped)}")
    latches = sorted(name for name in cells if LATCH_CELLS.match(name) and name != CLOCK_GATE_CELL)
    if latches:
        raise CtrlError(f"latches other than the clock gate: {', '.join(latches)}")
    if cells.get(CLOCK_GATE_CELL, 0) != 1:
        raise CtrlError(f"{cells.get(CLOCK_GATE_CELL, 0)} clock gates, one expected")


def flops_by_clock(netlist_text):
    """The count of the netlist's flip-flops on each clock net."""
    counts = {}
    for match in FLOP_INSTANCE.finditer(netlist_text):
        clock = CLOCK_PIN.search(match.group(2))
        if not clock:
            raise CtrlError(f"a {match.group(1)} without a clock pin")
        counts[clock.group(1)] = counts.get(clock.group(1), 0) + 1
    if not counts:
        raise CtrlError("the netlist has no flip-flops")
    return counts


def check_clock_gating(counts, free_clock="clk"):
    free = counts.get(free_clock, 0)
    if free != FREE_RUNNING_FLOPS:
        raise CtrlError(f"{free} flip-flops on the free clock {free_clock}, {FREE_RUNNING_FLOPS} expected")
    if len(counts) != 2:
        raise CtrlError(f"flip-flops on {len(counts)} clock nets, two expected: {sorted(counts)}")


def synth(folder, root=ROOT):
    """Synthesis to the kit's cells, then the testbench on the netlist; returns the cell counts and area."""
    require_tool("yosys")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    liberty = os.path.join(pdk, LIBERTY)
    models = [os.path.join(pdk, path) for path in CELL_MODELS]
    for path in [liberty] + models:
        if not os.path.isfile(path):
            raise CtrlError(f"missing kit file {path}")
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, f"{TOP}.synth.v")
    if os.path.exists(netlist):
        os.remove(netlist)
    script = os.path.join(folder, f"{TOP}.ys")
    with open(script, "w") as handle:
        handle.write(synth_script(root, liberty, netlist))

    # abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    log = os.path.join(folder, "yosys.log")
    code, text = run_logged(["yosys", "-s", script], log, SYNTH_SECONDS, "yosys", env=env)
    if code != 0:
        raise CtrlError(f"yosys failed, see {log}\n{tail(text)}")
    if not os.path.isfile(netlist):
        raise CtrlError(f"yosys wrote no {netlist}")

    # a netlist that fails a check is removed, so that make does not take it as built
    try:
        cells, area = parse_stat(text)
        check_cells(cells)
        with open(netlist) as handle:
            check_clock_gating(flops_by_clock(handle.read()))

        # the gate-level netlist has the default counts
        image = compile_testbench(folder, root, "gate_level", {}, sources=[netlist] + models,
                                  defines=["GATE_LEVEL"])
        failures = run_testbench(folder, image, "gate_level", SEEDS[0])
        if failures:
            raise CtrlError(f"the testbench finds {failures} failures in the netlist, see {folder}")
    except CtrlError:
        os.remove(netlist)
        raise
    return cells, area


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.ctrl",
                                     description="lsa10_ctrl: its testbench in Icarus, or its synthesis in Yosys")
    parser.add_argument("command", choices=("bench", "synth"))
    parser.add_argument("--dir", help="output folder (bench: default $SIGNOFF_DIR; synth: default build/ctrl)")
    parser.add_argument("--root", default=ROOT, help="project root holding rtl/ and tests/rtl/")
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            folder = args.dir or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise CtrlError("no output folder: give --dir or set SIGNOFF_DIR")
            total = bench(folder, args.root)
            print(f"failures = {total}")
        else:
            folder = args.dir or os.path.join(args.root, "build", "ctrl")
            cells, area = synth(folder, args.root)
            for name, count in sorted(cells.items()):
                print(f"{count:6d}  {name}")
            print(f"cells = {sum(cells.values())}")
            print(f"area_um2 = {area:.1f}")
            print(f"netlist {os.path.join(folder, TOP + '.synth.v')}; the testbench passes on it")
    except CtrlError as error:
        print(f"lsa10.ctrl {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
