import klayout.db as db

from blemra import tech

LAYOUTS = []


def fresh(name="TOP"):
    """A cell in a layout of its own, which stays referenced, since a cell outlives its layout only while the
    layout is."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    LAYOUTS.append(layout)
    return layout.create_cell(name)


def region(cell, spec):
    found = db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec)))
    found.merge()
    return found
