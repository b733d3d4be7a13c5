import math

import klayout.db as db

from blemra import tech
from blemra.prim import draw


def snap(value, grid=tech.GRID):
    """Round down to the kit's drawing grid, so that spacing never shrinks below what was computed. Rounding
    towards zero instead would bring two contacts on either side of 0 one grid step closer."""
    return round(math.floor(value / grid + 1e-6) * grid, 3)


def spread(low, high, end=tech.CNT_ACT_ENCLOSURE):
    """Centres of contacts along a tap from low to high, evenly with at least Cnt.b between them and end
    (Cnt.c by default) from the ends."""
    inner = high - low - 2 * end
    pitch = tech.CNT_SIZE + tech.CNT_SPACE
    count = max(1, int((inner + tech.CNT_SPACE) / pitch + 1e-9))
    if count == 1:
        return [snap((low + high) / 2)]
    gap = (inner - count * tech.CNT_SIZE) / (count - 1)
    first = low + end + tech.CNT_SIZE / 2
    return [snap(first + index * (tech.CNT_SIZE + gap)) for index in range(count)]


class TapRing:
    """A tap of Activ with a row of contacts under Metal1, centred on the line y from x0 to x1.

    kind "p" is a substrate tie (P+, inside pSD); kind "n" is a well tie (N+), and the tap draws the NWell that
    encloses it by NW.e. A tap that abuts the same tap of a neighbouring cell keeps its contacts half of Cnt.b
    from its ends, so that contacts meeting across the side are Cnt.b apart.
    """

    HEIGHT = tech.PAD

    def __init__(self, kind, x0, x1, y, abutting=False):
        if kind not in ("p", "n"):
            raise ValueError(f"kind must be 'p' or 'n', not {kind!r}")
        if x1 - x0 < tech.PAD - 1e-9:
            raise ValueError(f"a tap needs at least {tech.PAD} um of length, not {x1 - x0:.3f}")
        self.kind, self.x0, self.x1, self.y = kind, x0, x1, y
        self.end = max(tech.CNT_ACT_ENCLOSURE, tech.CNT_SPACE / 2) if abutting else tech.CNT_ACT_ENCLOSURE

    def contacts(self):
        return spread(self.x0, self.x1, self.end)

    def draw(self, cell):
        half = self.HEIGHT / 2
        draw.box(cell, tech.ACTIV, self.x0, self.y - half, self.x1, self.y + half)
        for x in self.contacts():
            draw.square(cell, tech.CONT, x, self.y, tech.CNT_SIZE)
        draw.box(cell, tech.METAL1, self.x0, self.y - tech.M1_WIDTH / 2, self.x1, self.y + tech.M1_WIDTH / 2)
        if self.kind == "p":
            grow = tech.PSD_PACT_ENCLOSURE
            draw.box(cell, tech.PSD, self.x0 - grow, self.y - half - grow, self.x1 + grow, self.y + half + grow)
        else:
            grow = tech.NW_TIE_ENCLOSURE
            draw.box(cell, tech.NWELL, self.x0 - grow, self.y - half - grow, self.x1 + grow, self.y + half + grow)
        return self


def ring_contacts(x0, y0, x1, y1, width):
    """Contact centres of a closed ring whose centre line is the box x0, y0, x1, y1."""
    half = width / 2
    across = spread(x0 - half, x1 + half)
    up = spread(y0 - half, y1 + half)[1:-1]
    return ([(x, y0) for x in across] + [(x, y1) for x in across]
            + [(x0, y) for y in up] + [(x1, y) for y in up])


def ring(cell, kind, x0, y0, x1, y1, width=tech.PAD):
    """A closed guard ring of taps whose centre line is the box x0, y0, x1, y1: Activ, contacts and Metal1 all
    round, in pSD for kind "p" and in an NWell ring for kind "n"."""
    if kind not in ("p", "n"):
        raise ValueError(f"kind must be 'p' or 'n', not {kind!r}")
    if width < tech.PAD - 1e-9:
        raise ValueError(f"a ring needs at least {tech.PAD} um of width, not {width}")
    if x1 - x0 < width + tech.ACT_SPACE or y1 - y0 < width + tech.ACT_SPACE:
        raise ValueError(f"a ring of {x1 - x0:.3f} x {y1 - y0:.3f} um leaves no room inside")
    half = width / 2

    def band(spec, grow):
        outer = db.DBox(x0 - half - grow, y0 - half - grow, x1 + half + grow, y1 + half + grow)
        inner = db.DBox(x0 + half + grow, y0 + half + grow, x1 - half - grow, y1 - half - grow)
        unit = cell.layout().dbu
        shape = db.Region(outer.to_itype(unit)) - db.Region(inner.to_itype(unit))
        cell.shapes(draw.layer(cell, spec)).insert(shape)

    band(tech.ACTIV, 0)
    band(tech.METAL1, 0)
    if kind == "p":
        band(tech.PSD, tech.PSD_PACT_ENCLOSURE)
    else:
        band(tech.NWELL, tech.NW_TIE_ENCLOSURE)
    for x, y in ring_contacts(x0, y0, x1, y1, width):
        draw.square(cell, tech.CONT, x, y, tech.CNT_SIZE)
