NAMES = ("cell11t", "colper", "pswitch")


def builder(name):
    """The drawing function of a cell, called as build(top, cell_widths, periphery); importing it needs
    klayout.db. cell_widths are the bitcell's checked widths, periphery the checked periphery sizes or None."""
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
