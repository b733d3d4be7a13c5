import argparse
import sys

import klayout.db as db

TEXT = (30, 25)  # Metal3 label
NETS = ("BL", "BLB", "RBL")


def bitline_points(layout, top):
    """Where each column's BL, BLB and RBL can be labelled at the top, as {'RBL[0]': Point, ...} in dbu.

    The column of a colper instance is the one whose DIN[c] port label lies on the vertical DIN line through
    that instance's own DIN label.
    """
    text = layout.layer(*TEXT)
    ports = {shape.text_string: shape.text.trans.disp for shape in top.shapes(text).each() if shape.is_text()}
    colper = layout.cell("colper")
    if colper is None:
        raise SystemExit(f"error: {top.name} holds no colper")
    inner = {shape.text_string: shape.text.trans.disp for shape in colper.shapes(text).each() if shape.is_text()}
    missing = [name for name in ("DIN", *NETS) if name not in inner]
    if missing:
        raise SystemExit(f"error: colper has no Metal3 label {', '.join(missing)}")

    points = {}
    for instance in top.each_inst():
        if instance.cell.name != "colper":
            continue
        at = instance.cplx_trans * db.Point(inner["DIN"])
        column = [name for name, position in ports.items() if name.startswith("DIN[") and position.x == at.x]
        if len(column) != 1:
            raise SystemExit(f"error: no DIN[c] port label on the colper at {instance.cplx_trans}")
        index = column[0][4:-1]
        for net in NETS:
            points[f"{net}[{index}]"] = instance.cplx_trans * db.Point(inner[net])
    return points


def label(source, out, cell_name="arr8x8"):
    """Copy the tile with a top-level label on each column's BL, BLB and RBL.

    KLayout names a net only from a label in the cell that owns the net, and the tile's bitlines are labelled
    in colper alone, so an extraction of the plain tile calls them $N.
    """
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(cell_name)
    if top is None:
        raise SystemExit(f"error: {source} holds no cell {cell_name}")
    points = bitline_points(layout, top)
    for name, point in points.items():
        top.shapes(layout.layer(*TEXT)).insert(db.Text(name, db.Trans(point.to_v())))
    layout.write(out)
    return len(points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blemra.checks.pex_labels",
                                     description="Label the tile's bitlines at the top for a KLayout extraction.")
    parser.add_argument("gds", help="the tile's layout (build/arr8x8.gds)")
    parser.add_argument("out", help="labelled copy to write")
    arguments = parser.parse_args(argv)
    count = label(arguments.gds, arguments.out)
    print(f"wrote {arguments.out} with {count} bitline labels")


if __name__ == "__main__":
    sys.exit(main())
