from blemra import tech
from blemra.prim import draw
from blemra.prim.mosstack import MosStack


def centred_stack(kind, first, second, centre, y, gate_length):
    """A two-device stack whose shared middle column is centred on x = centre."""
    shape = tech.footprint(first[1], gate_length)
    start = centre - (shape["length"] - tech.PAD / 2)
    return MosStack(kind, [first, second], x=round(start, 3), y=y, gate_length=gate_length)


class CrossPair:
    """A latch of storage nodes q and qb around the supply columns at x = centre.

    The nmos pair [q | qb | low | q | qb] sits on the line y_low and the pmos pair [q | qb | high | q | qb] on
    y_high. Each gate runs as one poly line from nmos to pmos. The right gate (driven by q) is contacted on
    track y_q and the left gate (driven by qb) on track y_qb; each track reaches from its node's vertical wire
    at x_q or x_qb, which runs between the two rows.
    """

    def __init__(self, names, widths, centre, y_low, y_high, y_q, y_qb, x_q, x_qb,
                 nets=("Q", "QB", "VSS", "VDDA"), gate_length=tech.GAT_WIDTH):
        up_left, down_left, up_right, down_right = names
        width_up, width_down = widths
        q, qb, low, high = nets
        self.nets = nets
        self.low = centred_stack("nmos", (down_left, width_down, q, qb, low), (down_right, width_down, low, q, qb),
                                 centre, y_low, gate_length)
        self.high = centred_stack("pmos", (up_left, width_up, q, qb, high), (up_right, width_up, high, q, qb),
                                  centre, y_high, gate_length)
        self.y_q, self.y_qb, self.x_q, self.x_qb = y_q, y_qb, x_q, x_qb
        self.gates = {}
        for side, (lower, upper) in {"left": (down_left, up_left), "right": (down_right, up_right)}.items():
            bottom, top = self.low[lower].gate_box(), self.high[upper].gate_box()
            x0, x1 = min(bottom.left, top.left), max(bottom.right, top.right)
            self.gates[side] = (x0, bottom.top - 0.01, x1, top.bottom + 0.01)

    def pad_x(self, side):
        x0, _, x1, _ = self.gates[side]
        return round((x0 + x1) / 2 / tech.GRID) * tech.GRID

    def draw(self, cell, pcells=True):
        self.low.draw(cell, pcells)
        self.high.draw(cell, pcells)
        for x0, y0, x1, y1 in self.gates.values():
            draw.box(cell, tech.GATPOLY, x0, y0, x1, y1)

        half = tech.M1_WIDTH / 2
        cap = tech.CNT_SIZE / 2 + tech.M1_CNT_ENDCAP
        right, left = self.pad_x("right"), self.pad_x("left")
        draw.poly_contact(cell, right, self.y_q, metal="horizontal")
        draw.poly_contact(cell, left, self.y_qb, metal="horizontal")
        draw.box(cell, tech.METAL1, self.x_q - half, self.y_q - half, right + cap, self.y_q + half)
        draw.box(cell, tech.METAL1, left - cap, self.y_qb - half, self.x_qb + half, self.y_qb + half)

        y_low, y_high = self.low.devices[0].y, self.high.devices[0].y
        for x in (self.x_q, self.x_qb):
            draw.box(cell, tech.METAL1, x - half, y_low + self.low.devices[0].shape["height"] / 2,
                     x + half, y_high + self.high.devices[0].shape["height"] / 2)
        return self
