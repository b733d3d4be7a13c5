# Run by klayout -zz -r, which passes its -rd values (cell, out, root, and sizes, periphery, rows and cols where
# the drawing takes them) as globals.

import os
import sys
import traceback

sys.path.insert(0, root)  # noqa: F821, set by klayout -rd

import klayout.db as db  # noqa: E402

from blemra import array, sizes as sizes_file, tech  # noqa: E402
from blemra.cells import builder  # noqa: E402


def main():
    sizes_path = globals().get("sizes")
    widths = sizes_file.load(sizes_path, "cell11t")["width_um"] if sizes_path else None
    periphery_path = globals().get("periphery")
    periphery = sizes_file.load_periphery(periphery_path) if periphery_path else None
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = tech.TECHNOLOGY
    db.Library.library_by_name(tech.PCELL_LIBRARY)
    shape = globals().get("rows"), globals().get("cols")
    if shape == (None, None):
        top = layout.create_cell(cell)  # noqa: F821
        builder(cell)(top, widths, periphery)  # noqa: F821
    elif periphery is not None:
        array.build_tile(layout, widths, periphery, int(shape[0]), int(shape[1]))
    else:
        array.build_core(layout, widths, int(shape[0]), int(shape[1]))
    partial = out + ".partial"  # noqa: F821
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(partial, options)
    os.replace(partial, out)  # noqa: F821


try:
    main()
except Exception as error:  # klayout -zz exits 0 after an uncaught exception, so exit non-zero here
    if isinstance(error, sizes_file.SizesError):
        print(f"error: {error}", file=sys.stderr)
    else:
        traceback.print_exc()
    sys.exit(1)
