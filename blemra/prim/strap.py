from blemra import tech
from blemra.prim import draw
from blemra.prim.tapring import TapRing


class Strap:
    """A horizontal Metal1 rail of the given width centred on y, from x0 to x1, with a tap under part of it.

    tap: None, or (kind, x0, x1) for a TapRing under the rail, or (kind, x0, x1, True) for one that abuts the
    same tap of a neighbouring cell.
    """

    def __init__(self, net, x0, x1, y, width=0.34, tap=None):
        if width < tech.M1_WIDTH:
            raise ValueError(f"a rail must be at least M1.a = {tech.M1_WIDTH} um wide, not {width}")
        if tap is not None and width < tech.CNT_SIZE + 2 * tech.M1_CNT_ENDCAP:
            raise ValueError("a tapped rail must cover its contacts with the M1.c1 endcap")
        self.net, self.x0, self.x1, self.y, self.width = net, x0, x1, y, width
        self.tap = TapRing(tap[0], tap[1], tap[2], y, *tap[3:]) if tap else None

    @property
    def top(self):
        return self.y + self.width / 2

    @property
    def bottom(self):
        return self.y - self.width / 2

    def draw(self, cell, label=True):
        draw.box(cell, tech.METAL1, self.x0, self.bottom, self.x1, self.top)
        if self.tap:
            self.tap.draw(cell)
        if label:
            draw.label(cell, "Metal1", self.net, (self.x0 + self.x1) / 2, self.y)
        return self
