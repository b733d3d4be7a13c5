import klayout.db as db

from blemra.checks.pex_labels import bitline_points

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}
VIAS = {"Via1": (19, 0), "Via2": (29, 0)}
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


def net_wiring(gds, net_name, cell_name="arr8x8", reach_um=3.0):
    """Area (um2) and perimeter (um) on each metal of one bitline of the tile (RBL[0]), and the Metal3 of other
    nets beside its Metal3 as (parallel run, spacing) in um, within reach. A line behind a nearer one is listed
    too.

    Only Metal1 to Metal3 and their vias are joined, which is enough for a bitline: it never runs on poly or
    diffusion, and a device terminal ends it.
    """
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell_name)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*number), name) for name, number in {**METALS, **VIAS}.items()}
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    point = bitline_points(layout, top).get(net_name)
    net = extractor.probe_net(layers["Metal3"], point) if point is not None else None
    if net is None:
        raise ValueError(f"no Metal3 of {net_name} in {gds}")
    shapes = {}
    for name in METALS:
        region = extractor.shapes_of_net(net, layers[name], True).merged()
        shapes[name] = (region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu)

    line = extractor.shapes_of_net(net, layers["Metal3"], True).merged()
    others = db.Region(db.RecursiveShapeIterator(layout, top, layout.layer(*METALS["Metal3"]))).merged() - line
    pairs = line.separation_check(others, round(reach_um / layout.dbu), False, db.Metrics.Projection)
    beside = [(pair.first.length() * layout.dbu, pair.distance() * layout.dbu) for pair in pairs.each()]
    return shapes, beside
