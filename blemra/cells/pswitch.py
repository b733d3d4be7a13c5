import dataclasses
import math

from blemra import tech
from blemra.sizes import MIN_WIDTH_UM, SizesError, on_grid
from blemra.prim import MosStack, Strap, draw
from blemra.prim.tapring import ring

BAR = 1.2  # VDDA Metal2 bar along the bottom side
RAIL = 0.6  # VDD and VSS Metal1 rails
RING = tech.PAD
RING_REACH = RING / 2 + tech.NW_TIE_ENCLOSURE  # ring centre line to the outer side of its NWell
WELL_EDGE = tech.NW_PTIE_SPACE  # NWell to the cell's sides, so a neighbour's substrate tie may abut
SLICE_GAP = 0.25  # Activ between two gates of the logic
PSD_CLEARANCE = 0.30 + tech.PSD_TIE_SPACE  # pmos Activ to a well tie across the pSD the PCell draws
TRACK = tech.MN_WIDTH + tech.MN_SPACE
CONTACT_RISE = 0.35  # device side to the centre of its gate contacts
VIA_PAD = tech.VIA_SIZE + 2 * tech.VIA_ENDCAP
STUB = tech.VIA_SIZE + 2 * tech.M1_VIA_ENCLOSURE  # Metal1 from a gate contact to its track
STUB_LENGTH = 0.45  # meets M1.d at STUB width
TRACK_LENGTH = 0.72  # meets M2.d at MN_WIDTH
STACK_M1 = (0.32, VIA_PAD)  # meets M1.d over a narrow column
STACK_M2 = (0.30, 0.48)  # meets M2.d
INNER = 0.57  # Metal1 height of a shared column that joins nothing, meets M1.d
STRIP = tech.CNT_SIZE / 2 + tech.M1_CNT_ENDCAP  # half height of the Metal1 over a row of gate contacts
POLY_PAD = tech.CNT_SIZE / 2 + tech.CNT_GAT_ENCLOSURE
HEADER_STUB = 0.40  # VDD columns of the header above the device
VIA_PITCH = tech.VIA_SIZE + tech.VIA_SPACE
VRET_WIDTH = 0.50  # Metal3


def grid(value, rounding=round):
    return round(rounding(round(value / tech.GRID, 6)) * tech.GRID, 3)


def pad_reach(height):
    """Half height of the Metal2 over the Via1 rows of a column of this height."""
    return max(max(column_vias(height)) + VIA_PAD / 2, STACK_M2[1] / 2)


def column_vias(height):
    """Offsets from a column's centre of as many Via1 rows as its height holds, at least one."""
    count = max(1, int((height - VIA_PAD) / VIA_PITCH + 1e-9) + 1)
    return [round((index - (count - 1) / 2) * VIA_PITCH, 3) for index in range(count)]


def columns(stack):
    """(x, net) of every source and drain column of a stack, left to right, shared ones once."""
    found = []
    for device in stack.devices:
        for side in ("left", "right"):
            x = round(device.column(side).center().x, 3)
            if not found or abs(found[-1][0] - x) > 1e-6:
                found.append((x, device.net(side)))
    return found


@dataclasses.dataclass
class Gate:
    """One logic gate: its pmos and nmos devices as MosStack takes them, the nmos stack shifted by shift so that
    both output columns share one x."""

    name: str
    output: str
    pmos: list
    nmos: list
    shift: float = 0.0
    x: float = 0.0

    def stacks(self, y_p=0.0, y_n=0.0, gate_length=tech.GAT_WIDTH):
        return (MosStack("pmos", self.pmos, x=self.x, y=y_p, gate_length=gate_length),
                MosStack("nmos", self.nmos, x=round(self.x + self.shift, 3), y=y_n, gate_length=gate_length))

    @property
    def output_x(self):
        return next(x for x, net in columns(self.stacks()[0]) if net == self.output)


@dataclasses.dataclass
class Track:
    net: str
    side: str
    low: float
    high: float
    gates: list  # x of gate contacts that climb to the track
    vias: list  # x of Via1 with no climb (a strip or riser under the track)
    lines: list  # x of Metal3 lines that drop a Via2 on it
    index: int = 0
    y: float = 0.0


@dataclasses.dataclass
class Plan:
    width: float
    height: float
    levels: dict
    riser: float  # x of the Metal1 from the header's gate bar up to GH
    header: MosStack
    retention: MosStack
    gates: list
    logic: list  # (pmos, nmos) stacks of each gate, as drawn
    tracks: list
    lines: dict  # net: (x, y0, y1, width) of each vertical Metal3 line
    wells: dict  # net: ring centre line (x0, y0, x1, y1)
    pins: dict  # port or probed node: (metal, (x0, y0, x1, y1))
    labels: dict  # port or probed node: (metal, x, y)

    def track(self, net, side):
        return next(track for track in self.tracks if track.net == net and track.side == side)


def logic(sizes):
    """The seven gates, left to right, each a pmos and an nmos stack whose output columns line up. The two delay
    chains interleave, so that each link of the loop passes over at most one other gate."""
    delay_p, delay_n = sizes["DELAY_P"], sizes["DELAY_N"]
    nand_h_p, nand_h_n, nand_r_p, nand_r_n = (sizes[name] for name in ("NAND_H_P", "NAND_H_N", "NAND_R_P", "NAND_R_N"))
    specs = [
        ("inverter", "SLEEPB", [("Mi_p", sizes["INV_P"], "VDD", "SLEEP", "SLEEPB")],
         [("Mi_n", sizes["INV_N"], "VSS", "SLEEP", "SLEEPB")]),
        ("nand_h", "GH", [("Mh_pa", nand_h_p, "VDD", "SLEEPB", "GH"), ("Mh_pb", nand_h_p, "GH", "GRD", "VDD")],
         [("Mh_na", nand_h_n, "GH", "SLEEPB", "HS"), ("Mh_nb", nand_h_n, "HS", "GRD", "VSS")]),
        ("delay_r2", "GRD", [("Mdr2_p", delay_p, "VDD", "GR1", "GRD")], [("Mdr2_n", delay_n, "VSS", "GR1", "GRD")]),
        ("delay_h1", "GH1", [("Mdh1_p", delay_p, "VDD", "GH", "GH1")], [("Mdh1_n", delay_n, "VSS", "GH", "GH1")]),
        ("delay_r1", "GR1", [("Mdr1_p", delay_p, "VDD", "GR", "GR1")], [("Mdr1_n", delay_n, "VSS", "GR", "GR1")]),
        ("delay_h2", "GHD", [("Mdh2_p", delay_p, "VDD", "GH1", "GHD")], [("Mdh2_n", delay_n, "VSS", "GH1", "GHD")]),
        ("nand_r", "GR", [("Mr_pa", nand_r_p, "VDD", "SLEEP", "GR"), ("Mr_pb", nand_r_p, "GR", "GHD", "VDD")],
         [("Mr_na", nand_r_n, "GR", "SLEEP", "RS"), ("Mr_nb", nand_r_n, "RS", "GHD", "VSS")]),
    ]
    gates = []
    for name, output, pmos, nmos in specs:
        gate = Gate(name, output, pmos, nmos)
        p_stack, n_stack = gate.stacks()
        gate.shift = round(next(x for x, net in columns(p_stack) if net == output)
                           - next(x for x, net in columns(n_stack) if net == output), 3)
        gates.append(gate)
    return gates


def place(gates, start):
    """Set each gate's x, left to right from start, SLICE_GAP apart in both rows."""
    p_right = n_right = None
    for gate in gates:
        gate.x = 0.0
        if p_right is None:
            gate.x = start
        else:
            p_stack, n_stack = gate.stacks()
            gate.x = grid(max(p_right + SLICE_GAP - p_stack.left, n_right + SLICE_GAP - n_stack.left), math.ceil)
        p_stack, n_stack = gate.stacks()
        p_right, n_right = p_stack.right, n_stack.right
    return gates


def assign(tracks, forced=()):
    """Left-edge track assignment: each track holds nets whose spans keep M2.b apart; forced nets take track 0."""
    rows = []
    ordered = ([track for track in tracks if track.net in forced]
               + sorted((track for track in tracks if track.net not in forced), key=lambda track: track.low))
    for track in ordered:
        for index, row in enumerate(rows[:1] if track.net in forced else rows):
            if all(track.low >= other.high + tech.MN_SPACE - 1e-9 or other.low >= track.high + tech.MN_SPACE - 1e-9
                   for other in row):
                row.append(track)
                track.index = index
                break
        else:
            if track.net in forced and rows:
                raise ValueError(f"{track.net} can't take track 0")
            rows.append([track])
            track.index = len(rows) - 1
    return len(rows)


def span(track):
    xs = track.gates + track.vias + track.lines
    low, high = min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2
    if high - low < TRACK_LENGTH:
        middle = (low + high) / 2
        low, high = middle - TRACK_LENGTH / 2, middle + TRACK_LENGTH / 2
    track.low, track.high = grid(low, math.floor), grid(high, math.ceil)


def plan(sizes, gate_length=tech.GAT_WIDTH):
    """Every device, track and rail of pswitch in um, from the pswitch sizes."""
    finger = sizes["RETENTION"] / 2
    if finger < MIN_WIDTH_UM - 1e-9 or not on_grid(finger):
        raise SizesError(f"pswitch: RETENTION = {sizes['RETENTION']:g} um is drawn as two equal fingers, so it must be "
                         f"a multiple of 20 nm and at least {2 * MIN_WIDTH_UM:g} um")
    gates = logic(sizes)
    half_p = max([sizes["HEADER"], finger] + [device[1] for gate in gates for device in gate.pmos]) / 2
    half_n = max([tech.PAD] + [device[1] for gate in gates for device in gate.nmos]) / 2
    # Track 0 clears the Metal2 over the output and VRET columns by M2.b and the header's VDDA plate by M2.e,
    # and a gate contact clears an inner column's Metal1.
    plate = pad_reach(sizes["HEADER"])
    common = max(STACK_M2[1] / 2 + tech.MN_SPACE + tech.MN_WIDTH / 2, INNER / 2 + tech.M1_SPACE + STRIP)
    rise_p = max(half_p + CONTACT_RISE, common, pad_reach(finger) + tech.MN_SPACE + tech.MN_WIDTH / 2,
                 plate + tech.MN_WIDE_SPACE + tech.MN_WIDTH / 2)
    rise_n = max(half_n + CONTACT_RISE, common)

    # ROWS FROM THE BOTTOM
    y_ring = WELL_EDGE + RING_REACH
    y_strip = grid(y_ring + RING / 2 + tech.M1_SPACE + STRIP, math.ceil)
    y_p = grid(max(y_strip + STRIP + tech.M1_SPACE + half_p,
                   BAR + tech.MN_SPACE + max(STACK_M2[1] / 2, pad_reach(finger))), math.ceil)
    contact_p = grid(y_p + rise_p, math.ceil)

    # COLUMNS FROM THE LEFT
    x_ring = WELL_EDGE + RING_REACH
    riser = grid(x_ring + RING / 2 + tech.M1_SPACE + max(STUB / 2, STRIP), math.ceil)
    header_x = grid(max(riser + STUB / 2 + tech.M1_WIDE_SPACE + HEADER_STUB / 2 - tech.PAD / 2,
                        x_ring + RING / 2 + tech.ACT_SPACE), math.ceil)
    fingers = [(f"Mhead{index + 1}", sizes["HEADER"], *(("VDD", "GH", "VDDA") if index % 2 == 0 else
                                                         ("VDDA", "GH", "VDD"))) for index in range(8)]
    header = MosStack("pmos", fingers, x=header_x, y=y_p, gate_length=gate_length)

    place(gates, header.right + SLICE_GAP)
    p_right = max(gate.stacks(gate_length=gate_length)[0].right for gate in gates)
    x_ring_right = grid(p_right + PSD_CLEARANCE + RING / 2, math.ceil)
    x_retention = grid(x_ring_right + 2 * RING_REACH + tech.NW_SPACE_NETS, math.ceil)
    retention = MosStack("pmos", [("Mret_a", finger, "VDDA", "GR", "VRET"), ("Mret_b", finger, "VRET", "GR", "VDDA")],
                         x=grid(x_retention + RING / 2 + PSD_CLEARANCE, math.ceil), y=y_p, gate_length=gate_length)
    x_retention_right = grid(retention.right + PSD_CLEARANCE + RING / 2, math.ceil)
    width = grid(x_retention_right + RING_REACH + WELL_EDGE, math.ceil)

    # TRACKS
    # Every net crosses the VDD ring on a Metal3 line: each gate's output column, and SLEEP over the inverter's
    # VDD column. Gate contacts and those lines meet on a Metal2 track on each side of the ring.
    inverter = next(gate for gate in gates if gate.name == "inverter")
    line_x = {gate.output: gate.output_x for gate in gates}
    line_x["SLEEP"] = columns(inverter.stacks()[0])[0][0]
    tracks = []
    for side, index in (("p", 0), ("n", 1)):
        for net, x in line_x.items():
            contacts = [round(device.gate_x, 3) for gate in gates for device in gate.stacks()[index].devices
                        if device.gate == net]
            track = Track(net, side, 0.0, 0.0, contacts, [], [x])
            if side == "p" and net == "GH":
                track.vias.append(riser)
            if side == "p" and net == "GR":
                track.vias += [round(device.gate_x, 3) for device in retention.devices]
            span(track)
            tracks.append(track)
    count_p = assign([track for track in tracks if track.side == "p"], forced=("GH", "GR"))
    count_n = assign([track for track in tracks if track.side == "n"])

    # ROWS ABOVE THE TRACKS
    retention_top = grid(contact_p + VIA_PAD / 2 + tech.M1_SPACE + RING / 2, math.ceil)
    y_vdd = grid(max(contact_p + (count_p - 1) * TRACK + VIA_PAD / 2 + tech.M1_SPACE + RAIL / 2,
                     retention_top + RING / 2 + tech.M1_WIDE_SPACE + RAIL / 2), math.ceil)
    contact_n = grid(y_vdd + RAIL / 2 + tech.M1_SPACE + VIA_PAD / 2 + (count_n - 1) * TRACK, math.ceil)
    y_n = grid(contact_n + rise_n, math.ceil)
    y_vss = grid(y_n + max(max(half_n, INNER / 2) + tech.M1_SPACE + RAIL / 2,
                           half_n + tech.PSD_PACT_ENCLOSURE + tech.PSD_NGATE_SPACE + tech.PAD / 2), math.ceil)
    height = grid(y_vss + RAIL / 2, math.ceil)
    for track in tracks:
        track.y = round(contact_p + track.index * TRACK if track.side == "p" else contact_n - track.index * TRACK, 3)

    # METAL3 LINES
    lines = {net: (x, round(y_p - VIA_PAD / 2, 3), round(y_n + VIA_PAD / 2, 3), tech.MN_WIDTH)
             for net, x in line_x.items()}
    sleep_low = min(track.y for track in tracks if track.net == "SLEEP") - VIA_PAD / 2
    lines["SLEEP"] = (line_x["SLEEP"], round(sleep_low, 3), height, tech.MN_WIDTH)
    vret_reach = max(column_vias(finger)) + VIA_PAD / 2
    lines["VRET"] = (columns(retention)[1][0], round(y_p - vret_reach, 3), height, VRET_WIDTH)

    # PINS
    def line_box(net):
        x, _, top, line_width = lines[net]
        return (round(x - line_width / 2, 3), y_n, round(x + line_width / 2, 3), top)

    def track_box(net):
        track = next(track for track in tracks if track.net == net and track.side == "p")
        return (track.low, round(track.y - tech.MN_WIDTH / 2, 3), track.high, round(track.y + tech.MN_WIDTH / 2, 3))

    pins = {
        "SLEEP": ("Metal3", line_box("SLEEP")),
        "VDD": ("Metal1", (0.0, round(y_vdd - RAIL / 2, 3), width, round(y_vdd + RAIL / 2, 3))),
        "VRET": ("Metal3", line_box("VRET")),
        "VDDA": ("Metal2", (0.0, 0.0, width, BAR)),
        "VSS": ("Metal1", (0.0, round(y_vss - RAIL / 2, 3), width, height)),
        "GH": ("Metal2", track_box("GH")),
        "GR": ("Metal2", track_box("GR")),
    }
    labels = {name: (metal, round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3))
              for name, (metal, box) in pins.items()}
    for name in ("SLEEP", "VRET"):
        metal, x, _ = labels[name]
        labels[name] = (metal, x, round(height - RAIL / 2, 3))
    labels["GH"] = ("Metal2", riser, pins["GH"][1][1] + tech.MN_WIDTH / 2)
    labels["GR"] = ("Metal2", line_x["GR"], pins["GR"][1][1] + tech.MN_WIDTH / 2)

    levels = dict(ring=y_ring, strip=y_strip, row_p=y_p, contact_p=contact_p, retention_top=retention_top, vdd=y_vdd,
                  contact_n=contact_n, row_n=y_n, vss=y_vss)
    wells = {"VDD": (x_ring, y_ring, x_ring_right, y_vdd),
             "VDDA": (x_retention, y_ring, x_retention_right, retention_top)}
    logic_stacks = [gate.stacks(y_p, y_n, gate_length) for gate in gates]
    return Plan(width, height, levels, riser, header, retention, gates, logic_stacks, tracks, lines, wells, pins,
                labels)


# DRAWING HELPERS
def via1_track(cell, x, y):
    """Via1 under a horizontal Metal2 track, its Metal1 capped vertically and its Metal2 along the track."""
    draw.square(cell, tech.VIA1, x, y, tech.VIA_SIZE)
    draw.box(cell, tech.METAL1, x - STUB / 2, y - VIA_PAD / 2, x + STUB / 2, y + VIA_PAD / 2)
    draw.box(cell, tech.METAL2, x - VIA_PAD / 2, y - tech.MN_WIDTH / 2, x + VIA_PAD / 2, y + tech.MN_WIDTH / 2)


def via2_track(cell, x, y):
    draw.square(cell, tech.VIA2, x, y, tech.VIA_SIZE)
    draw.box(cell, tech.METAL2, x - VIA_PAD / 2, y - tech.MN_WIDTH / 2, x + VIA_PAD / 2, y + tech.MN_WIDTH / 2)
    draw.box(cell, tech.METAL3, x - tech.MN_WIDTH / 2, y - VIA_PAD / 2, x + tech.MN_WIDTH / 2, y + VIA_PAD / 2)


def gate_poly(cell, device, y):
    """The device's gate poly run on to the height y."""
    gate = device.gate_box()
    if y > gate.top:
        draw.box(cell, tech.GATPOLY, gate.left, gate.top - 0.01, gate.right, y)
    else:
        draw.box(cell, tech.GATPOLY, gate.left, y, gate.right, gate.bottom + 0.01)


def gate_contact(cell, device, y, track_y, upward):
    """Poly from the gate to a contact at y, and Metal1 from there to a Via1 on the track at track_y, growing away
    from the device (upward for the pmos row) where M1.d asks for more."""
    x = round(device.gate_x, 3)
    gate_poly(cell, device, y)
    draw.poly_contact(cell, x, y)
    if upward:
        low = y - STRIP
        high = max(track_y + VIA_PAD / 2, low + STUB_LENGTH)
    else:
        high = y + STRIP
        low = min(track_y - VIA_PAD / 2, high - STUB_LENGTH)
    draw.box(cell, tech.METAL1, x - STUB / 2, low, x + STUB / 2, high)
    via1_track(cell, x, track_y)


def gate_bar(cell, stack, y, extra=()):
    """A poly bar at y joining every gate of the stack and reaching the x in extra, a contact at each of those x and
    Metal1 over the contacts."""
    xs = [round(device.gate_x, 3) for device in stack.devices] + list(extra)
    for device in stack.devices:
        gate_poly(cell, device, y)
    draw.box(cell, tech.GATPOLY, min(xs) - POLY_PAD, y - POLY_PAD, max(xs) + POLY_PAD, y + POLY_PAD)
    for x in xs:
        draw.poly_contact(cell, x, y)
    draw.box(cell, tech.METAL1, min(xs) - STRIP, y - STRIP, max(xs) + STRIP, y + STRIP)


def via_column(cell, x, y, height, metal3=False):
    """Via1 rows on a source or drain column of the given height, with Metal1 and Metal2 over them, and Via2 on
    top for a Metal3 line."""
    offsets = column_vias(height)
    reach = max(offsets) + VIA_PAD / 2
    for offset in offsets:
        draw.square(cell, tech.VIA1, x, y + offset, tech.VIA_SIZE)
        if metal3:
            draw.square(cell, tech.VIA2, x, y + offset, tech.VIA_SIZE)
    landing = STUB if len(offsets) > 1 else STACK_M1[0]
    draw.box(cell, tech.METAL1, x - landing / 2, y - reach, x + landing / 2, y + reach)
    reach = pad_reach(height)
    draw.box(cell, tech.METAL2, x - STACK_M2[0] / 2, y - reach, x + STACK_M2[0] / 2, y + reach)


def build(cell, sizes, pcells=True):
    """Draw pswitch into cell and return its plan. sizes: the pswitch widths of a checked periphery sizes file, in
    um."""
    layout = plan(sizes)
    lv = layout.levels

    # WELLS, RINGS AND RAILS
    for x0, y0, x1, y1 in layout.wells.values():
        ring(cell, "n", x0, y0, x1, y1, RING)
        draw.box(cell, tech.NWELL, x0 - RING_REACH, y0 - RING_REACH, x1 + RING_REACH, y1 + RING_REACH)
    inset = tech.PSD_PACT_ENCLOSURE
    Strap("VSS", 0.0, layout.width, lv["vss"], RAIL, tap=("p", inset, layout.width - inset)).draw(cell, label=False)
    draw.box(cell, tech.METAL1, 0.0, lv["vdd"] - RAIL / 2, layout.width, lv["vdd"] + RAIL / 2)
    draw.box(cell, tech.METAL2, 0.0, 0.0, layout.width, BAR)

    # HEADER
    # VDD comes down from the rail above and VDDA leaves on a Metal2 plate into the bar, so the gates are joined
    # under the fingers and reach GH through the riser at the left.
    header = layout.header.draw(cell, pcells)
    gate_bar(cell, header, lv["strip"], extra=(layout.riser,))
    draw.box(cell, tech.METAL1, layout.riser - STUB / 2, lv["strip"] - STRIP, layout.riser + STUB / 2,
             lv["contact_p"] + VIA_PAD / 2)
    finger = header.devices[0].shape["height"]
    top = lv["row_p"] + finger / 2
    for x, net in columns(header):
        if net == "VDD":
            draw.box(cell, tech.METAL1, x - tech.CNT_SIZE / 2, lv["row_p"], x + tech.CNT_SIZE / 2, lv["vdd"])
            draw.box(cell, tech.METAL1, x - HEADER_STUB / 2, top + tech.M1_SPACE, x + HEADER_STUB / 2, lv["vdd"])
        else:
            via_column(cell, x, lv["row_p"], finger)
    draw.box(cell, tech.METAL2, columns(header)[0][0], BAR - 0.01, columns(header)[-1][0],
             lv["row_p"] + pad_reach(finger))

    # RETENTION SWITCH
    retention = layout.retention.draw(cell, pcells)
    gate_bar(cell, retention, lv["contact_p"])
    x0, y0, x1, _ = layout.wells["VDDA"]
    for x, net in columns(retention):
        if net == "VDDA":
            draw.box(cell, tech.METAL1, x - tech.CNT_SIZE / 2, y0, x + tech.CNT_SIZE / 2, lv["row_p"])
        else:
            via_column(cell, x, lv["row_p"], retention.devices[0].shape["height"], metal3=True)
    # The VDDA ring's bottom side lies on the bar, and Via1s along it join the two.
    for x in spread_vias(x0, x1):
        draw.square(cell, tech.VIA1, x, y0, tech.VIA_SIZE)

    # LOGIC
    tracks = {(track.net, track.side): track for track in layout.tracks}
    for gate, (pmos, nmos) in zip(layout.gates, layout.logic):
        for side, stack, contact, supply, rail in (("p", pmos, lv["contact_p"], "VDD", lv["ring"] + RING / 2),
                                                    ("n", nmos, lv["contact_n"], "VSS", lv["vss"] - RAIL / 2)):
            stack.draw(cell, pcells)
            for device in stack.devices:
                gate_contact(cell, device, contact, tracks[(device.gate, side)].y, upward=side == "p")
            for device in stack.devices:
                for end in ("left", "right"):
                    column, net = device.column(end), device.net(end)
                    middle = column.center().y
                    if net == supply:
                        draw.box(cell, tech.METAL1, column.left, min(middle, rail), column.right, max(middle, rail))
                    elif net == gate.output:
                        via_column(cell, column.center().x, middle, tech.PAD, metal3=True)
                    elif column.height() < INNER:
                        draw.box(cell, tech.METAL1, column.left, middle - INNER / 2, column.right, middle + INNER / 2)

    # TRACKS AND METAL3 LINES
    for track in layout.tracks:
        draw.box(cell, tech.METAL2, track.low, track.y - tech.MN_WIDTH / 2, track.high, track.y + tech.MN_WIDTH / 2)
        for x in track.vias:
            via1_track(cell, x, track.y)
        for x in track.lines:
            via2_track(cell, x, track.y)
    for x, y0, y1, line_width in layout.lines.values():
        draw.box(cell, tech.METAL3, x - line_width / 2, y0, x + line_width / 2, y1)

    # LABELS
    for name, (metal, x, y) in layout.labels.items():
        draw.label(cell, metal, name, x, y)
    return layout


def spread_vias(x0, x1):
    """Via1 centres along a ring side from x0 to x1, at Via1 pitch and centred."""
    count = int((x1 - x0) / VIA_PITCH) + 1
    start = (x0 + x1) / 2 - (count - 1) * VIA_PITCH / 2
    return [grid(start + index * VIA_PITCH) for index in range(count)]
