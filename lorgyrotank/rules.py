import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import cputime

# layers of the kit's KLayout DRC deck (drawing purpose unless named)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

LATCHUP_TIE_UM = 20.0
CIRCLE_POINTS = 256
TOLERANCE_UM = 0.001


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    width: float
    run: float
    space: float


METAL_LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

WIDE_RULES = (
    WideRule("M1.e", METAL_LAYERS["Metal1"], 0.3, 1.0, 0.22),
    WideRule("M1.f", METAL_LAYERS["Metal1"], 10.0, 10.0, 0.6),
    *(WideRule(f"M{n}.e", METAL_LAYERS[f"Metal{n}"], 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(WideRule(f"M{n}.f", METAL_LAYERS[f"Metal{n}"], 10.0, 10.0, 0.6) for n in range(2, 6)),
    WideRule("TM2.bR", METAL_LAYERS["TopMetal2"], 5.0, 50.0, 5.0),
)


class RulesError(ValueError):
    pass


@dataclass(frozen=True)
class Finding:
    value: float
    rule: str
    where: tuple


# reading

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable layout ({error})") from None
    if not layout.has_cell(cell_name):
        names = sorted(cell.name for cell in layout.each_cell())
        raise RulesError(f"{path}: no cell {cell_name} (cells: {', '.join(names) or 'none'})")
    return layout, layout.cell(cell_name)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def _um(layout, value):
    return value * layout.dbu


def _dbu(layout, value):
    return int(round(value / layout.dbu))


def _centre(layout, box):
    centre = box.center()
    return round(_um(layout, centre.x), 3), round(_um(layout, centre.y), 3)


# LU.b

def latchup_regions(layout, cell):
    """N+ area outside NWell and the substrate ties, derived as the kit's deck does."""
    chip = db.Region(cell.bbox())
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL) - digisub_gap

    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def _disk(radius):
    # vertices on the circle, so a reach is short by at most radius * (1 - cos(pi / CIRCLE_POINTS))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def _uncovered(area, ties, radius):
    if radius <= 0:
        return area - ties
    return area - ties.minkowski_sum(_disk(radius))


def latchup_distance(layout, cell):
    nplus, ties = latchup_regions(layout, cell)
    if nplus.is_empty():
        raise RulesError(f"{cell.name}: no N+ area outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RulesError(f"{cell.name}: N+ area outside NWell at {_centre(layout, nplus.bbox())} "
                         f"but no substrate tie")

    low = 0
    high = int(math.ceil((nplus.bbox() + ties.bbox()).enlarged(1, 1).perimeter() / 2))
    step = max(1, _dbu(layout, TOLERANCE_UM))
    while high - low > step:
        middle = (low + high) // 2
        if _uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = _uncovered(nplus, ties, low)
    where = _centre(layout, farthest.bbox()) if not farthest.is_empty() else _centre(layout, nplus.bbox())
    return Finding(_um(layout, high), "LU.b", where)


# wide-line spacing

def wide_part(layout, metal, rule):
    half = _dbu(layout, rule.width / 2)
    return metal.sized(-half).sized(half)


def smallest_wide_space(layout, cell, rule):
    metal = region(layout, cell, rule.layer)
    if metal.is_empty():
        return None
    source = metal - region(layout, cell, IND) if rule.name.startswith("TM2") else metal
    wide = wide_part(layout, source, rule)
    if wide.is_empty():
        return None

    reach = _dbu(layout, rule.space + 1.0)
    limit = _dbu(layout, rule.space) + 2 * max(cell.bbox().width(), cell.bbox().height())
    min_run = _dbu(layout, rule.run) + 1
    while True:
        # shielding is off: with it, a wide line's own edge hides the neighbour when both lines are
        # wide, and the kit's deck, which keeps it on, misses such a space
        pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, min_run, None, False)
        if not pairs.is_empty():
            break
        if reach >= limit:
            return None
        reach *= 2

    nearest = min(pairs.each(), key=lambda pair: pair.distance())
    return Finding(_um(layout, nearest.distance()) - rule.space, rule.name, _centre(layout, nearest.bbox()))


def wide_space_margin(layout, cell):
    findings = [finding for rule in WIDE_RULES
                if (finding := smallest_wide_space(layout, cell, rule)) is not None]
    if not findings:
        raise RulesError(f"{cell.name}: no space beside a wide line on Metal1 to Metal5 or TopMetal2")
    return min(findings, key=lambda finding: finding.value)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lorgyrotank.rules GDS CELL", file=sys.stderr)
        return 2
    try:
        layout, cell = load(*argv)
        latchup = latchup_distance(layout, cell)
        spacing = wide_space_margin(layout, cell)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_um = {latchup.value:.3f}")
    print(f"wide_space_margin_um = {spacing.value:.3f}")
    print(f"rules: farthest N+ from a tie at {latchup.where}, limit {LATCHUP_TIE_UM} um", file=sys.stderr)
    print(f"rules: smallest wide-line margin by {spacing.rule} at {spacing.where}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(cputime.timed(main))
