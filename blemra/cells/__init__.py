NAMES = ("cell11t", "colper", "pswitch")

# What each cell is drawn from: whether it follows the bitcell's sizes (colper takes its pitch), and the parts
# of the periphery's sizes it needs.
INPUTS = {"cell11t": (True, ()), "colper": (True, ("colper",)), "pswitch": (False, ("pswitch",))}


def builder(name):
    """The drawing function of a cell, called as build(top, cell_widths, periphery); importing it needs
    klayout.db. cell_widths are the bitcell's checked widths and periphery the checked periphery sizes, each
    None where INPUTS says the cell does not take them."""
    if name == "cell11t":
        from blemra.cells import cell11t

        return lambda top, widths, periphery: cell11t.build(top, widths)
    if name == "colper":
        from blemra.cells import colper

        return lambda top, widths, periphery: colper.build(top, widths, periphery["colper"])
    if name == "pswitch":
        from blemra.cells import pswitch

        return lambda top, widths, periphery: pswitch.build(top, periphery["pswitch"])
    raise KeyError(name)
