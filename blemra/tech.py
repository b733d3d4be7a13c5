# Rule values in um come from the kit's SG13G2 layout rules (chapters 5 and 7), as its KLayout deck reads them
# from its rule table. Each constant names its rule.

DBU = 0.001  # um per database unit
GRID = 0.005  # drawing grid of the offgrid rules
KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN_DATATYPE = 2
LABEL_DATATYPE = 25
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}

# ACTIVE AREA
ACT_WIDTH = 0.15  # Act.a
ACT_SPACE = 0.21  # Act.b
ACT_EXTENSION = 0.23  # Act.c, drain or source beyond the gate

# POLY
GAT_WIDTH = 0.13  # Gat.a
GAT_SPACE = 0.18  # Gat.b
GAT_ENDCAP = 0.18  # Gat.c, extension over Activ
GAT_ACT_SPACE = 0.07  # Gat.d
GAT_AREA = 0.09  # Gat.e, um2

# CONTACT
CNT_SIZE = 0.16  # Cnt.a
CNT_SPACE = 0.18  # Cnt.b
CNT_ACT_ENCLOSURE = 0.07  # Cnt.c
CNT_GAT_ENCLOSURE = 0.07  # Cnt.d
CNT_GAT_ACT_SPACE = 0.14  # Cnt.e, contact on poly to Activ
CNT_ACT_GAT_SPACE = 0.11  # Cnt.f, contact on Activ to poly

# METAL1
M1_WIDTH = 0.16  # M1.a
M1_SPACE = 0.18  # M1.b
M1_CNT_ENDCAP = 0.05  # M1.c1
M1_AREA = 0.09  # M1.d, um2
M1_WIDE = 0.30  # M1.e, a line wider than this
M1_WIDE_SPACE = 0.22  # M1.e, beside a wide line over a parallel run of more than 1 um

# VIA1, VIA2
VIA_SIZE = 0.19  # V1.a, V2.a
VIA_SPACE = 0.22  # V1.b, V2.b
M1_VIA_ENCLOSURE = 0.01  # V1.c
VIA_ENCLOSURE = 0.005  # M2.c, M3.c
VIA_ENDCAP = 0.05  # V1.c1, M2.c1, V2.c1

# METAL2, METAL3
MN_WIDTH = 0.20  # M2.a, M3.a
MN_SPACE = 0.21  # M2.b, M3.b
MN_AREA = 0.144  # M2.d, M3.d, um2
MN_WIDE = 0.39  # M2.e, M3.e, a line wider than this
MN_WIDE_SPACE = 0.24  # M2.e, M3.e, beside a wide line over a parallel run of more than 1 um

# WELLS AND IMPLANT
NW_WIDTH = 0.62  # NW.a
NW_SPACE_NETS = 1.80  # NW.b1, between NWells of different nets
NW_PACT_ENCLOSURE = 0.31  # NW.c, NWell around P+ Activ
NW_NACT_SPACE = 0.31  # NW.d, NWell to N+ Activ outside it
NW_TIE_ENCLOSURE = 0.24  # NW.e, NWell around its N+ tie
NW_PTIE_SPACE = 0.24  # NW.f, NWell to a P+ substrate tie
PSD_WIDTH = 0.31  # pSD.a
PSD_ENCLOSURE = 0.18  # pSD.c, around P+ Activ in NWell; the pmos PCell draws it
PSD_PACT_ENCLOSURE = 0.03  # pSD.c1, around a P+ tie in PWell
PSD_NACT_SPACE = 0.18  # pSD.d, to unrelated N+ Activ in PWell
PSD_NGATE_SPACE = 0.30  # pSD.j, to an NFET gate
PSD_PGATE_ENCLOSURE = 0.30  # pSD.i, around a PFET gate; the pmos PCell draws it
PSD_TIE_SPACE = 0.03  # pSD.d1, to N+ Activ in NWell
LATCHUP_TIE_DISTANCE = 20.0  # LU.b, from N+ Activ in PWell to a substrate tie

# PCELL FOOTPRINT
# SG13_dev's nmos and pmos with ng = 1, as drawn at the origin: source and drain pads of CNT_SIZE plus
# Cnt.c on each side, a gate at Cnt.f from the contacts, and under 0.3 um a dog-bone whose narrow channel
# is centred on the pads with Cnt.c + Gat.d from contact to gate. The Metal1 over a contact column is as high
# as the channel but at least the contact with its M1.c1 endcaps (0.26 um), so a dog-bone of 0.27 to 0.29 um
# has a taller column than the narrower ones.
PAD = CNT_SIZE + 2 * CNT_ACT_ENCLOSURE  # 0.30


def footprint(width, gate_length=0.13):
    """Where the PCell of this width puts its parts, relative to its origin: a dict of um values."""
    narrow = width < PAD - 1e-9
    gap = CNT_ACT_ENCLOSURE + GAT_ACT_SPACE if narrow else CNT_ACT_GAT_SPACE
    gate_left = CNT_ACT_ENCLOSURE + CNT_SIZE + gap
    length = round(2 * gate_left + gate_length, 3)
    height = PAD if narrow else width
    middle = height / 2
    metal = max(width, CNT_SIZE + 2 * M1_CNT_ENDCAP)
    return {
        "narrow": narrow,
        "length": length,
        "height": round(height, 3),
        "gate": (round(gate_left, 3), round(gate_left + gate_length, 3)),
        "channel": (round(middle - width / 2, 3), round(middle + width / 2, 3)),
        "poly": (round(middle - width / 2 - GAT_ENDCAP, 3), round(middle + width / 2 + GAT_ENDCAP, 3)),
        "columns": ((CNT_ACT_ENCLOSURE, CNT_ACT_ENCLOSURE + CNT_SIZE),
                    (round(length - CNT_ACT_ENCLOSURE - CNT_SIZE, 3), round(length - CNT_ACT_ENCLOSURE, 3))),
        "pads": ((0.0, PAD), (round(length - PAD, 3), length)),
        "metal": (round(middle - metal / 2, 3), round(middle + metal / 2, 3)),  # Metal1 of a column, low to high
    }

# READ BITLINE
# Metal3 RBL of the core with its crossings and neighbours: 6.19 fF over core8x8's 35.92 um from ring to ring at
# the first sizes, from `signoff extract signoff/sram11t.toml core8x8`. In the tile, colper and the joint to it add
# 3.09 fF (8.97 fF on each RBL of the extracted arr8x8 against 5.89 fF in core8x8, both at the sized cell).
RBL_WIRE_AF_PER_UM = 172
RBL_PERIPHERY_AF = 3090

# READ PATH WIRING
# The wiring on the storage and read nodes of the extracted sized cell (`signoff extract signoff/sram11t.toml
# cell11t`, M9 0.55 and M10 0.38 um): each node's coupling to RWL and between Q and QB kept, the rest taken to
# VSS, and N's 128 aF to RBL as well, because the RBL figure above already holds it. Without it the sizing column
# read 869 ps at ss_m40 against 999 ps on the extracted tile.
CELL_WIRING_AF = {
    ("G9", "RWL"): 70, ("G9", "VSS"): 267,
    ("G8", "RWL"): 119, ("G8", "VSS"): 375,
    ("N", "RWL"): 72, ("N", "VSS"): 712,
    ("Q", "RWL"): 64, ("Q", "VSS"): 633,
    ("QB", "RWL"): 78, ("QB", "VSS"): 647,
    ("Q", "QB"): 291,
}
