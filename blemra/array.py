from blemra.cells import cell11t
from blemra.prim import Tiler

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


def build_core(layout, widths, rows, cols):
    """The cell core: rows x cols of cell11t with strap columns and the guard ring. Returns the top cell."""
    cell = layout.create_cell("cell11t")
    plan = cell11t.build(cell, widths)
    top = layout.create_cell(name(rows, cols))
    tiler = Tiler(plan.width, plan.height, rows, cols)
    tiler.draw(top, cell, {"VSS": (0.0, "p"), "VDDA": (plan.height, "n")}, ROW_PORTS, COLUMN_PORTS)
    return top


def build_tile(layout, widths, periphery, rows, cols):
    """The tile: the core, a colper under each column and the supply switch. Returns the top cell."""
    raise NotImplementedError("the tile's assembly is not drawn yet")
