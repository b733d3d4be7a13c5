import dataclasses

import klayout.db as db

from blemra import tech
from blemra.prim import draw
from blemra.prim.tapring import TapRing, ring as tap_ring

# STRAP COLUMN, in um from its left side
STRAP_COLUMN = 1.40
STRAP_WIDTH = 0.40  # each vertical Metal3 strap
STRAPS = {"VSS": 0.15, "VDDA": 0.85}  # left side of each strap
# the n-tap's NWell keeps NW.d from N+ Activ that a cell holds Act.b / 2 from its side
WELL_TAP = (0.45, 0.95)

# GUARD RING
RING_GAP = 0.60  # from the rows and strap columns to the ring's inner side, for pSD.b and M2.b
RING_WIDTH = tech.PAD


def intervals(values):
    """Sorted, merged (low, high) intervals."""
    merged = []
    for low, high in sorted(values):
        if merged and low <= merged[-1][1] + 1e-9:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return [(round(low, 3), round(high, 3)) for low, high in merged]


@dataclasses.dataclass
class Tiler:
    """Rows and columns of one cell at its pitch, in um.

    Row 0 is drawn as the cell is, row 1 mirrored about its top, and so on, so that neighbouring rows share the
    rail on their common side. A strap column stands at both sides of the array and after every strap_every
    columns. The guard ring lies RING_GAP outside the rows and strap columns.
    """

    width: float
    height: float
    rows: int
    cols: int
    strap_every: int = 4

    def __post_init__(self):
        if self.rows < 2 or self.rows % 2:
            raise ValueError(f"rows must be an even number of at least 2, so that both outer rails are the cell's "
                             f"bottom rail, not {self.rows}")
        if self.cols < 1 or self.strap_every < 1:
            raise ValueError(f"cols and strap_every must be at least 1, not {self.cols} and {self.strap_every}")

    # GEOMETRY
    def strap_boundaries(self):
        """Column boundaries (0 to cols) that hold a strap column."""
        return [b for b in range(self.cols + 1) if b % self.strap_every == 0 or b == self.cols]

    def boundary_x(self, boundary):
        """Left side of whatever stands at a column boundary: a strap column if there is one, else the cell."""
        before = sum(1 for b in self.strap_boundaries() if b < boundary)
        return round(boundary * self.width + before * STRAP_COLUMN, 3)

    def column_x(self, col):
        x = self.boundary_x(col)
        return round(x + STRAP_COLUMN, 3) if col in self.strap_boundaries() else x

    def strap_x(self):
        return [self.boundary_x(b) for b in self.strap_boundaries()]

    @property
    def total_width(self):
        return round(self.boundary_x(self.cols) + STRAP_COLUMN, 3)

    @property
    def total_height(self):
        return round(self.rows * self.height, 3)

    @property
    def margin(self):
        return RING_GAP + RING_WIDTH

    def ring_box(self):
        """The ring's centre line as (x0, y0, x1, y1)."""
        reach = RING_GAP + RING_WIDTH / 2
        return (-reach, -reach, round(self.total_width + reach, 3), round(self.total_height + reach, 3))

    def placement(self, row, col):
        """Origin of the cell in row, col and whether it is mirrored about the x axis."""
        if not (0 <= row < self.rows and 0 <= col < self.cols):
            raise IndexError(f"no cell at row {row}, column {col} in {self.rows} x {self.cols}")
        mirrored = row % 2 == 1
        y = (row + 1) * self.height if mirrored else row * self.height
        return self.column_x(col), round(y, 3), mirrored

    def to_array(self, row, col, x, y):
        """A point of the cell in row, col, in array um."""
        origin_x, origin_y, mirrored = self.placement(row, col)
        return round(origin_x + x, 3), round(origin_y - y if mirrored else origin_y + y, 3)

    def row_span(self, row, low, high):
        """The y interval (low, high) of the cell, in array um, in this row."""
        _, a = self.to_array(row, 0, 0, low)
        _, b = self.to_array(row, 0, 0, high)
        return min(a, b), max(a, b)

    def rails(self, rails):
        """Each rail line of the array once, as (net, y), bottom to top; rails: {net: y in the cell}."""
        found = {}
        for row in range(self.rows):
            for net, y in rails.items():
                found[self.to_array(row, 0, 0, y)[1]] = net
        return sorted(((net, y) for y, net in found.items()), key=lambda item: item[1])

    def port_labels(self, labels, row_ports, column_ports):
        """Top-level labels NAME[i]: (text, metal, x, y). labels: {name: (metal, x, y)} of the cell."""
        placed = []
        for name in row_ports:
            metal, x, y = labels[name]
            placed += [(f"{name}[{row}]", metal, *self.to_array(row, 0, x, y)) for row in range(self.rows)]
        for name in column_ports:
            metal, x, y = labels[name]
            placed += [(f"{name}[{col}]", metal, *self.to_array(0, col, x, y)) for col in range(self.cols)]
        return placed

    # DRAWING
    def draw(self, top, cell, rails, row_ports, column_ports, strap_labels=True):
        """Place cell into top with strap columns, edge cells and the bus labels. rails: {net: (y, tap kind)}.
        A tile that holds the array labels only its own ports, so it leaves column_ports empty and the straps
        unlabelled."""
        layout = top.layout()
        lines = through_lines(cell, self.width, self.height)
        for row in range(self.rows):
            for col in range(self.cols):
                x, y, mirrored = self.placement(row, col)
                top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, y))))

        strap = layout.create_cell(f"{top.name}_strap")
        self.draw_strap(strap, lines, rails)
        for x in self.strap_x():
            top.insert(db.DCellInstArray(strap.cell_index(), db.DTrans(db.DVector(x, 0))))

        for side in ("left", "right"):
            edge = layout.create_cell(f"{top.name}_edge_{side}")
            self.draw_edge(edge, side, lines, rails)
            x = -self.margin if side == "left" else self.total_width
            top.insert(db.DCellInstArray(edge.cell_index(), db.DTrans(db.DVector(x, 0))))

        tap_ring(top, "p", *self.ring_box(), RING_WIDTH)
        bottom = -self.margin
        for metal, low, high in lines["vertical"]:
            for col in range(self.cols):
                left, _ = self.to_array(0, col, low, 0)
                right, _ = self.to_array(0, col, high, 0)
                draw.box(top, tech.METALS[metal], left, bottom, right, 0)

        for text, metal, x, y in self.port_labels(cell_labels(cell), row_ports, column_ports):
            draw.label(top, metal, text, x, y)
        for net, left in STRAPS.items() if strap_labels else ():
            draw.label(top, "Metal3", net, self.strap_x()[0] + left + STRAP_WIDTH / 2, self.total_height / 2)

    def draw_strap(self, strap, lines, rails):
        """One strap column, the whole array high, with its taps, through-lines and Metal3 straps."""
        cell_rails = {net: y for net, (y, _) in rails.items()}
        for row in range(self.rows):
            for metal, low, high in lines["horizontal"]:
                bottom, top = self.row_span(row, low, high)
                draw.box(strap, tech.METALS[metal], 0, bottom, STRAP_COLUMN, top)
        for net, y in self.rails(cell_rails):
            kind = rails[net][1]
            if kind == "p":
                TapRing("p", 0, STRAP_COLUMN, y, abutting=True).draw(strap)
            else:
                TapRing("n", *WELL_TAP, y).draw(strap)
            if net in STRAPS:
                draw.stack_centred(strap, STRAPS[net] + STRAP_WIDTH / 2, y)

        low, high = -self.margin, self.total_height + self.margin
        for net, left in STRAPS.items():
            draw.box(strap, tech.METAL3, left, low, left + STRAP_WIDTH, high)
        # the VSS strap meets the guard ring at both ends, on a Metal2 pad lying along the ring
        for y in (-RING_GAP - RING_WIDTH / 2, self.total_height + RING_GAP + RING_WIDTH / 2):
            draw.stack_centred(strap, STRAPS["VSS"] + STRAP_WIDTH / 2, y, pad_width=0.48, pad_height=RING_WIDTH)

    def draw_edge(self, edge, side, lines, rails):
        """Between the outer strap column and the far side of the ring: the VSS rails run into the ring, and on
        the left the Metal2 lines run out to the ring's outer side."""
        grounds = [rails[net][0] for net in rails if rails[net][1] == "p"]
        for row in range(self.rows):
            for metal, low, high in lines["horizontal"]:
                ground = metal == "Metal1" and any(low <= y <= high for y in grounds)
                if ground or (side == "left" and metal == "Metal2"):
                    bottom, top = self.row_span(row, low, high)
                    draw.box(edge, tech.METALS[metal], 0, bottom, self.margin, top)


def cell_labels(cell):
    """{text: (metal, x, y)} of the labels drawn in cell itself."""
    layout = cell.layout()
    found = {}
    for metal, (number, _) in tech.METALS.items():
        index = layout.find_layer(number, tech.LABEL_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.trans.disp
                found[shape.dtext.string] = (metal, round(position.x, 3), round(position.y, 3))
    return found


def through_lines(cell, width, height):
    """Metal that crosses the cell from side to side: horizontal Metal1 and Metal2 lines as (metal, y0, y1) and
    vertical Metal3 lines as (metal, x0, x1), each present at both opposite sides with the same extent."""
    layout = cell.layout()
    step = 1  # one database unit inside each side
    found = {"horizontal": [], "vertical": []}
    for metal, direction in (("Metal1", "horizontal"), ("Metal2", "horizontal"), ("Metal3", "vertical")):
        index = layout.find_layer(*tech.METALS[metal])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        w, h = round(width / layout.dbu), round(height / layout.dbu)
        if direction == "horizontal":
            strips = [db.Box(0, -h, step, 2 * h), db.Box(w - step, -h, w, 2 * h)]
            spans = [intervals((piece.bbox().bottom * layout.dbu, piece.bbox().top * layout.dbu)
                               for piece in (region & db.Region(strip)).each()) for strip in strips]
        else:
            strips = [db.Box(-w, 0, 2 * w, step), db.Box(-w, h - step, 2 * w, h)]
            spans = [intervals((piece.bbox().left * layout.dbu, piece.bbox().right * layout.dbu)
                               for piece in (region & db.Region(strip)).each()) for strip in strips]
        found[direction] += [(metal, low, high) for low, high in spans[0] if (low, high) in spans[1]]
    return found
