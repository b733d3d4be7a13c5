import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blemra import netlist, tech
from blemra.prim.tiler import RING_WIDTH

ROOT = Path(__file__).resolve().parent.parent
PORTS = set(netlist.tile_ports(8, 8))


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    out = folder / "arr8x8.gds"
    done = subprocess.run([sys.executable, "-m", "blemra", "array", "cell11t", "--rows", "8", "--cols", "8", "--header",
                           "-o", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(out))
    return layout, (folder / "spice" / "arr8x8.spice").read_text()


def top_labels(layout):
    (top,) = layout.top_cells()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(layout.get_info(index).layer)
    return top, found


def test_the_tile_labels_its_ports_and_nothing_else(tile):
    layout, _ = tile
    top, found = top_labels(layout)
    assert top.name == "arr8x8"
    assert set(found) == PORTS
    assert all(len(layers) == 1 for layers in found.values())


def test_the_tile_holds_the_core_the_periphery_and_the_switch(tile):
    layout, text = tile
    (top,) = layout.top_cells()
    counts = {}
    for instance in top.each_inst():
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    assert counts["cell11t"] == 64 and counts["colper"] == 8 and counts["pswitch"] == 1
    lines = text.splitlines()
    assert sum(line.endswith(" cell11t") and line.startswith("Xr") for line in lines) == 64
    assert sum(line.endswith(" colper") and line.startswith("Xp") for line in lines) == 8
    assert sum(line.endswith(" pswitch") and line.startswith("Xsw") for line in lines) == 1
    header = next(line for line in lines if line.startswith(".subckt arr8x8 "))
    assert header.split()[2:] == netlist.tile_ports(8, 8)


def test_the_outer_ring_is_closed_and_holds_everything(tile):
    layout, _ = tile
    (top,) = layout.top_cells()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*tech.ACTIV))).merged()
    # the outer ring is the one Activ shape with a hole that holds every other Activ shape
    rings = [shape for shape in activ.each() if shape.holes() == 1]
    outer = max(rings, key=lambda shape: shape.bbox().area())
    inside = db.Region(outer.bbox()) - db.Region(outer)
    assert (activ - db.Region(outer)).inside(inside).count() == (activ - db.Region(outer)).count()
    assert outer.bbox().width() * layout.dbu - 2 * RING_WIDTH > 0
