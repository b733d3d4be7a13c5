import dataclasses
from pathlib import Path

import klayout.db as db

from blemra import tech


class CoverageError(Exception):
    """A layout that can't be judged: a missing, empty or unreadable GDS, or a cell without rules."""


@dataclasses.dataclass(frozen=True)
class Rules:
    tile_ring: bool  # a closed p-tap ring encloses every diffusion
    well_rings: bool  # each n-well outside the core's ring is enclosed by a closed n-tap ring
    straps: int  # Metal3 supply straps that run from the core's ring to itself, bottom to top


# Each strap column of a tile holds a VSS and a VDDA strap, and the 8 columns of the core have three strap
# columns (both sides and the middle). A lone cell carries its taps in its rails and has no ring.
RULES = {
    "cell11t": Rules(tile_ring=False, well_rings=False, straps=0),
    "core8x8": Rules(tile_ring=True, well_rings=False, straps=6),
    "colper": Rules(tile_ring=False, well_rings=True, straps=0),
    "pswitch": Rules(tile_ring=False, well_rings=True, straps=0),
    "arr8x8": Rules(tile_ring=True, well_rings=True, straps=6),
}


@dataclasses.dataclass
class Report:
    cell: str
    violations: list  # (kind, text)
    counts: dict

    @property
    def passed(self):
        return not self.violations

    def lines(self):
        found = [f"coverage {self.cell}: {kind} {text}" for kind, text in self.violations]
        counts = self.counts
        found.append(f"coverage {self.cell}: {counts['nmos']} nmos and {counts['pmos']} pmos diffusions, "
                     f"{plural(counts['rings'], 'closed ring')}, {plural(counts['straps'], 'strap')} from ring to "
                     f"ring; {plural(len(self.violations), 'violation')}")
        return found


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


# READING
def read(path, cell_name=None):
    """The layout and its top cell, or CoverageError with the reason."""
    path = Path(path)
    if not path.is_file():
        raise CoverageError(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise CoverageError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CoverageError(f"{path} can't be read as a layout: {str(error).splitlines()[0]}")
    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise CoverageError(f"{path} holds no cell")
    if cell_name is None:
        if len(tops) != 1:
            raise CoverageError(f"{path} has {len(tops)} top cells ({', '.join(sorted(tops))}); name one with --cell")
        cell_name = tops[0]
    top = layout.cell(cell_name)
    if top is None:
        raise CoverageError(f"{path} has no cell {cell_name}; its top cells are {', '.join(sorted(tops))}")
    return layout, top


def rules_for(name):
    if name not in RULES:
        raise CoverageError(f"no coverage rules for cell {name}; the cells with rules are {', '.join(RULES)}")
    return RULES[name]


# GEOMETRY
def um(value, layout):
    return round(value * layout.dbu, 3)


def place(box, layout):
    return f"({um(box.center().x, layout)}, {um(box.center().y, layout)}) um"


def span(box, layout):
    return f"({um(box.left, layout)}, {um(box.bottom, layout)}) to ({um(box.right, layout)}, {um(box.top, layout)}) um"


def closed_rings(taps):
    """Tap pieces with at least one hole, each as (piece, its holes as a region)."""
    found = []
    for piece in taps.each():
        if piece.holes():
            found.append((piece, db.Region([db.Polygon(list(piece.each_point_hole(h))) for h in range(piece.holes())])))
    return found


# CHECK
def check(layout, top, rules):
    """Guard rings and strap continuity of one cell. Returns a Report."""
    def layer(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()

    activ, poly, well, psd = layer(tech.ACTIV), layer(tech.GATPOLY), layer(tech.NWELL), layer(tech.PSD)
    cont, metal1, via1, metal2, via2, metal3 = (layer(spec) for spec in (tech.CONT, tech.METAL1, tech.VIA1,
                                                                             tech.METAL2, tech.VIA2, tech.METAL3))
    violations = []

    # DIFFUSIONS AND TIES
    diffusions = activ.interacting(poly)
    nmos = diffusions.outside(well)
    pmos = diffusions.inside(well)
    ties = activ.not_interacting(poly).interacting(cont)
    ptaps = ties.outside(well).inside(psd)
    ntaps = ties.inside(well).outside(psd)
    wells = list(well.each())

    # GUARD RINGS
    prings = closed_rings(ptaps)
    nrings = closed_rings(ntaps)
    if rules.tile_ring:
        outside = [diffusions.not_inside(holes) for _, holes in prings]
        if not prings or all(not part.is_empty() for part in outside):
            left = min(outside, key=lambda part: part.count()) if outside else diffusions
            first = min(left.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
            largest = max(ptaps.each(), key=lambda p: p.bbox().area(), default=None)
            text = (f"at {place(first.bbox(), layout)}: {left.count()} of {diffusions.count()} diffusions lie "
                    f"outside every closed p-tap ring")
            if largest is not None and not largest.holes():
                text += f"; the largest p-tap piece spans {span(largest.bbox(), layout)} and is open"
            violations.append(("open tile ring", text))

    inner = [(piece, holes) for piece, holes in prings
             if not any(other is not piece and db.Region(other).inside(holes).count() for other, _ in prings)]
    core = max(inner, key=lambda ring: diffusions.inside(ring[1]).count(), default=None)
    if rules.well_rings:
        for piece in wells:
            own = db.Region(piece)
            inside = pmos.inside(own)
            if inside.is_empty() or (core is not None and not own.inside(core[1]).is_empty()):
                continue
            enclosed = [inside.not_inside(holes) for ring, holes in nrings if not db.Region(ring).inside(own).is_empty()]
            if not any(part.is_empty() for part in enclosed):
                violations.append(("open well ring", f"at {place(piece.bbox(), layout)}: the n-well spanning "
                                   f"{span(piece.bbox(), layout)} holds {plural(inside.count(), 'pmos diffusion')} that no "
                                   f"closed n-tap ring of its own encloses"))

    # STRAPS
    whole = 0
    if rules.straps:
        whole = strap_check(layout, core, ties, cont, metal1, via1, metal2, via2, metal3, rules.straps, violations)

    counts = {"nmos": nmos.count(), "pmos": pmos.count(), "rings": len(prings) + len(nrings), "straps": whole}
    return Report(top.name, violations, counts)


def strap_check(layout, core, ties, cont, metal1, via1, metal2, via2, metal3, expected, violations):
    """Supply straps are the Metal3 pieces joined to a tie through one via stack. Each one that reaches the
    core's ring must be one shape from its bottom side to its top side. Returns how many are."""
    if core is None:
        violations.append(("missing strap", f"no closed p-tap ring around the core, so none of the {expected} "
                                            f"straps runs from ring to ring"))
        return 0
    ring, holes = core
    outer, hole = ring.bbox(), holes.bbox()
    bottom = db.Region(db.Box(outer.left, outer.bottom, outer.right, hole.bottom))
    top = db.Region(db.Box(outer.left, hole.top, outer.right, outer.top))

    rails = metal1.interacting(cont.interacting(ties))
    pads = metal2.interacting(via1.interacting(rails))
    supply = metal3.interacting(via2.interacting(pads)) & db.Region(outer)
    whole = 0
    for piece in sorted(supply.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        low, high = not db.Region(piece).interacting(bottom).is_empty(), not db.Region(piece).interacting(top).is_empty()
        box = piece.bbox()
        x = um(box.center().x, layout)
        if low and high:
            whole += 1
        elif low:
            violations.append(("broken strap", f"at x = {x} um: Metal3 from the bottom of the ring ends at "
                                               f"y = {um(box.top, layout)} um, short of its top"))
        elif high:
            violations.append(("broken strap", f"at x = {x} um: Metal3 from the top of the ring ends at "
                                               f"y = {um(box.bottom, layout)} um, short of its bottom"))
    if whole != expected:
        runs = "runs" if whole == 1 else "run"
        violations.append(("missing strap", f"in the ring spanning {span(outer, layout)}: "
                                            f"{plural(whole, 'supply strap')} {runs} from ring to ring, {expected} expected"))
    return whole


def main(path, cell_name=None):
    """Lines to print and whether the cell passed; CoverageError when it can't be judged."""
    layout, top = read(path, cell_name)
    report = check(layout, top, rules_for(top.name))
    return report.lines(), report.passed
