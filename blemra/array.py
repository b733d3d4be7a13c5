import klayout.db as db

from blemra import tech
from blemra.cells import cell11t, colper, pswitch
from blemra.prim import Tiler, draw
from blemra.prim.tapring import ring as tap_ring
from blemra.prim.tiler import RING_WIDTH, STRAP_COLUMN, STRAP_WIDTH, STRAPS, through_lines

ROWS = (8,)
COLS = (8,)
ROW_PORTS = ("WL", "RWL")
COLUMN_PORTS = ("BL", "BLB", "RBL")


def name(rows, cols, header=False):
    return f"{'arr' if header else 'core'}{rows}x{cols}"


def supported(cell, rows, cols):
    """None, or why this array is refused."""
    if cell != "cell11t":
        return f"no array of {cell!r}; this release tiles cell11t only"
    if rows not in ROWS or cols not in COLS:
        return (f"{rows} rows by {cols} columns is not built in this release; "
                f"only {ROWS[0]} by {COLS[0]} (the 8x8 tile) is")
    return None


def place_core(layout, widths, rows, cols, top, column_ports, strap_labels=True):
    """rows x cols of cell11t with strap columns and the guard ring, drawn into top. Returns the bitcell, its
    plan and the Tiler."""
    cell = layout.create_cell("cell11t")
    plan = cell11t.build(cell, widths)
    tiler = Tiler(plan.width, plan.height, rows, cols)
    tiler.draw(top, cell, {"VSS": (0.0, "p"), "VDDA": (plan.height, "n")}, ROW_PORTS, column_ports, strap_labels)
    return cell, plan, tiler


def build_core(layout, widths, rows, cols):
    """The cell core. Returns the top cell."""
    top = layout.create_cell(name(rows, cols))
    place_core(layout, widths, rows, cols, top, COLUMN_PORTS)
    return top


# TILE
# arr8x8 from the bottom: the periphery row, the core with its own ring, the VDDA bus and the supply switch,
# all inside an outer p-tap ring. The VDD riser runs up the right side between the core's ring and the outer one.
ROW_GAP = 1.0  # core ring to the periphery row
SWITCH_GAP = 0.6  # core ring to the VDDA bus and the supply switch above it
OUTER_GAP = 0.6  # anything inside to the outer ring
RISER = 1.0  # VDD riser, Metal3
VIA_STEP = 0.55  # via stacks along a join, their Metal2 pads M2.b apart


def stacks_along(top, x0, x1, y):
    """Via1 and Via2 stacks on y from x0 to x1, joining Metal1, Metal2 and Metal3 there."""
    for x in steps(x0, x1):
        draw.stack_centred(top, x, y)


def steps(low, high, reach=0.24):
    """Centres VIA_STEP apart between low and high, reach inside both ends, at least one."""
    count = max(1, int((high - low - 2 * reach) / VIA_STEP + 1e-9) + 1)
    first = (low + high) / 2 - (count - 1) * VIA_STEP / 2
    return [round(first + index * VIA_STEP, 3) for index in range(count)]


def via2_up(top, x, y0, y1):
    """Via2 on x from y0 to y1, between a Metal3 line and a Metal2 plate that already cover them."""
    for y in steps(y0, y1, tech.VIA_SIZE / 2 + tech.VIA_ENDCAP):
        draw.square(top, tech.VIA2, x, y, tech.VIA_SIZE)


def build_tile(layout, widths, periphery, rows, cols):
    """The tile: the core, a colper under each column and the supply switch. Returns the top cell."""
    top = layout.create_cell(name(rows, cols, header=True))
    cell, plan, tiler = place_core(layout, widths, rows, cols, top, (), strap_labels=False)
    margin, right, height = tiler.margin, tiler.total_width, tiler.total_height
    cell_lines = through_lines(cell, plan.width, plan.height)

    # PERIPHERY ROW
    column = layout.create_cell("colper")
    below = colper.build(column, widths, periphery["colper"])
    base = round(-margin - ROW_GAP - below.height, 3)
    for col in range(cols):
        top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(db.DVector(tiler.column_x(col), base))))
    for metal, low, high in cell_lines["vertical"]:
        for col in range(cols):
            x = tiler.column_x(col)
            draw.box(top, tech.METALS[metal], x + low, base + below.height, x + high, -margin)
    spans = through_lines(column, plan.width, below.height)["horizontal"]
    for x in tiler.strap_x():
        for metal, low, high in spans:
            draw.box(top, tech.METALS[metal], x, base + low, x + STRAP_COLUMN, base + high)

    def row_line(net):
        metal = "Metal2" if net == "PRE_N" else "Metal1"
        y = below.rails[net]
        for found, low, high in spans:
            if found == metal and low - 1e-9 <= y <= high + 1e-9:
                return tech.METALS[metal], round(base + low, 3), round(base + high, 3)
        raise ValueError(f"colper's {net} line does not cross the cell")

    # SUPPLY SWITCH
    switch = layout.create_cell("pswitch")
    above = pswitch.build(switch, periphery["pswitch"])
    bus_low = round(height + margin + SWITCH_GAP, 3)
    riser = round(right + margin + OUTER_GAP, 3)
    switch_x = round(riser - OUTER_GAP - above.width, 3)
    top.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DVector(switch_x, bus_low))))

    def pin(net):
        _, (x0, y0, x1, y1) = above.pins[net]
        return round(switch_x + x0, 3), round(bus_low + y0, 3), round(switch_x + x1, 3), round(bus_low + y1, 3)

    # VDDA BUS
    # The switch's VDDA bar grows into a bus over every VDDA strap of the core, and each strap climbs to it.
    _, bar_low, _, bar_high = pin("VDDA")
    straps = [round(x + STRAPS["VDDA"], 3) for x in tiler.strap_x()]
    draw.box(top, tech.METAL2, min(straps[0], switch_x), bar_low, max(straps[-1] + STRAP_WIDTH, switch_x + above.width),
             bar_high)
    for x in straps:
        draw.box(top, tech.METAL3, x, height + margin - tech.GRID, x + STRAP_WIDTH, bar_high)
        via2_up(top, x + STRAP_WIDTH / 2, bar_low, bar_high)

    # OUTER RING
    ring_x0 = round(-margin - OUTER_GAP - RING_WIDTH / 2, 3)
    ring_x1 = round(riser + RISER + OUTER_GAP + RING_WIDTH / 2, 3)
    ring_y0 = round(base - OUTER_GAP - RING_WIDTH / 2, 3)
    ring_y1 = round(bus_low + above.height + OUTER_GAP + RING_WIDTH / 2, 3)
    tap_ring(top, "p", ring_x0, ring_y0, ring_x1, ring_y1, RING_WIDTH)
    outside = {"left": ring_x0 - RING_WIDTH / 2, "right": ring_x1 + RING_WIDTH / 2,
               "bottom": ring_y0 - RING_WIDTH / 2, "top": ring_y1 + RING_WIDTH / 2}

    # VDD RISER
    # Metal3 up the right side from the periphery's VDD rail to the switch's, on Via1 and Via2 stacks at both ends.
    metal, low, high = row_line("VDD")
    _, vdd_low, _, vdd_high = pin("VDD")
    draw.box(top, metal, right, low, riser + RISER, high)
    draw.box(top, tech.METAL1, switch_x + above.width - tech.GRID, vdd_low, riser + RISER, vdd_high)
    draw.box(top, tech.METAL3, riser, (low + high) / 2 - 0.24, riser + RISER, (vdd_low + vdd_high) / 2 + 0.24)
    for y in ((low + high) / 2, (vdd_low + vdd_high) / 2):
        stacks_along(top, riser, riser + RISER, y)

    # VSS
    # Every rail of the core, the periphery's VSS rail and the switch's VSS rail join the outer ring on Metal1.
    half = tech.M1_WIDTH
    for net, y in tiler.rails({"VSS": 0.0, "VDDA": plan.height}):
        if net == "VSS":
            draw.box(top, tech.METAL1, outside["left"], y - half, -margin + tech.GRID, y + half)
            draw.box(top, tech.METAL1, right + margin - tech.GRID, y - half, outside["right"], y + half)
    metal, low, high = row_line("VSS")
    draw.box(top, metal, outside["left"], low, 0, high)
    draw.box(top, metal, right, low, outside["right"], high)
    x0, vss_low, x1, vss_high = pin("VSS")
    draw.box(top, tech.METAL1, x0, vss_low, x1, ring_y1)

    # PORTS
    # Row ports leave across the left side, column ports across the bottom, and the switch's across the top.
    for metal, low, high in cell_lines["horizontal"]:
        if metal == "Metal2":
            for row in range(rows):
                y0, y1 = tiler.row_span(row, low, high)
                draw.box(top, tech.METAL2, outside["left"], y0, -margin + tech.GRID, y1)
    metal, low, high = row_line("PRE_N")
    draw.box(top, metal, outside["left"], low, 0, high)
    draw.label(top, "Metal2", "PRE_N", (outside["left"] - margin) / 2, (low + high) / 2)
    for col in range(cols):
        for net in ("DIN", "DOUT"):
            x = tiler.column_x(col) + below.lines[net]
            draw.box(top, tech.METAL3, x - tech.MN_WIDTH / 2, outside["bottom"], x + tech.MN_WIDTH / 2, base + tech.GRID)
            draw.label(top, "Metal3", f"{net}[{col}]", x, (outside["bottom"] + base) / 2)
    for net in ("SLEEP", "VRET"):
        x0, _, x1, y1 = pin(net)
        draw.box(top, tech.METAL3, x0, y1 - tech.GRID, x1, outside["top"])
        draw.label(top, "Metal3", net, (x0 + x1) / 2, (y1 + outside["top"]) / 2)
    draw.label(top, "Metal3", "VDD", riser + RISER / 2, height / 2)
    draw.label(top, "Metal1", "VSS", (ring_x0 + ring_x1) / 2, ring_y0)
    return top
