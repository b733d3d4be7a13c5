import dataclasses
import math

from blemra import tech
from blemra.prim import CrossPair, MosStack, Strap, TapRing
from blemra.prim import draw

RAIL = 0.34  # Metal1 rail width, half of it inside the cell
EDGE = tech.ACT_SPACE / 2  # Activ to the cell's left and right edges
STACK_PAD = (0.30, 0.48)  # Metal2 pad under a Via1-Via2 stack, meets M2.d
LANDING = (0.32, tech.VIA_SIZE + 2 * tech.VIA_ENDCAP)  # Metal1 under a wordline Via1, meets M1.d
STACK_M1 = (0.21, 0.43)  # Metal1 under a bitline stack, meets M1.d
GATE_CLEARANCE = 0.29  # row R's top to a gate contact's centre


def up(value):
    return math.ceil(round(value / tech.GRID, 6)) * tech.GRID


def read_stack(widths, x, y):
    """M11 and M9 in row R, sharing N where their widths are equal."""
    return MosStack("nmos", [("M11", widths["M11"], "RBL", "RWL", "N"), ("M9", widths["M9"], "N", "G9", "VSS")], x=x, y=y)


@dataclasses.dataclass
class Plan:
    width: float
    height: float
    centre: float
    rows: dict
    levels: dict


def plan(widths, gate_length=tech.GAT_WIDTH):
    """Every device position and routing level, in um, from the eight widths."""
    shape = {name: tech.footprint(width, gate_length) for name, width in widths.items()}
    half = {name: shape[name]["height"] / 2 for name in shape}

    # ROW R: the read stack
    tallest_r = max(widths["M8"], widths["M9"], widths["M11"])
    padded_r = max(half["M8"], half["M9"], half["M11"])
    rail_top = RAIL / 2
    tap_top = tech.PAD / 2
    via_r = 0.05  # stack vias sit this far above the row's centre line
    stack_m1 = STACK_M1[1] / 2
    bridge_low = rail_top + tech.M1_SPACE + LANDING[1] / 2
    # the N bridge clears the Metal2 under the stack vias above it by M2.b
    clear = tech.MN_WIDTH / 2 + tech.MN_SPACE + tech.VIA_SIZE / 2 + tech.VIA_ENDCAP - via_r
    y_r = up(max(tap_top + tech.PSD_PACT_ENCLOSURE + tech.PSD_NGATE_SPACE + tallest_r / 2,
                 tap_top + tech.GAT_ACT_SPACE + tech.GAT_ENDCAP + tallest_r / 2,
                 bridge_low + clear))
    top_r = y_r + padded_r
    bridge = round(y_r - clear, 3)
    # a gate contact above row R clears its device's source and drain strips corner to corner by M1.b
    gate_r = up(max(top_r + GATE_CLEARANCE, y_r + via_r + stack_m1 + tech.M1_SPACE + tech.M1_WIDTH / 2))
    poly_pad = tech.CNT_SIZE / 2 + tech.CNT_GAT_ENCLOSURE
    wordline_r = up(max(gate_r + 2 * poly_pad + tech.GAT_SPACE,
                        gate_r + tech.M1_WIDTH / 2 + tech.M1_SPACE + LANDING[1] / 2,
                        y_r + via_r - tech.VIA_SIZE / 2 - tech.VIA_ENCLOSURE + STACK_PAD[1] + tech.MN_SPACE + tech.MN_WIDTH / 2,
                        top_r + LANDING[1] / 2 + tech.M1_SPACE))

    # ROW A: the latch's nmos pair with M7 and M10
    def column_half(name):
        low, high = shape[name]["metal"]
        return (high - low) / 2

    landing_top = wordline_r + LANDING[1] / 2
    y_a = up(max(*(landing_top + tech.M1_SPACE + column_half(name) for name in ("M7", "M10", "M2_M4")),
                 *(wordline_r + poly_pad + tech.GAT_ACT_SPACE + half[name] for name in ("M7", "M10", "M2_M4"))))
    top_a = y_a + max(half["M7"], half["M10"], half["M2_M4"])
    track_q = up(top_a + tech.M1_SPACE + tech.M1_WIDTH / 2)
    track_qb = up(track_q + tech.M1_WIDTH + tech.M1_SPACE)

    # ROW P: the latch's pmos pair with M5 and M6
    wordline_w = up(max(y_a + max(column_half("M7"), column_half("M10")) + tech.M1_SPACE + LANDING[1] / 2,
                        y_a + max(widths["M7"], widths["M10"]) / 2 + tech.GAT_ENDCAP + tech.GAT_SPACE + poly_pad))
    y_p = up(max(track_qb + tech.M1_WIDTH / 2 + tech.M1_SPACE + column_half("M1_M3"),
                 top_a + tech.NW_NACT_SPACE + tech.NW_PACT_ENCLOSURE + half["M1_M3"],
                 wordline_w + LANDING[1] / 2 + tech.M1_SPACE + column_half("M5_M6") + tech.GRID,  # corner to corner
                 wordline_w + LANDING[1] / 2 + tech.M1_SPACE + stack_m1,
                 wordline_w + tech.VIA_SIZE + 2 * tech.VIA_ENDCAP + tech.MN_SPACE))
    top_p = y_p + max(half["M1_M3"], half["M5_M6"])
    height = up(top_p + tech.PSD_PGATE_ENCLOSURE + tech.PSD_TIE_SPACE + tech.PAD / 2)

    # The stub from an N column down to its wider Via1 landing runs up to the row line, where a bridge to a
    # shorter neighbour is centred, so the two merge. A stub that stopped at the column's foot left a notch
    # under M1.b below such a bridge.
    levels = dict(row_r=y_r, bridge=bridge, n_stub=y_r, via_r=y_r + via_r, gate_r=gate_r, wordline_r=wordline_r,
                  row_a=y_a, track_q=track_q, track_qb=track_qb, wordline_w=wordline_w, row_p=y_p)
    levels = {name: round(value, 3) for name, value in levels.items()}

    # COLUMNS, left to right, relative to the latch's centre line
    length = {name: shape[name]["length"] for name in shape}
    start_a = -(length["M2_M4"] - tech.PAD / 2)
    end_a = -start_a
    start_p = -(length["M1_M3"] - tech.PAD / 2)
    end_p = -start_p
    starts = {
        "M7": start_a - tech.ACT_SPACE - length["M7"],
        "M10": end_a + tech.ACT_SPACE,
        "M5": start_p - tech.NW_PACT_ENCLOSURE - tech.NW_NACT_SPACE - length["M5_M6"],
        "M6": end_p + tech.NW_PACT_ENCLOSURE + tech.NW_NACT_SPACE,
        "M8": -(tech.M1_WIDTH / 2 + tech.M1_SPACE + STACK_M1[0] / 2) - length["M8"] + tech.PAD / 2,
        "M11": tech.M1_WIDTH / 2 + tech.M1_SPACE + STACK_M1[0] / 2 - tech.PAD / 2,
    }
    read = read_stack(widths, starts["M11"], levels["row_r"])
    ends = [starts["M6"] + length["M5_M6"], starts["M10"] + length["M10"], read.right]
    centre = up(EDGE - min(starts.values()))
    width = up(centre + max(ends) + EDGE)
    return Plan(width, height, centre, {"start": starts, "read": read}, levels)


def bitlines(widths):
    """The x of the Metal3 lines BL, BLB and RBL, in um, where build draws them: over M5's left column, M6's
    right column and M11's left column."""
    layout = plan(widths)
    starts = {name: layout.centre + value for name, value in layout.rows["start"].items()}
    access = tech.footprint(widths["M5_M6"])["columns"]
    m11 = read_stack(widths, starts["M11"], 0.0)["M11"]
    return {"BL": round(round(starts["M5"], 3) + sum(access[0]) / 2, 3),
            "BLB": round(round(starts["M6"], 3) + sum(access[1]) / 2, 3),
            "RBL": round(m11.column("left").center().x, 3)}


def build(cell, widths, pcells=True):
    """Draw cell11t into cell. widths: the eight widths of a checked sizes file, in um."""
    layout = plan(widths)
    c, lv = layout.centre, layout.levels
    starts = {name: c + value for name, value in layout.rows["start"].items()}

    # LATCH
    latch_q = starts["M7"] + tech.footprint(widths["M7"])["length"] - tech.PAD / 2
    latch_qb = starts["M10"] + tech.PAD / 2
    latch = CrossPair(("M1", "M2", "M3", "M4"), (widths["M1_M3"], widths["M2_M4"]), c, lv["row_a"], lv["row_p"],
                      lv["track_q"], lv["track_qb"], latch_q, latch_qb).draw(cell, pcells)

    # ACCESS AND READ DEVICES
    m5 = MosStack("nmos", [("M5", widths["M5_M6"], "BL", "WL", "Q")], x=starts["M5"], y=lv["row_p"]).draw(cell, pcells)["M5"]
    m6 = MosStack("nmos", [("M6", widths["M5_M6"], "QB", "WL", "BLB")], x=starts["M6"], y=lv["row_p"]).draw(cell, pcells)["M6"]
    m7 = MosStack("nmos", [("M7", widths["M7"], "G8", "RWL", "Q")], x=starts["M7"], y=lv["row_a"]).draw(cell, pcells)["M7"]
    m10 = MosStack("nmos", [("M10", widths["M10"], "QB", "RWL", "G9")], x=starts["M10"], y=lv["row_a"]).draw(cell, pcells)["M10"]
    m8 = MosStack("nmos", [("M8", widths["M8"], "VDDA", "G8", "N")], x=starts["M8"], y=lv["row_r"]).draw(cell, pcells)["M8"]
    read = read_stack(widths, starts["M11"], lv["row_r"]).draw(cell, pcells)
    m11, m9 = read["M11"], read["M9"]

    # RAILS AND TAPS
    pmos = latch.high.bbox()
    well = (pmos.left - tech.NW_PACT_ENCLOSURE, pmos.right + tech.NW_PACT_ENCLOSURE)
    Strap("VSS", 0, layout.width, 0, RAIL, tap=("p", 0, layout.width, True)).draw(cell)
    Strap("VDDA", 0, layout.width, layout.height, RAIL,
          tap=("n", well[0] + tech.NW_TIE_ENCLOSURE, well[1] - tech.NW_TIE_ENCLOSURE)).draw(cell)
    draw.box(cell, tech.NWELL, well[0], pmos.bottom - tech.NW_PACT_ENCLOSURE, well[1], layout.height)

    def bridge(left, right, y):
        draw.box(cell, tech.METAL1, left.left, y - tech.M1_WIDTH / 2, right.right, y + tech.M1_WIDTH / 2)

    # STORAGE NODES
    bridge(m5.column("right"), latch.high["M1"].column("left"), lv["row_p"])
    bridge(latch.high["M3"].column("right"), m6.column("left"), lv["row_p"])
    bridge(m7.column("right"), latch.low["M2"].column("left"), lv["row_a"])
    bridge(latch.low["M4"].column("right"), m10.column("left"), lv["row_a"])

    # SUPPLY COLUMNS
    vss = latch.low["M2"].column("right")
    draw.box(cell, tech.METAL1, vss.left, 0, vss.right, vss.bottom)
    vdda = latch.high["M1"].column("right")
    draw.box(cell, tech.METAL1, vdda.left, vdda.top, vdda.right, layout.height)
    ground = m9.column("right")
    draw.box(cell, tech.METAL1, ground.left, 0, ground.right, ground.bottom)

    # N BRIDGE UNDER ROW R
    ends = [m8.column("right"), m11.column("right")]
    for column in ends:
        middle = column.center().x
        reach = tech.VIA_SIZE / 2 + tech.M1_VIA_ENCLOSURE
        draw.box(cell, tech.METAL1, middle - reach, lv["bridge"], middle + reach, lv["n_stub"])
        draw.via1(cell, middle, lv["bridge"])
    draw.box(cell, tech.METAL2, ends[0].center().x - tech.MN_WIDTH / 2, lv["bridge"] - tech.MN_WIDTH / 2,
             ends[1].center().x + tech.MN_WIDTH / 2, lv["bridge"] + tech.MN_WIDTH / 2)

    # READ GATES G8 AND G9
    for source, target in ((m7.column("left"), m8), (m10.column("right"), m9)):
        gate = target.gate_box()
        x = gate.center().x
        draw.box(cell, tech.GATPOLY, gate.left, gate.top - 0.01, gate.right, lv["gate_r"])
        draw.poly_contact(cell, x, lv["gate_r"], metal="horizontal")
        draw.box(cell, tech.METAL1, source.left, lv["gate_r"] - tech.M1_WIDTH / 2, source.right, source.bottom)
        reach = tech.CNT_SIZE / 2 + tech.M1_CNT_ENDCAP
        draw.box(cell, tech.METAL1, min(source.left, x - reach), lv["gate_r"] - tech.M1_WIDTH / 2,
                 max(source.right, x + reach), lv["gate_r"] + tech.M1_WIDTH / 2)

    # WORDLINES
    def landing(x, y):
        draw.box(cell, tech.METAL1, x - LANDING[0] / 2, y - LANDING[1] / 2, x + LANDING[0] / 2, y + LANDING[1] / 2)
        draw.via1(cell, x, y)

    def gate_to(device, y, x=None, below=True):
        """Run the device's gate poly to a contact at height y, and at x if given (a poly bar under a column)."""
        gate = device.gate_box()
        target = gate.center().x if x is None else x
        if below:
            draw.box(cell, tech.GATPOLY, gate.left, y, gate.right, gate.bottom + 0.01)
        else:
            draw.box(cell, tech.GATPOLY, gate.left, gate.top - 0.01, gate.right, y)
        pad = tech.CNT_SIZE / 2 + tech.CNT_GAT_ENCLOSURE
        draw.box(cell, tech.GATPOLY, min(gate.left, target - pad), y - pad, max(gate.right, target + pad), y + pad)
        draw.poly_contact(cell, target, y)
        landing(target, y)

    gate_to(m7, lv["wordline_r"], x=m7.column("right").center().x)
    gate_to(m10, lv["wordline_r"], x=m10.column("left").center().x)
    # M11 shares M10's wordline contact through a poly bar, since the two sit closer than Via1 spacing allows
    gate_to(m11, lv["wordline_r"], x=m10.column("left").center().x, below=False)
    gate_to(m5, lv["wordline_w"])
    gate_to(m6, lv["wordline_w"])
    for y in (lv["wordline_r"], lv["wordline_w"]):
        draw.box(cell, tech.METAL2, 0, y - tech.MN_WIDTH / 2, layout.width, y + tech.MN_WIDTH / 2)

    # BITLINES AND THE VDDA CLIMB
    # a bitline runs the whole height; the VDDA climb starts at its via
    lines = {"BL": (m5.column("left"), lv["row_p"], True), "BLB": (m6.column("right"), lv["row_p"], True),
             "RBL": (m11.column("left"), lv["via_r"], True), "VDDA": (m8.column("left"), lv["via_r"], False)}
    for net, (column, y, whole) in lines.items():
        x = column.center().x
        draw.stack_to_metal3(cell, x, y, *STACK_PAD)
        draw.box(cell, tech.METAL1, x - STACK_M1[0] / 2, y - STACK_M1[1] / 2, x + STACK_M1[0] / 2, y + STACK_M1[1] / 2)
        low = 0.0 if whole else y - tech.VIA_SIZE / 2 - tech.VIA_ENDCAP
        draw.box(cell, tech.METAL3, x - tech.MN_WIDTH / 2, low, x + tech.MN_WIDTH / 2, layout.height)
    climb = m8.column("left").center().x
    draw.stack_to_metal3(cell, climb, layout.height, *STACK_PAD)

    # LABELS
    draw.label(cell, "Metal2", "WL", layout.width / 2, lv["wordline_w"])
    draw.label(cell, "Metal2", "RWL", layout.width / 2, lv["wordline_r"])
    for net in ("BL", "BLB", "RBL"):
        column = lines[net][0]
        draw.label(cell, "Metal3", net, column.center().x, (lv["row_a"] + lv["row_p"]) / 2)
    draw.label(cell, "Metal1", "Q", latch_q, lv["track_q"])
    draw.label(cell, "Metal1", "QB", latch_qb, lv["track_qb"])
    draw.label(cell, "Metal1", "N", m11.column("right").center().x, lv["row_r"])
    draw.label(cell, "Metal1", "G8", m7.column("left").center().x, lv["gate_r"])
    draw.label(cell, "Metal1", "G9", m10.column("right").center().x, lv["gate_r"])
    return layout
