import dataclasses

from blemra import tech
from blemra.cells import cell11t
from blemra.prim import MosStack, Strap, TapRing
from blemra.prim import draw
from blemra.prim.tapring import ring
from blemra.sizes import SizesError

up = cell11t.up

RAIL = 0.34  # Metal1 width of the VSS rail and the VDD strap
INSIDE = tech.PAD / 2 + tech.PSD_ENCLOSURE + tech.PSD_TIE_SPACE  # n-tap ring's centre line to pmos Activ
VIA_HALF = tech.VIA_SIZE / 2 + tech.VIA_ENDCAP  # half height of a via's Metal1 and Metal2
POLY_PAD = tech.CNT_SIZE / 2 + tech.CNT_GAT_ENCLOSURE  # half side of a gate contact's poly pad
LANDING = (0.32, 2 * VIA_HALF)  # Metal1 under a gate's Via1, meets M1.d
CONTACT_PAD = (0.48, 0.30)  # Metal2 under a gate's Via1-Via2 stack, meets M2.d
DRAIN_PAD = (0.30, 0.48)  # Metal2 under a drain's Via1-Via2 stack, pointing away from the channel, meets M2.d
PITCH3 = tech.MN_WIDTH + tech.MN_SPACE  # least pitch of the Metal3 lines

# a gate contact's landing clears the device's columns by M1.b whatever its x
CLEARANCE = LANDING[1] / 2 + tech.M1_SPACE
# the near and far gate contacts of a row: poly pads by Gat.b, landings by M1.b, a via pad to a stack pad by M2.b
STEP = up(max(2 * POLY_PAD + tech.GAT_SPACE, LANDING[1] + tech.M1_SPACE,
              VIA_HALF + tech.MN_SPACE + CONTACT_PAD[1] / 2))
# a drain stack at a row's centre to the Metal2 of that row's nearest gate contacts
ROW_TO_NEAR = VIA_HALF + tech.MN_SPACE + CONTACT_PAD[1] / 2


@dataclasses.dataclass
class Plan:
    width: float
    height: float
    lines: dict  # x of the Metal3 ports: BL, BLB and RBL reach the top, DIN and DOUT the bottom
    rails: dict  # y of VSS and VDD (Metal1) and PRE_N (Metal2), each from x = 0 to width
    ring: tuple  # centre line of the n-tap ring, (x0, y0, x1, y1)
    rows: dict  # MosStacks by name
    levels: dict
    tracks: dict  # x of the inner Metal3 lines and gate contacts


def shapes(sizes):
    length = tech.GAT_WIDTH
    return {"driver_n": tech.footprint(sizes["DRIVER_N"], length), "driver_p": tech.footprint(sizes["DRIVER_P"], length),
            "sense_n": tech.footprint(sizes["SENSE_N"], length), "sense_p": tech.footprint(sizes["SENSE_P"], length),
            "out_n": tech.footprint(sizes["OUT_N"], length), "out_p": tech.footprint(sizes["OUT_P"], length),
            "keeper": tech.footprint(sizes["KEEPER_W"], sizes["KEEPER_L"]),
            "precharge": tech.footprint(sizes["PRECHARGE"], length)}


def column_x(shape, side):
    low, high = shape["columns"][0 if side == "left" else 1]
    return (low + high) / 2


def stacks(sizes, x, y):
    """The devices at their x (from x) and row lines (from y)."""
    driver_p, driver_n = sizes["DRIVER_P"], sizes["DRIVER_N"]
    return {
        "write_n": MosStack("nmos", [("Mw_n", driver_n, "BL", "BLB", "VSS"), ("Mwb_n", driver_n, "VSS", "DIN", "BLB")],
                            x=x["write"], y=y["row_n"]),
        "sense_n": MosStack("nmos", [("Ms_n", sizes["SENSE_N"], "SENSE", "RBL", "VSS")], x=x["sense"], y=y["row_n"]),
        "out_n": MosStack("nmos", [("Mo_n", sizes["OUT_N"], "DOUT", "SENSE", "VSS")], x=x["out"], y=y["row_n"]),
        "write_p": MosStack("pmos", [("Mw_p", driver_p, "BL", "BLB", "VDD"), ("Mwb_p", driver_p, "VDD", "DIN", "BLB")],
                            x=x["write"], y=y["row_a"]),
        "sense_p": MosStack("pmos", [("Ms_p", sizes["SENSE_P"], "SENSE", "RBL", "VDD")], x=x["sense"], y=y["row_a"]),
        "out_p": MosStack("pmos", [("Mo_p", sizes["OUT_P"], "DOUT", "SENSE", "VDD")], x=x["out"], y=y["row_a"]),
        "keeper": MosStack("pmos", [("Mkeep", sizes["KEEPER_W"], "VDD", "SENSE", "RBL")], x=x["keeper"], y=y["row_k"],
                           gate_length=sizes["KEEPER_L"]),
        "precharge": MosStack("pmos", [("Mpre", sizes["PRECHARGE"], "VDD", "PRE_N", "RBL")], x=x["precharge"],
                              y=y["row_c"]),
    }


def plan(cell_widths, sizes):
    """Every device position, routing level and port of colper, in um, under a bitcell of these widths.
    Raises SizesError when the sizes do not fit the bitcell's pitch."""
    width = cell11t.plan(cell_widths).width
    bitlines = cell11t.bitlines(cell_widths)
    shape = shapes(sizes)
    length = {name: value["length"] for name, value in shape.items()}
    rbl = bitlines["RBL"]

    # COLUMNS, left to right
    # write pair [BL | BLB | supply | DIN | BLB], then the sense inverter with its supply column under RBL where
    # the write pair leaves room, then the output inverter; the keeper stands at the right side of the well and the
    # precharge with its drain under RBL
    write_end = INSIDE + 2 * max(length["driver_n"], length["driver_p"]) - tech.PAD
    x = {"write": INSIDE,
         "sense": round(max(rbl - column_x(shape["sense_p"], "right"), write_end + tech.ACT_SPACE), 3)}
    x["out"] = round(x["sense"] + max(length["sense_n"], length["sense_p"]) + tech.ACT_SPACE, 3)
    x["keeper"] = round(width - INSIDE - length["keeper"], 3)
    x["precharge"] = round(rbl - column_x(shape["precharge"], "right"), 3)
    out_end = x["out"] + max(length["out_n"], length["out_p"])
    if out_end > width - INSIDE + 1e-9:
        raise SizesError(f"colper's output inverter ends at {out_end:.3f} um, past the n-tap ring of the {width} um pitch")
    if x["keeper"] < INSIDE - 1e-9:
        raise SizesError(f"colper's keeper, {length['keeper']} um long, does not fit in the {width} um pitch")

    # ROW N: the nmos row over the VSS rail and its p-tap
    nmos = [(sizes[name], shape[key]) for name, key in (("DRIVER_N", "driver_n"), ("SENSE_N", "sense_n"),
                                                      ("OUT_N", "out_n"))]
    vss = TapRing.HEIGHT / 2 + tech.PSD_PACT_ENCLOSURE
    tap_top = vss + TapRing.HEIGHT / 2
    implant_top = tap_top + tech.PSD_PACT_ENCLOSURE
    row_n = up(max(max(implant_top + tech.PSD_NGATE_SPACE + w / 2, implant_top + tech.PSD_NACT_SPACE + s["height"] / 2,
                       tap_top + tech.GAT_ACT_SPACE + tech.GAT_ENDCAP + w / 2,
                       vss + RAIL / 2 + tech.M1_SPACE + (s["metal"][1] - s["metal"][0]) / 2) for w, s in nmos))
    top_n = row_n + max(s["height"] for _, s in nmos) / 2
    near_n = up(max(top_n + CLEARANCE, row_n + ROW_TO_NEAR))
    far_n = round(near_n + STEP, 3)

    # THE N-TAP RING'S LOWER SIDE, mirrored by the pmos row's gate contacts above it
    ring_low = up(max(far_n + LANDING[1] / 2 + tech.M1_SPACE, far_n + POLY_PAD + tech.GAT_ACT_SPACE,
                      top_n + tech.NW_NACT_SPACE + tech.NW_TIE_ENCLOSURE) + tech.PAD / 2)
    far_p = round(2 * ring_low - far_n, 3)
    near_p = round(far_p + STEP, 3)

    # ROW A: the pmos of the three inverters
    pmos = [(sizes[name], shape[key]) for name, key in (("DRIVER_P", "driver_p"), ("SENSE_P", "sense_p"),
                                                      ("OUT_P", "out_p"))]
    ring_top = ring_low + tech.PAD / 2
    row_a = up(max(near_p + ROW_TO_NEAR,
                   *(max(near_p + CLEARANCE + s["height"] / 2,
                         ring_top + tech.PSD_TIE_SPACE + tech.PSD_PGATE_ENCLOSURE + w / 2) for w, s in pmos)))
    top_a = row_a + max(s["height"] for _, s in pmos) / 2
    vdd = up(max(top_a + tech.M1_SPACE + RAIL / 2, row_a - VIA_HALF + DRAIN_PAD[1] + tech.MN_SPACE + VIA_HALF))

    # ROW K: the keeper over the VDD strap, its gate contact above
    keeper = shape["keeper"]
    row_k = up(max(vdd + RAIL / 2 + tech.M1_SPACE + max(VIA_HALF, (keeper["metal"][1] - keeper["metal"][0]) / 2),
                   vdd + 2 * VIA_HALF + tech.MN_SPACE))
    gate_k = up(max(row_k + keeper["height"] / 2 + CLEARANCE, row_k + ROW_TO_NEAR))

    # ROW C: the precharge under the ring's upper side, its gate contact on the PRE_N line below
    precharge = shape["precharge"]
    pre_n = round(gate_k + STEP, 3)
    row_c = up(max(pre_n + CLEARANCE + precharge["height"] / 2, pre_n + 2 * VIA_HALF + tech.MN_SPACE))
    ring_high = up(max(row_c + sizes["PRECHARGE"] / 2 + tech.PSD_PGATE_ENCLOSURE,
                       row_c + precharge["height"] / 2 + tech.PSD_ENCLOSURE) + tech.PSD_TIE_SPACE + tech.PAD / 2)
    height = up(ring_high + tech.PAD / 2 + tech.NW_TIE_ENCLOSURE)

    levels = dict(vss=vss, row_n=row_n, near_n=near_n, far_n=far_n, ring_low=ring_low, far_p=far_p, near_p=near_p,
                  row_a=row_a, vdd=vdd, row_k=row_k, gate_k=gate_k, pre_n=pre_n, row_c=row_c, ring_high=ring_high)
    levels = {name: round(value, 3) for name, value in levels.items()}
    rows = stacks(sizes, x, {name: levels[name] for name in ("row_n", "row_a", "row_k", "row_c")})

    # METAL3 LINES AND GATE CONTACTS
    def middle(stack, device, side):
        return round(rows[stack][device].column(side).center().x, 3)

    tracks = {"BL": middle("write_p", "Mw_p", "left"), "DIN": middle("write_p", "Mw_p", "right"),
              "BLB": middle("write_p", "Mwb_p", "right"), "SENSE": middle("sense_p", "Ms_p", "left"),
              "RBL": rbl, "DOUT": middle("out_p", "Mo_p", "left"), "gate_o": middle("out_p", "Mo_p", "right")}
    inner = sorted(tracks[name] for name in ("BL", "DIN", "BLB", "SENSE", "RBL", "DOUT"))
    if min(b - a for a, b in zip(inner, inner[1:])) < PITCH3 - 1e-9:
        raise SizesError(f"colper's Metal3 lines at {inner} um come closer than M3.a + M3.b")

    lines = {"BL": bitlines["BL"], "BLB": bitlines["BLB"], "RBL": rbl, "DIN": tracks["DIN"], "DOUT": tracks["DOUT"]}
    rails = {"VSS": levels["vss"], "VDD": levels["vdd"], "PRE_N": levels["pre_n"]}
    return Plan(width, height, lines, rails, (0.0, levels["ring_low"], width, levels["ring_high"]), rows, levels, tracks)


def build(cell, cell_widths, sizes, pcells=True):
    """Draw colper into cell under a bitcell of cell_widths. sizes: the colper object of the periphery's sizes."""
    layout = plan(cell_widths, sizes)
    width, height, lv, track = layout.width, layout.height, layout.levels, layout.tracks
    rows = {name: stack.draw(cell, pcells) for name, stack in layout.rows.items()}
    device = {d.name: d for stack in rows.values() for d in stack.devices}

    def metal1(x0, y0, x1, y1):
        draw.box(cell, tech.METAL1, x0, y0, x1, y1)

    def metal2(x0, x1, y):
        draw.box(cell, tech.METAL2, x0 - tech.MN_WIDTH / 2, y - tech.MN_WIDTH / 2, x1 + tech.MN_WIDTH / 2,
                 y + tech.MN_WIDTH / 2)

    def metal3(x, y0, y1):
        draw.box(cell, tech.METAL3, x - tech.MN_WIDTH / 2, y0, x + tech.MN_WIDTH / 2, y1)

    # RAILS, RING AND WELL
    Strap("VSS", 0, width, lv["vss"], RAIL, tap=("p", 0, width, True)).draw(cell)
    Strap("VDD", 0, width, lv["vdd"], RAIL).draw(cell)
    ring(cell, "n", *layout.ring)
    reach = tech.PAD / 2 + tech.NW_TIE_ENCLOSURE
    draw.box(cell, tech.NWELL, -reach, lv["ring_low"] - reach, width + reach, lv["ring_high"] + reach)
    # one pSD over the three pmos rows, so that no gap under pSD.b opens between them
    draw.box(cell, tech.PSD, INSIDE - tech.PSD_ENCLOSURE, lv["row_a"], width - INSIDE + tech.PSD_ENCLOSURE, lv["row_c"])

    # SUPPLY COLUMNS
    for name in ("Mw_n", "Ms_n", "Mo_n"):
        column = device[name].column("right")
        metal1(column.left, lv["vss"], column.right, column.bottom)
    for name in ("Mw_p", "Ms_p", "Mo_p"):
        column = device[name].column("right")
        metal1(column.left, column.top, column.right, lv["vdd"])
    column = device["Mkeep"].column("left")
    metal1(column.left, lv["vdd"], column.right, column.bottom)
    column = device["Mpre"].column("left")
    metal1(column.left, column.top, column.right, lv["ring_high"])

    # GATE CONTACTS
    def gate_contact(name, x, y, stack=False):
        """Run the gate's poly to a contact at (x, y), with Via1 up to Metal2, and Via2 to Metal3 for a stack."""
        gate = device[name].gate_box()
        above = y > gate.top
        edge = gate.top - 0.01 if above else gate.bottom + 0.01
        if gate.width() > 2 * POLY_PAD and gate.left <= x <= gate.right:
            draw.box(cell, tech.GATPOLY, max(gate.left, x - POLY_PAD), edge, min(gate.right, x + POLY_PAD), y)
        else:
            draw.box(cell, tech.GATPOLY, gate.left, edge, gate.right, y)
            draw.box(cell, tech.GATPOLY, min(gate.left, x - POLY_PAD), y - POLY_PAD, max(gate.right, x + POLY_PAD),
                     y + POLY_PAD)
        draw.poly_contact(cell, x, y)
        metal1(x - LANDING[0] / 2, y - LANDING[1] / 2, x + LANDING[0] / 2, y + LANDING[1] / 2)
        draw.via1(cell, x, y)
        if stack:
            draw.via2(cell, x, y)
            draw.box(cell, tech.METAL2, x - CONTACT_PAD[0] / 2, y - CONTACT_PAD[1] / 2, x + CONTACT_PAD[0] / 2,
                     y + CONTACT_PAD[1] / 2)

    def drain_stack(name, side, upward):
        column = device[name].column(side)
        x, y = column.center().x, device[name].y + device[name].shape["height"] / 2
        metal1(x - LANDING[0] / 2, y - LANDING[1] / 2, x + LANDING[0] / 2, y + LANDING[1] / 2)
        draw.via1(cell, x, y)
        draw.via2(cell, x, y)
        low = y - VIA_HALF if upward else y + VIA_HALF - DRAIN_PAD[1]
        draw.box(cell, tech.METAL2, x - DRAIN_PAD[0] / 2, low, x + DRAIN_PAD[0] / 2, low + DRAIN_PAD[1])

    # WRITE DRIVERS
    # BLB joins Mw's gate to Mwb's drain on Metal2 beside each row, and the drain column reaches down to it
    for side, near, far in (("n", lv["near_n"], lv["far_n"]), ("p", lv["near_p"], lv["far_p"])):
        gate = device[f"Mw_{side}"].gate_x
        gate_contact(f"Mw_{side}", gate, near)
        gate_contact(f"Mwb_{side}", track["DIN"], far, stack=True)
        column = device[f"Mwb_{side}"].column("right")
        metal1(column.left, near, column.right, column.bottom if side == "p" else column.top)
        drain = column.center().x
        draw.via1(cell, drain, near)
        draw.via2(cell, track["BLB"], near)
        metal2(min(gate, drain, track["BLB"]), max(gate, drain, track["BLB"]), near)
        drain_stack(f"Mw_{side}", "left", side == "p")

    # SENSE AND OUTPUT INVERTERS
    for side, near, far in (("n", lv["near_n"], lv["far_n"]), ("p", lv["near_p"], lv["far_p"])):
        gate_contact(f"Ms_{side}", track["RBL"], near, stack=True)
        gate_contact(f"Mo_{side}", track["gate_o"], far)
        draw.via2(cell, track["SENSE"], far)
        metal2(track["SENSE"], track["gate_o"], far)
        drain_stack(f"Ms_{side}", "left", side == "p")
        drain_stack(f"Mo_{side}", "left", side == "p")

    # KEEPER AND PRECHARGE
    gate_contact("Mkeep", track["SENSE"], lv["gate_k"], stack=True)
    drain = device["Mkeep"].column("right").center().x
    metal1(drain - LANDING[0] / 2, lv["row_k"] - VIA_HALF, drain + LANDING[0] / 2, lv["row_k"] + VIA_HALF)
    draw.via1(cell, drain, lv["row_k"])
    draw.via2(cell, track["RBL"], lv["row_k"])
    metal2(min(drain, track["RBL"]), max(drain, track["RBL"]), lv["row_k"])
    gate_contact("Mpre", device["Mpre"].gate_x, lv["pre_n"])
    draw.box(cell, tech.METAL2, 0, lv["pre_n"] - tech.MN_WIDTH / 2, width, lv["pre_n"] + tech.MN_WIDTH / 2)
    drain_stack("Mpre", "right", True)

    # METAL3
    lines = layout.lines
    metal3(track["BL"], lv["row_n"], lv["row_a"])
    # the jog is as high as the via's Metal3, which leaves no notch beside the line going up
    draw.box(cell, tech.METAL3, min(lines["BL"], track["BL"]) - tech.MN_WIDTH / 2, lv["row_a"] - VIA_HALF,
             max(lines["BL"], track["BL"]) + tech.MN_WIDTH / 2, lv["row_a"] + VIA_HALF)
    metal3(lines["BL"], lv["row_a"], height)
    metal3(track["BLB"], lv["near_n"], lv["vdd"])
    draw.via2(cell, track["BLB"], lv["vdd"])
    draw.via2(cell, lines["BLB"], lv["vdd"])
    metal2(min(track["BLB"], lines["BLB"]), max(track["BLB"], lines["BLB"]), lv["vdd"])
    metal3(lines["BLB"], lv["vdd"], height)
    metal3(track["RBL"], lv["near_n"], height)
    metal3(track["SENSE"], lv["row_n"], lv["gate_k"])
    metal3(track["DIN"], 0, lv["far_p"])
    metal3(track["DOUT"], 0, lv["row_a"])

    # LABELS
    edge = 0.25
    for net in ("BL", "BLB", "RBL"):
        draw.label(cell, "Metal3", net, lines[net], height - edge)
    for net in ("DIN", "DOUT"):
        draw.label(cell, "Metal3", net, lines[net], edge)
    draw.label(cell, "Metal2", "PRE_N", width / 2, lv["pre_n"])
    draw.label(cell, "Metal1", "SENSE", track["SENSE"], lv["row_n"])
    return layout
