"""Latch-up tie distance and wide-metal spacing of a drawn lsa10 cell."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# GDS layer and datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, section 7.2 (LU.b) and sections 5.16, 5.17 and 5.25 (wide lines)
TIE_DISTANCE_UM = 20.0
TIE_RESOLUTION_UM = 0.01
DISC_SIDES = 128

# Pairs are searched out to this many times the limit, so that a clean layout still shows its
# closest wide-line neighbours as a figure. Wide lines with no neighbour that close pass. A metal
# with no line wide enough for the rule has no layer that the rule applies to, and says so.
SEARCH_FACTOR = 5


@dataclass
class WideRule:
    name: str
    layers: tuple
    width_um: float
    run_um: float
    space_um: float


LOWER_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
WIDE_RULES = (
    WideRule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("M1.f", ("Metal1",), 10.0, 10.0, 0.6),
    WideRule("Mn.e", LOWER_METALS, 0.39, 1.0, 0.24),
    WideRule("Mn.f", LOWER_METALS, 10.0, 10.0, 0.6),
    WideRule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)


@dataclass
class Result:
    rule: str
    status: str
    text: str

    def line(self):
        return f"{self.rule:<7} {self.status:<14} {self.text}"


class LayoutError(Exception):
    pass


class Drawing:
    def __init__(self, path, cell_name=None):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"cannot read {path}: {error}") from None
        if cell_name is not None:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise LayoutError(f"no cell {cell_name} in {path}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise LayoutError(f"{path} has top cells {names}; name one with --cell")
            self.cell = tops[0]
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def to_dbu(self, um):
        return round(um / self.dbu)

    def to_um(self, value):
        return value * self.dbu


# LU.b

def substrate(drawing):
    """N+ active and substrate ties in p-well, derived as in the kit's deck.

    Magic writes no nSD on a MOS, so N+ is every Activ without pSD or nSD:block. Gates stay in,
    as in the deck. P-well is everything outside NWell and PWell:block, less the outline of DigiSub.
    """
    digisub = drawing.region(DIGISUB)
    pwell_cut = drawing.region(NWELL) + drawing.region(PWELL_BLOCK) + (digisub - digisub.sized(-1))
    activ = drawing.region(ACTIV)
    psd = drawing.region(PSD)
    nplus = activ - psd - drawing.region(NSD_BLOCK) - pwell_cut
    ties = (activ & psd) - pwell_cut
    return activ, nplus, ties


def disc(radius):
    """Polygon inscribed in a circle of radius in dbu, so that reach is never overstated."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
                       for k in range(DISC_SIDES)])


def beyond(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disc(radius))


def farthest(nplus, ties, step):
    """Distance in dbu from the farthest point of nplus to its nearest tie, rounded up to step."""
    low, high = 0, math.ceil((nplus + ties).bbox().perimeter() / 2)
    while high - low > step:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lu_b(drawing):
    activ, nplus, ties = substrate(drawing)
    name = drawing.cell.name
    if activ.is_empty():
        return Result("LU.b", "not applicable", f"no Activ in {name}")
    counts = f"N+ areas {nplus.count()}, ties {ties.count()}"
    if nplus.is_empty():
        return Result("LU.b", "FAIL", f"{counts}, nothing to measure (no N+ active outside NWell)")
    if ties.is_empty():
        return Result("LU.b", "FAIL", f"{counts}, no substrate tie for any N+ (limit {TIE_DISTANCE_UM:g} um)")

    limit = drawing.to_dbu(TIE_DISTANCE_UM)
    far = nplus.interacting(beyond(nplus, ties, limit))
    worst = drawing.to_um(farthest(nplus, ties, drawing.to_dbu(TIE_RESOLUTION_UM)))
    text = f"{counts}, farthest N+ {worst:.2f} um from a tie (limit {TIE_DISTANCE_UM:g} um)"
    if far.is_empty():
        return Result("LU.b", "pass", text)
    return Result("LU.b", "FAIL", f"{text}, N+ areas out of reach {far.count()}")


# wide-line spacing

# Width and run are taken as in the kit's deck. A line is wide where a square of the threshold
# width fits inside it, found by sizing the layer down and up by half the width, so exactly the
# threshold is not wide. The run is the projection of the neighbour's edge onto the wide part's
# edge, and it must exceed the threshold by at least one database unit.

def wide_pairs(drawing, rule, layer_name):
    metal = drawing.region(METALS[layer_name])
    lines = metal - drawing.region(IND) if layer_name == "TopMetal2" else metal
    half = drawing.to_dbu(rule.width_um / 2)
    wide = lines.sized(-half).sized(half)
    window = drawing.to_dbu(SEARCH_FACTOR * rule.space_um)
    run = drawing.to_dbu(rule.run_um) + 1

    # The kit's shielded check counts a wide line's own edges as a shield and so never reports two
    # wide lines facing each other. We search unshielded and drop the pairs whose gap holds other
    # metal, shrunk by one unit so that the two lines bounding a gap do not count.
    found = metal.separation_check(wide, window, False, db.Region.Projection, None, run, None, False)
    found = found.not_interacting(metal.sized(-1))

    # the pair of two wide lines comes twice, once from each side
    pairs = {frozenset((pair.first, pair.second)): pair for pair in found.each()}
    return wide.count(), list(pairs.values())


def check_wide(drawing, rule):
    name = drawing.cell.name
    present = [layer for layer in rule.layers if not drawing.region(METALS[layer]).is_empty()]
    if not present:
        return Result(rule.name, "not applicable", f"no {' or '.join(rule.layers)} in {name}")

    lines = 0
    shapes = 0
    measured = []
    for layer in present:
        count, pairs = wide_pairs(drawing, rule, layer)
        lines += count
        shapes += drawing.region(METALS[layer]).count()
        measured += [(layer, pair) for pair in pairs]
    counts = f"wide lines {lines}, pairs {len(measured)}"
    layers = " or ".join(present)
    if lines == 0:
        return Result(rule.name, "not applicable",
                      f"{counts}, no {layers} line wider than {rule.width_um:g} um among {shapes} shapes")
    if not measured:
        return Result(rule.name, "pass",
                      f"{counts}, no neighbour within {SEARCH_FACTOR * rule.space_um:g} um "
                      f"over a run above {rule.run_um:g} um (limit {rule.space_um:g} um)")

    layer, pair = min(measured, key=lambda item: (item[1].distance(), -item[1].first.length()))
    space = drawing.to_um(pair.distance())
    run = drawing.to_um(min(pair.first.length(), pair.second.length()))
    text = f"{counts}, closest {space:.3f} um over a {run:.2f} um run on {layer} (limit {rule.space_um:g} um)"
    return Result(rule.name, "pass" if pair.distance() >= drawing.to_dbu(rule.space_um) else "FAIL", text)


def check(drawing):
    return [check_lu_b(drawing)] + [check_wide(drawing, rule) for rule in WIDE_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lsa10.layout_rules",
                                     description="LU.b and wide-metal spacing on an SG13G2 GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, the single top cell by default")
    args = parser.parse_args(argv)

    try:
        drawing = Drawing(args.gds, args.cell)
    except LayoutError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 2

    results = check(drawing)
    for result in results:
        print(result.line())
    failed = [result.rule for result in results if result.status == "FAIL"]
    print(f"layout rules on {drawing.cell.name}: " + (f"FAIL ({', '.join(failed)})" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
