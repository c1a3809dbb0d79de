import os
import re
import shutil
import subprocess

import pytest

from lsa10 import ctrl
from lsa10.ctrl import CtrlError

CASES = os.path.join(os.path.dirname(__file__), "cases", "ctrl")
FAULT = os.path.join(ctrl.ROOT, "tests", "faults", "ctrl_tap10_before_cmb.patch")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def default_counts(path):
    """The default of each *_CYCLES parameter in a SystemVerilog file."""
    with open(os.path.join(ctrl.ROOT, path)) as handle:
        return {name: int(value) for name, value in re.findall(r"parameter int (\w+_CYCLES) = (\d+)", handle.read())}


def project_copy(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(os.path.join(ctrl.ROOT, "rtl"), root / "rtl")
    shutil.copytree(os.path.join(ctrl.ROOT, "tests", "rtl"), root / "tests" / "rtl")
    return root


# testbench logs

def test_passing_log_has_no_failures():
    assert ctrl.judge_run(0, case("run_pass.log")) == 0


def test_failing_log_gives_its_count():
    assert ctrl.judge_run(0, case("run_three_failures.log")) == 3


@pytest.mark.parametrize("name", ["run_no_count.log", "run_garbled.log", "run_two_counts.log", "run_crash.log"])
def test_log_without_one_clean_count_is_an_error(name):
    with pytest.raises(CtrlError):
        ctrl.judge_run(0, case(name))


@pytest.mark.parametrize("returncode", [1, -11])
def test_crash_after_the_count_is_an_error(returncode):
    with pytest.raises(CtrlError, match="vvp exited"):
        ctrl.judge_run(returncode, case("run_pass.log"))


# counts

def test_testbench_and_wrapper_defaults_are_the_controllers():
    # the gate-level run and the cosim wrapper both rely on the controller's defaults
    counts = default_counts("rtl/lsa10_ctrl.sv")
    testbench = default_counts(ctrl.TESTBENCH)
    assert {name: testbench.get(name) for name in counts} == counts
    assert default_counts("rtl/lsa10_ctrl_cosim.sv") == counts
    assert set(ctrl.SMALL_COUNTS) == set(counts)


@pytest.mark.parametrize("name", ["SETTLE_CYCLES", "PRECHARGE_CYCLES"])
def test_count_below_one_is_refused(tmp_path, name):
    with pytest.raises(CtrlError, match="iverilog failed"):
        ctrl.compile_testbench(str(tmp_path), ctrl.ROOT, "zero", dict(ctrl.SMALL_COUNTS, **{name: 0}))


# tools and runs that cannot finish

def test_missing_simulator_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CtrlError, match="iverilog"):
        ctrl.bench(str(tmp_path / "run"))


def test_missing_yosys_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CtrlError, match="yosys"):
        ctrl.synth(str(tmp_path / "synth"))


def test_bench_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl.main(["bench"]) == 1


def test_compile_error_is_an_error(tmp_path):
    root = project_copy(tmp_path)
    with open(root / "rtl" / "lsa10_ctrl.sv", "a") as handle:
        handle.write("module broken (\n")
    with pytest.raises(CtrlError, match="iverilog failed"):
        ctrl.bench(str(tmp_path / "run"), str(root))


def test_time_out_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(ctrl, "RUN_SECONDS", 0.001)
    with pytest.raises(CtrlError, match="timed out"):
        ctrl.bench(str(tmp_path / "run"))


# synthesis statistics and the netlist

def test_statistics_of_a_mapped_design():
    cells, area = ctrl.parse_stat(case("stat_pass.log"))
    assert cells["sg13g2_dfrbpq_1"] == 43
    assert cells["sg13g2_lgcp_1"] == 1
    assert sum(cells.values()) == 243
    assert area == pytest.approx(4098.2382)
    ctrl.check_cells(cells)


@pytest.mark.parametrize("name, reason", [("stat_unmapped.log", "unmapped"), ("stat_latch.log", "latches"),
                                          ("stat_two_gates.log", "clock gates")])
def test_statistics_with_a_wrong_cell_fail(name, reason):
    cells, _ = ctrl.parse_stat(case(name))
    with pytest.raises(CtrlError, match=reason):
        ctrl.check_cells(cells)


def test_statistics_without_area_are_an_error():
    with pytest.raises(CtrlError, match="area"):
        ctrl.parse_stat(case("stat_no_area.log"))


def test_log_without_statistics_is_an_error():
    with pytest.raises(CtrlError, match="statistics"):
        ctrl.parse_stat(case("run_pass.log"))


def test_gated_netlist():
    counts = ctrl.flops_by_clock(case("netlist_gated.v"))
    assert counts == {"clk": 2, "\\clock_gate.gated_clk": 2}
    ctrl.check_clock_gating(counts)


def test_ungated_netlist_fails():
    counts = ctrl.flops_by_clock(case("netlist_ungated.v"))
    assert counts == {"clk": 4}
    with pytest.raises(CtrlError, match="free clock"):
        ctrl.check_clock_gating(counts)


def test_netlist_without_flops_is_an_error():
    with pytest.raises(CtrlError, match="no flip-flops"):
        ctrl.flops_by_clock(case("stat_pass.log"))


# real runs

def test_testbench_passes(tmp_path, capsys):
    assert ctrl.main(["bench", "--dir", str(tmp_path / "run")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if "=" in line] == ["failures = 0"]
    assert len(lines) == 1 + len(ctrl.COUNTS) * len(ctrl.SEEDS)


def test_fault_is_caught(tmp_path):
    root = project_copy(tmp_path)
    with open(FAULT) as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=root, check=True)
    assert ctrl.bench(str(tmp_path / "run"), str(root)) > 0


def test_synthesis(tmp_path):
    cells, area = ctrl.synth(str(tmp_path / "synth"))
    assert cells["sg13g2_lgcp_1"] == 1
    assert area > 0
    assert os.path.getsize(tmp_path / "synth" / "lsa10_ctrl.synth.v") > 0


def compile_cosim(tmp_path, counts):
    image = tmp_path / "cosim.vvp"
    sources = [os.path.join(ctrl.ROOT, path) for path in ("rtl/lsa10_ctrl_cosim.sv",) + ctrl.SOURCES]
    options = [word for name, value in counts.items() for word in ("-P", f"lsa10_ctrl_cosim.{name}={value}")]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "lsa10_ctrl_cosim"] + options + sources,
                          capture_output=True, text=True)
    return done, image


def test_cosim_wrapper_takes_other_counts(tmp_path):
    done, image = compile_cosim(tmp_path, {"WAKE_CYCLES": 20, "SETTLE_CYCLES": 5})
    assert done.returncode == 0, done.stderr
    assert image.stat().st_size > 0


# the controller's own check refuses the count, so the wrapper passed it on
@pytest.mark.parametrize("name", ["SETTLE_CYCLES", "PRECHARGE_CYCLES"])
def test_cosim_wrapper_passes_each_count_on(tmp_path, name):
    done, _ = compile_cosim(tmp_path, {name: 0})
    assert done.returncode != 0
    assert "must be at least 1" in done.stdout + done.stderr
