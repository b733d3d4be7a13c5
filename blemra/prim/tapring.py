from blemra import tech
from blemra.prim import draw


def snap(value, grid=tech.GRID):
    """Round down to the kit's drawing grid, so that spacing never shrinks below what was computed."""
    return round(int(value / grid + 1e-6) * grid, 3)


class TapRing:
    """A tap of Activ with a row of contacts under Metal1, centred on the line y from x0 to x1.

    kind "p" is a substrate tie (P+, inside pSD); kind "n" is a well tie (N+), and the tap draws the NWell that
    encloses it by NW.e.
    """

    HEIGHT = tech.PAD

    def __init__(self, kind, x0, x1, y):
        if kind not in ("p", "n"):
            raise ValueError(f"kind must be 'p' or 'n', not {kind!r}")
        if x1 - x0 < tech.PAD - 1e-9:
            raise ValueError(f"a tap needs at least {tech.PAD} um of length, not {x1 - x0:.3f}")
        self.kind, self.x0, self.x1, self.y = kind, x0, x1, y

    def contacts(self):
        """Centres of the contacts, spread evenly with at least Cnt.b between them and Cnt.c from the ends."""
        inner = self.x1 - self.x0 - 2 * tech.CNT_ACT_ENCLOSURE
        pitch = tech.CNT_SIZE + tech.CNT_SPACE
        count = max(1, int((inner + tech.CNT_SPACE) / pitch + 1e-9))
        spread = (inner - count * tech.CNT_SIZE) / max(count - 1, 1)
        first = self.x0 + tech.CNT_ACT_ENCLOSURE + tech.CNT_SIZE / 2
        if count == 1:
            return [snap((self.x0 + self.x1) / 2)]
        return [snap(first + index * (tech.CNT_SIZE + spread)) for index in range(count)]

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
