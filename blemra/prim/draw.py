import klayout.db as db

from blemra import tech


def layer(cell, spec):
    return cell.layout().layer(*spec)


def box(cell, spec, x0, y0, x1, y1):
    """A rectangle on a layer, corners in um in any order."""
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    if shape.width() <= 0 or shape.height() <= 0:
        raise ValueError(f"empty box on layer {spec}: ({x0}, {y0}) to ({x1}, {y1})")
    cell.shapes(layer(cell, spec)).insert(shape)
    return shape


def square(cell, spec, x, y, size):
    half = size / 2
    return box(cell, spec, x - half, y - half, x + half, y + half)


def poly_contact(cell, x, y, metal="vertical"):
    """Cont on a 0.30 um GatPoly pad centred at (x, y), with its Metal1 endcaps along metal."""
    half = tech.CNT_SIZE / 2 + tech.CNT_GAT_ENCLOSURE
    box(cell, tech.GATPOLY, x - half, y - half, x + half, y + half)
    square(cell, tech.CONT, x, y, tech.CNT_SIZE)
    return metal_over_contact(cell, x, y, metal)


def metal_over_contact(cell, x, y, metal="vertical"):
    half = tech.CNT_SIZE / 2
    cap = half + tech.M1_CNT_ENDCAP
    if metal == "vertical":
        return box(cell, tech.METAL1, x - half, y - cap, x + half, y + cap)
    return box(cell, tech.METAL1, x - cap, y - half, x + cap, y + half)


def via1(cell, x, y):
    """Via1 with Metal1 0.21 x 0.29 um and Metal2 0.20 x 0.29 um, endcaps vertical."""
    half = tech.VIA_SIZE / 2
    square(cell, tech.VIA1, x, y, tech.VIA_SIZE)
    box(cell, tech.METAL1, x - half - tech.M1_VIA_ENCLOSURE, y - half - tech.VIA_ENDCAP,
        x + half + tech.M1_VIA_ENCLOSURE, y + half + tech.VIA_ENDCAP)
    box(cell, tech.METAL2, x - tech.MN_WIDTH / 2, y - half - tech.VIA_ENDCAP, x + tech.MN_WIDTH / 2, y + half + tech.VIA_ENDCAP)


def via2(cell, x, y):
    half = tech.VIA_SIZE / 2
    square(cell, tech.VIA2, x, y, tech.VIA_SIZE)
    box(cell, tech.METAL2, x - tech.MN_WIDTH / 2, y - half - tech.VIA_ENDCAP, x + tech.MN_WIDTH / 2, y + half + tech.VIA_ENDCAP)
    box(cell, tech.METAL3, x - tech.MN_WIDTH / 2, y - half - tech.VIA_ENDCAP, x + tech.MN_WIDTH / 2, y + half + tech.VIA_ENDCAP)


def stack_to_metal3(cell, x, y, pad_width=0.30, pad_height=0.48):
    """Via1 and Via2 stacked at (x, y) on a Metal2 pad that meets M2.d and reaches up from the vias."""
    via1(cell, x, y)
    via2(cell, x, y)
    bottom = y - tech.VIA_SIZE / 2 - tech.VIA_ENCLOSURE
    box(cell, tech.METAL2, x - pad_width / 2, bottom, x + pad_width / 2, bottom + pad_height)


def label(cell, metal, text, x, y):
    """A port or net name on the label purpose of a metal, and on its pin purpose a small square under it."""
    number, _ = tech.METALS[metal]
    layout = cell.layout()
    x, y = (round(value / tech.GRID) * tech.GRID for value in (x, y))
    cell.shapes(layout.layer(number, tech.LABEL_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    half = 0.05
    cell.shapes(layout.layer(number, tech.PIN_DATATYPE)).insert(db.DBox(x - half, y - half, x + half, y + half))


def stack_centred(cell, x, y, pad_width=0.30, pad_height=0.48):
    """Via1 and Via2 stacked at (x, y) on a Metal2 pad centred on them, which meets M2.d."""
    via1(cell, x, y)
    via2(cell, x, y)
    box(cell, tech.METAL2, x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2)
