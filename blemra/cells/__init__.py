NAMES = ("cell11t",)


def builder(name):
    """The drawing function of a cell; importing it needs klayout.db."""
    from blemra.cells import cell11t

    return {"cell11t": cell11t.build}[name]
