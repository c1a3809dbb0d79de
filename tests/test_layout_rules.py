import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lsa10 import layout_rules as rules
from lsa10.layout_rules import ACTIV, METALS, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK

ROOT = Path(__file__).resolve().parents[1]
AMP_GDS = ROOT / "build" / "layout" / "lsa10_amp.gds"

NSD = (7, 0)
WIDE = {rule.name: rule for rule in rules.WIDE_RULES}
LAYER = {"M1.e": "Metal1", "M1.f": "Metal1", "Mn.e": "Metal3", "Mn.f": "Metal5", "TM2.bR": "TopMetal2"}
NUDGE_UM = 0.01


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def run(capsys, *argv):
    code = rules.main([str(arg) for arg in argv])
    out = capsys.readouterr().out
    lines = {}
    for line in out.splitlines()[:-1]:
        match = re.match(r"(\S+)\s+(pass|FAIL|not applicable)\s+(.*)$", line)
        assert match, line
        lines[match[1]] = (match[2], match[3])
    assert out.splitlines()[-1].startswith("layout rules on ")
    return code, lines


def check(tmp_path, capsys, shapes):
    return run(capsys, write_gds(tmp_path / "case.gds", shapes))


def figure(text, label):
    match = re.search(re.escape(label) + r" ([\d.]+)", text)
    assert match, (label, text)
    return float(match[1])


# LU.b

TIE = {ACTIV: [(0, 0, 1, 1)], PSD: [(-0.2, -0.2, 1.2, 1.2)]}


def with_tie(*groups):
    return merge(TIE, *groups)


@pytest.mark.parametrize("nplus, farthest, status", [
    ((18, 0, 20, 1), 19.0, "pass"),
    ((19, 0, 21, 1), 20.0, "pass"),
    ((20, 0, 22, 1), 21.0, "FAIL"),
    ((5, 0, 22, 1), 21.0, "FAIL"),
    ((0, 18, 1, 20), 19.0, "pass"),
    ((0, -21, 1, -20), 21.0, "FAIL"),
    ((13, 13, 14, 14), 13 * 2 ** 0.5, "pass"),
    ((15, 15, 16, 16), 15 * 2 ** 0.5, "FAIL"),
])
def test_lu_b_distance(tmp_path, capsys, nplus, farthest, status):
    code, lines = check(tmp_path, capsys, with_tie({ACTIV: [nplus]}))
    assert lines["LU.b"][0] == status
    assert figure(lines["LU.b"][1], "farthest N+") == pytest.approx(farthest, abs=0.02)
    assert figure(lines["LU.b"][1], "N+ areas") == 1
    assert figure(lines["LU.b"][1], "ties") == 1
    assert code == (0 if status == "pass" else 1)


def test_lu_b_worst_of_two_areas_in_both_orders(tmp_path, capsys):
    for near, far in (((5, 0, 6, 1), (0, 20, 1, 22)), ((0, 20, 1, 22), (5, 0, 6, 1))):
        code, lines = check(tmp_path, capsys, with_tie({ACTIV: [near, far]}))
        assert lines["LU.b"][0] == "FAIL"
        assert figure(lines["LU.b"][1], "farthest N+") == pytest.approx(21.0, abs=0.02)
        assert figure(lines["LU.b"][1], "N+ areas out of reach") == 1


def test_lu_b_nwell_needs_no_tie(tmp_path, capsys):
    shapes = with_tie({ACTIV: [(5, 0, 6, 1), (40, 0, 41, 1)]}, {NWELL: [(39, -1, 42, 2)]})
    code, lines = check(tmp_path, capsys, shapes)
    assert lines["LU.b"][0] == "pass"
    assert figure(lines["LU.b"][1], "N+ areas") == 1
    assert figure(lines["LU.b"][1], "farthest N+") == pytest.approx(5.0, abs=0.02)


def test_lu_b_tie_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = with_tie({ACTIV: [(5, 0, 6, 1)]}, {NWELL: [(-1, -1, 2, 2)]})
    code, lines = check(tmp_path, capsys, shapes)
    assert code == 1
    assert lines["LU.b"][0] == "FAIL"
    assert figure(lines["LU.b"][1], "ties") == 0


def test_lu_b_finds_nplus_without_nsd(tmp_path, capsys):
    # Magic draws a MOS as Activ alone, with no nSD
    shapes = {ACTIV: [(0, 0, 2, 1), (30, 0, 32, 1)], NSD: [(29.8, -0.2, 32.2, 1.2)]}
    code, lines = check(tmp_path, capsys, shapes)
    assert code == 1
    assert lines["LU.b"][0] == "FAIL"
    assert figure(lines["LU.b"][1], "N+ areas") == 2
    assert "no substrate tie" in lines["LU.b"][1]


@pytest.mark.parametrize("block", [NSD_BLOCK, PWELL_BLOCK])
def test_lu_b_blocked_area_is_no_nplus(tmp_path, capsys, block):
    shapes = with_tie({ACTIV: [(5, 0, 6, 1), (40, 0, 41, 1)]}, {block: [(39, -1, 42, 2)]})
    code, lines = check(tmp_path, capsys, shapes)
    assert lines["LU.b"][0] == "pass"
    assert figure(lines["LU.b"][1], "N+ areas") == 1


def test_lu_b_nothing_to_measure(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, TIE)
    assert code == 1
    assert lines["LU.b"][0] == "FAIL"
    assert "nothing to measure" in lines["LU.b"][1]


# wide-line spacing

def lines_across(layer, widths, gaps, length, x=0.0, y=0.0):
    """Vertical lines from left to right, with gaps[i] between line i and line i + 1."""
    boxes = []
    for index, width in enumerate(widths):
        boxes.append((x, y, x + width, y + length))
        if index < len(gaps):
            x += width + gaps[index]
    return {METALS[layer]: boxes}


def sizes(rule):
    """A wide line, a narrow one and a run comfortably past the rule's thresholds."""
    return 2 * rule.width_um, rule.width_um / 2, 2 * rule.run_um


def reference(rule):
    """A clean wide pair far above everything else, so that the rule always has a pair."""
    wide, narrow, run = sizes(rule)
    return lines_across(LAYER[rule.name], [wide, narrow], [2 * rule.space_um], run, y=10 * run)


@pytest.mark.parametrize("name", WIDE)
@pytest.mark.parametrize("factor, status", [(1.1, "pass"), (1.0, "pass"), (0.9, "FAIL")])
def test_wide_space(tmp_path, capsys, name, factor, status):
    rule = WIDE[name]
    wide, narrow, run = sizes(rule)
    gap = round(factor * rule.space_um, 3)
    code, lines = check(tmp_path, capsys, lines_across(LAYER[name], [wide, narrow], [gap], run))
    assert lines[name][0] == status
    assert figure(lines[name][1], "closest") == pytest.approx(gap, abs=0.0005)
    assert figure(lines[name][1], "over a") == pytest.approx(run, abs=0.005)
    assert figure(lines[name][1], "wide lines") == 1
    assert figure(lines[name][1], "pairs") == 1


@pytest.mark.parametrize("name", WIDE)
@pytest.mark.parametrize("order", ["narrower left", "narrower right"])
@pytest.mark.parametrize("first_gap, second_gap", [(1.2, 0.8), (0.8, 1.2), (1.4, 1.1), (1.1, 1.4)])
def test_wide_worst_of_unequal_neighbours(tmp_path, capsys, name, order, first_gap, second_gap):
    rule = WIDE[name]
    wide, narrow, run = sizes(rule)
    gaps = [round(first_gap * rule.space_um, 3), round(second_gap * rule.space_um, 3)]
    widths = [narrow, wide, 1.5 * narrow] if order == "narrower left" else [1.5 * narrow, wide, narrow]
    code, lines = check(tmp_path, capsys, lines_across(LAYER[name], widths, gaps, run))
    closest = min(gaps)
    assert figure(lines[name][1], "closest") == pytest.approx(closest, abs=0.0005)
    assert figure(lines[name][1], "pairs") == 2
    assert lines[name][0] == ("pass" if closest >= rule.space_um else "FAIL")


@pytest.mark.parametrize("name", WIDE)
@pytest.mark.parametrize("order", ["wide left", "wide right"])
def test_wide_beside_narrow_in_both_orders(tmp_path, capsys, name, order):
    rule = WIDE[name]
    wide, narrow, run = sizes(rule)
    gap = round(0.8 * rule.space_um, 3)
    widths = [wide, narrow] if order == "wide left" else [narrow, wide]
    code, lines = check(tmp_path, capsys, lines_across(LAYER[name], widths, [gap], run))
    assert lines[name][0] == "FAIL"
    assert figure(lines[name][1], "closest") == pytest.approx(gap, abs=0.0005)


@pytest.mark.parametrize("name", WIDE)
@pytest.mark.parametrize("delta, status", [(-NUDGE_UM, "pass"), (0.0, "pass"), (NUDGE_UM, "FAIL")])
def test_wide_run_threshold(tmp_path, capsys, name, delta, status):
    # the neighbour is slid along the wide line until they face each other over run + delta
    rule = WIDE[name]
    wide, narrow, run = sizes(rule)
    gap = round(0.8 * rule.space_um, 3)
    layer = METALS[LAYER[name]]
    overlap = rule.run_um + delta
    close = {layer: [(0, 0, wide, run), (wide + gap, run - overlap, wide + gap + narrow, 2 * run - overlap)]}
    code, lines = check(tmp_path, capsys, merge(close, reference(rule)))
    assert lines[name][0] == status
    closest = gap if status == "FAIL" else 2 * rule.space_um
    assert figure(lines[name][1], "closest") == pytest.approx(closest, abs=0.0005)
    if status == "FAIL":
        assert figure(lines[name][1], "over a") == pytest.approx(overlap, abs=0.005)


@pytest.mark.parametrize("name", WIDE)
@pytest.mark.parametrize("delta, status", [(-NUDGE_UM, "pass"), (0.0, "pass"), (NUDGE_UM, "FAIL")])
def test_wide_width_threshold(tmp_path, capsys, name, delta, status):
    rule = WIDE[name]
    wide, narrow, run = sizes(rule)
    gap = round(0.8 * rule.space_um, 3)
    close = lines_across(LAYER[name], [rule.width_um + delta, narrow], [gap], run)
    code, lines = check(tmp_path, capsys, merge(close, reference(rule)))
    assert lines[name][0] == status
    assert figure(lines[name][1], "wide lines") == (2 if status == "FAIL" else 1)
    closest = gap if status == "FAIL" else 2 * rule.space_um
    assert figure(lines[name][1], "closest") == pytest.approx(closest, abs=0.0005)


@pytest.mark.parametrize("orientation", ["vertical", "horizontal"])
def test_two_wide_lines_count_once(tmp_path, capsys, orientation):
    # two wide lines facing each other, which the kit's shielded check does not report
    boxes = [(0, 0, 1, 5), (1.2, 0, 2.2, 5)]
    if orientation == "horizontal":
        boxes = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
    code, lines = check(tmp_path, capsys, {METALS["Metal1"]: boxes})
    assert lines["M1.e"][0] == "FAIL"
    assert figure(lines["M1.e"][1], "closest") == pytest.approx(0.2, abs=0.0005)
    assert figure(lines["M1.e"][1], "over a") == pytest.approx(5.0, abs=0.005)
    assert figure(lines["M1.e"][1], "pairs") == 1


def test_no_pair_through_a_line_between(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, lines_across("Metal1", [1, 0.2, 1], [0.3, 0.25], 5))
    assert lines["M1.e"][0] == "pass"
    assert figure(lines["M1.e"][1], "pairs") == 2
    assert figure(lines["M1.e"][1], "closest") == pytest.approx(0.25, abs=0.0005)


@pytest.mark.parametrize("wide_length, status", [(0.8, "pass"), (1.2, "FAIL")])
def test_wide_part_of_a_line(tmp_path, capsys, wide_length, status):
    # the run is taken along the wide part only, not along the whole line beside it
    shapes = {METALS["Metal1"]: [(0, 0, 0.2, 5), (0, 2, 0.5, 2 + wide_length), (0.7, 0, 0.9, 5)]}
    code, lines = check(tmp_path, capsys, shapes)
    assert lines["M1.e"][0] == status
    assert figure(lines["M1.e"][1], "wide lines") == 1
    assert figure(lines["M1.e"][1], "pairs") == (0 if status == "pass" else 1)


def test_wide_rule_without_wide_line(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, lines_across("Metal1", [0.2, 0.2], [0.2], 5))
    assert lines["M1.e"][0] == "not applicable"
    assert "no Metal1 line wider than 0.3 um among 2 shapes" in lines["M1.e"][1]


def test_wide_line_alone(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, lines_across("Metal1", [1.0, 0.2], [1.2], 5))
    assert lines["M1.e"][0] == "pass"
    assert figure(lines["M1.e"][1], "pairs") == 0
    assert "no neighbour within 1.1 um" in lines["M1.e"][1]

    code, lines = check(tmp_path, capsys, lines_across("Metal1", [1.0, 0.2], [1.0], 5))
    assert figure(lines["M1.e"][1], "closest") == pytest.approx(1.0, abs=0.0005)


def test_absent_layers_not_applicable(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, with_tie({ACTIV: [(5, 0, 6, 1)]}))
    for name in WIDE:
        assert lines[name][0] == "not applicable"
    assert lines["TM2.bR"][1] == "no TopMetal2 in top"
    assert lines["LU.b"][0] == "pass"
    assert code == 0

    code, lines = check(tmp_path, capsys, lines_across("Metal1", [1.0, 0.2], [0.5], 5))
    assert lines["LU.b"] == ("not applicable", "no Activ in top")


def test_inductor_lines_are_not_wide(tmp_path, capsys):
    rule = WIDE["TM2.bR"]
    shapes = merge(lines_across("TopMetal2", [10, 2], [4], 100), {rules.IND: [(-1, -1, 11, 101)]},
                   reference(rule))
    code, lines = check(tmp_path, capsys, shapes)
    assert lines["TM2.bR"][0] == "pass"
    assert figure(lines["TM2.bR"][1], "closest") == pytest.approx(10.0, abs=0.0005)


def test_clean_layout_passes(tmp_path, capsys):
    shapes = merge(with_tie({ACTIV: [(5, 0, 6, 1)]}),
                   *(lines_across(LAYER[name], [2 * WIDE[name].width_um, 0.2], [1.2 * WIDE[name].space_um],
                                  2 * WIDE[name].run_um, x=index * 200) for index, name in enumerate(WIDE)))
    code, lines = check(tmp_path, capsys, shapes)
    assert {status for status, text in lines.values()} == {"pass"}
    assert code == 0


# inputs

def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 20)
    assert rules.main([str(garbled)]) == 2

    good = write_gds(tmp_path / "good.gds", with_tie({ACTIV: [(5, 0, 6, 1)]}))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    assert rules.main([str(truncated)]) == 2


def test_cell_choice(tmp_path, capsys):
    path = write_gds(tmp_path / "case.gds", with_tie({ACTIV: [(5, 0, 6, 1)]}), cell="lsa10_amp")
    assert rules.main([str(path), "--cell", "missing"]) == 2
    assert "no cell missing" in capsys.readouterr().err
    assert rules.main([str(path), "--cell", "lsa10_amp"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "layout rules on lsa10_amp: pass"


def test_two_top_cells_need_a_choice(tmp_path, capsys):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "two.gds"))
    assert rules.main([str(tmp_path / "two.gds")]) == 2
    assert "name one with --cell" in capsys.readouterr().err


def test_cli_exit_code(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lsa10.layout_rules", str(tmp_path / "none.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2


# the drawn amplifier

def test_drawn_amplifier(capsys):
    assert AMP_GDS.is_file(), f"{AMP_GDS} is missing, run make layout"
    code, lines = run(capsys, AMP_GDS, "--cell", "lsa10_amp")
    status, text = lines["LU.b"]
    assert status != "not applicable"
    assert figure(text, "N+ areas") > 0
    assert figure(text, "ties") > 0
    assert figure(lines["M1.e"][1], "pairs") + figure(lines["Mn.e"][1], "pairs") > 0


# feed resistance

METAL1_OHM = 0.135
METAL2_OHM = 0.103
VIA1_OHM = 20.0
HEAD = (-1.0, 0.0, 1.0, 0.4)
RNET_GDS = ROOT / "build" / "layout" / "lsa10_rnet.gds"


def feed_layout(path, feeds, extra=()):
    """Resistor heads with a straight feed up to a labelled pin each.

    A feed is (pin, x, width, length, metal, cuts): on Metal1 it starts on the head, on Metal2
    it rises from a Metal1 pad over the head through a row of Via1 cuts. Its pin box is the last
    um of the feed, so the measured length runs from the head's top edge to the pin box.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    head = layout.create_cell("rppd_unit")
    head.shapes(layout.layer(*METALS["Metal1"])).insert(db.DBox(*HEAD))
    for pin, x, width, length, metal, cuts in feeds:
        top.insert(db.DCellInstArray(head.cell_index(), db.DTrans(db.DVector(x, 0))))
        number = METALS[metal][0]
        end = HEAD[3] + length
        top.shapes(layout.layer(number, 0)).insert(db.DBox(x - width / 2, 0, x + width / 2, end + 1))
        top.shapes(layout.layer(number, rules.PIN_DATATYPE)).insert(db.DBox(x - width / 2, end, x + width / 2, end + 1))
        top.shapes(layout.layer(number, rules.TEXT_DATATYPE)).insert(db.DText(pin, db.DTrans(db.DVector(x, end + 0.5))))
        if metal == "Metal2":
            top.shapes(layout.layer(*METALS["Metal1"])).insert(db.DBox(x - 1, 0, x + 1, HEAD[3]))
            for index in range(cuts):
                left = x - 0.9 + 0.41 * index
                top.shapes(layout.layer(19, 0)).insert(db.DBox(left, 0.105, left + 0.19, 0.295))
    for layer, box in extra:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def feeds(capsys, path, *pins):
    code = rules.main([str(path), "--feed", *pins])
    out = capsys.readouterr().out
    values = [float(line.split(" = ")[1]) for line in out.splitlines() if line.startswith("rnet_feed_ohm = ")]
    lines = [line for line in out.splitlines() if line.startswith("feed ")]
    return code, values, lines


# The mesh counts half a cell at each terminal, 0.05 um of length in all.
TERMINAL_UM = 0.05


@pytest.mark.parametrize("width, length", [(2.0, 10.0), (1.0, 10.0), (0.3, 5.0), (0.3, 60.0)])
def test_feed_squares(tmp_path, capsys, width, length):
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0.013, width, length, "Metal1", 0)])
    code, values, lines = feeds(capsys, path, "sensep")
    assert code == 0
    assert values == [pytest.approx(METAL1_OHM * (length + TERMINAL_UM) / width, rel=0.005)]
    assert "on Metal1, no cuts" in lines[0]


def test_feed_width_halved_doubles(tmp_path, capsys):
    wide = feeds(capsys, feed_layout(tmp_path / "wide.gds", [("sensep", 0, 2.0, 8.0, "Metal1", 0)]), "sensep")[1][0]
    narrow = feeds(capsys, feed_layout(tmp_path / "narrow.gds", [("sensep", 0, 1.0, 8.0, "Metal1", 0)]), "sensep")[1][0]
    assert narrow / wide == pytest.approx(2.0, rel=0.005)


@pytest.mark.parametrize("cuts", [2, 4])
def test_feed_cuts(tmp_path, capsys, cuts):
    # the Metal2 current enters at the cuts, 0.2 um above the head's lower edge
    path = feed_layout(tmp_path / "cuts.gds", [("sensep", 0, 2.0, 10.0, "Metal2", cuts)])
    code, values, lines = feeds(capsys, path, "sensep")
    assert code == 0
    expected = VIA1_OHM / cuts + METAL2_OHM * (10.0 + 0.2) / 2.0
    assert values == [pytest.approx(expected, rel=0.01)]
    assert f"Via1 {cuts}" in lines[0]


@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0)])
def test_two_feeds_in_both_orders(tmp_path, capsys, first, second):
    path = feed_layout(tmp_path / "two.gds", [("sensep", 0, first, 6.0, "Metal1", 0),
                                               ("sensen", 20, second, 6.0, "Metal1", 0)])
    for pins, widths in ((("sensep", "sensen"), (first, second)), (("sensen", "sensep"), (second, first))):
        code, values, lines = feeds(capsys, path, *pins)
        assert code == 0
        assert values == [pytest.approx(METAL1_OHM * (6.0 + TERMINAL_UM) / width, rel=0.005) for width in widths]
        assert [line.split(":")[0] for line in lines] == [f"feed {pin}" for pin in pins]


def test_feed_missing_label_fails(tmp_path, capsys):
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0, 2.0, 6.0, "Metal1", 0)])
    assert rules.main([str(path), "--feed", "sensep", "sensen"]) == 2
    captured = capsys.readouterr()
    assert "rnet_feed_ohm" not in captured.out
    assert "no pin sensen" in captured.err


def test_feed_label_off_metal_fails(tmp_path, capsys):
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0, 2.0, 6.0, "Metal1", 0)],
                       extra=[(METALS["Metal2"], (-1, 20, 1, 21))])
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("top").shapes(layout.layer(10, rules.TEXT_DATATYPE)).insert(
        db.DText("sensen", db.DTrans(db.DVector(0, 30))))
    layout.write(str(path))
    assert rules.main([str(path), "--feed", "sensen"]) == 2
    assert "pin sensen is not on Metal2" in capsys.readouterr().err


def test_feed_without_head_fails(tmp_path, capsys):
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0, 2.0, 6.0, "Metal1", 0)])
    layout = db.Layout()
    layout.read(str(path))
    for instance in list(layout.cell("top").each_inst()):
        instance.delete()
    layout.write(str(path))
    assert rules.main([str(path), "--cell", "top", "--feed", "sensep"]) == 2
    captured = capsys.readouterr()
    assert "rnet_feed_ohm" not in captured.out
    assert "no path from pin sensep to a resistor head" in captured.err


def test_feed_reaching_two_heads_fails(tmp_path, capsys):
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0, 2.0, 6.0, "Metal1", 0), ("other", 5, 2.0, 6.0, "Metal1", 0)],
                       extra=[(METALS["Metal1"], (0, 3, 5, 4))])
    assert rules.main([str(path), "--feed", "sensep"]) == 2
    assert "reaches 2 resistor heads" in capsys.readouterr().err


def test_feed_through_cut_only_when_both_metals_hold_it(tmp_path, capsys):
    # a Metal2 feed whose cuts have no Metal1 under them reaches no head
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0, 2.0, 6.0, "Metal2", 4)])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("top")
    top.shapes(layout.layer(*METALS["Metal1"])).clear()
    layout.write(str(path))
    assert rules.main([str(path), "--feed", "sensep"]) == 2
    assert "no path from pin sensep" in capsys.readouterr().err


# the drawn network

def test_drawn_network_feeds(capsys):
    assert RNET_GDS.is_file(), f"{RNET_GDS} is missing, run make layout"
    code, values, lines = feeds(capsys, RNET_GDS, "sensep", "sensen")
    assert code == 0
    assert len(values) == 2
    assert all(0.1 < value < 1.0 for value in values)


def test_drawn_network_rules(capsys):
    code, lines = run(capsys, RNET_GDS, "--cell", "lsa10_rnet")
    assert code == 0
    assert figure(lines["LU.b"][1], "N+ areas") > 0


def test_feed_values_are_the_kits_high_end():
    # the kit's Magic extraction rules give milliohms, under the high-resistance variants
    rules_file = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    text = rules_file.read_text()
    section = text.split("variants (hrhc),(hrlc)", 1)[1].split("variants", 1)[0]
    sheet = {int(number): int(value) / 1000 for number, value in
             re.findall(r"resist \(allm(\d)\)/metal\d\s+(\d+)", section)}
    cut = {int(number): int(value) / 1000 for number, value in re.findall(r"contact via(\d)\s+(\d+)", section)}
    for index, (name, _, ohm) in enumerate(rules.CONDUCTORS, 1):
        assert ohm == sheet[index], name
    for index, (name, _, ohm) in enumerate(rules.CUTS, 1):
        assert ohm == cut[index], name


# R1 in the extracted netlist

FEED_CASES = ROOT / "tests" / "cases" / "feed"


def test_feed_names_r1_from_the_netlist(tmp_path, capsys):
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0, 2.0, 6.0, "Metal1", 0)])
    code = rules.main([str(path), "--cell", "top", "--feed", "sensep", "--netlist", str(FEED_CASES / "top.spice")])
    out = capsys.readouterr().out
    assert code == 0
    assert "head of R1 (sensep to pa)" in out
    assert "rnet_feed_ohm = " in out


@pytest.mark.parametrize("netlist, reason", [
    ("two_resistors.spice", "2 resistors on sensep"),
    ("no_switch.spice", "ends on pa, which has no switch"),
    ("unfinished.spice", "no complete .subckt top"),
    ("missing.spice", "cannot read"),
])
def test_feed_without_r1_in_the_netlist_fails(tmp_path, capsys, netlist, reason):
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0, 2.0, 6.0, "Metal1", 0)])
    code = rules.main([str(path), "--cell", "top", "--feed", "sensep", "--netlist", str(FEED_CASES / netlist)])
    captured = capsys.readouterr()
    assert code == 2
    assert "rnet_feed_ohm" not in captured.out
    assert reason in captured.err


def test_pin_on_the_head_has_no_feed(tmp_path, capsys):
    # the pin box over the head's own metal
    path = feed_layout(tmp_path / "feed.gds", [("sensep", 0, 2.0, -0.9, "Metal1", 0)])
    code, values, lines = feeds(capsys, path, "sensep")
    assert code == 0
    assert values == [0.0]
