import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blemra import sizes, tech
from blemra.cells import cell11t, colper
from blemra.prim.tiler import cell_labels, through_lines
from geometry import fresh, region

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZED = sizes.load(CASES / "sizes_cell11t.json", "cell11t")["width_um"]
FIRST = sizes.load(CASES / "sizes_first.json", "cell11t")["width_um"]
PERIPHERY = sizes.load_periphery(CASES / "sizes_periphery.json", ("colper",))["colper"]
SETS = {
    "sized": SIZED,
    "first": FIRST,
    "all smallest": dict.fromkeys(SIZED, sizes.MIN_WIDTH_UM),
    "all largest": dict.fromkeys(SIZED, sizes.MAX_WIDTH_UM),
    "narrowest pitch": {**SIZED, "M5_M6": 0.3, "M7": 0.3, "M10": 0.3, "M8": 0.3, "M11": 0.3, "M2_M4": 0.3},
    "wide read pair": {**SIZED, "M9": 2.0, "M11": 2.0},
}
PORTS = {"DIN", "DOUT", "PRE_N", "BL", "BLB", "RBL", "VDD", "VSS"}

def drawn(widths):
    """colper drawn without its PCells, so that plain Python can read the wiring."""
    cell = fresh("colper")
    return cell, colper.build(cell, widths, PERIPHERY, pcells=False)


def um(value):
    return round(value / tech.DBU)


# GEOMETRY
@pytest.mark.parametrize("name", SETS)
def test_the_pitch_is_the_bitcell_width(name):
    plan = colper.plan(SETS[name], PERIPHERY)
    assert plan.width == cell11t.plan(SETS[name]).width
    assert plan.ring[0] == 0 and plan.ring[2] == plan.width


@pytest.mark.parametrize("name", ["sized", "all largest"])
def test_bitlines_follow_the_bitcell(name):
    widths = SETS[name]
    plan = colper.plan(widths, PERIPHERY)
    lines = cell11t.bitlines(widths)
    assert {net: plan.lines[net] for net in lines} == lines

    bitcell = fresh("cell11t")
    cell11t.build(bitcell, widths, pcells=False)
    labels = cell_labels(bitcell)
    assert {net: labels[net][1] for net in lines} == pytest.approx(lines, abs=1e-9)


def test_the_bitline_helper_sees_two_pitches():
    assert cell11t.bitlines(FIRST) != cell11t.bitlines(SETS["all largest"])


@pytest.mark.parametrize("name", ["sized", "narrowest pitch"])
def test_metal3_ports_reach_their_edges(name):
    cell, plan = drawn(SETS[name])
    metal3 = region(cell, tech.METAL3)
    for net, edge in (("BL", plan.height), ("BLB", plan.height), ("RBL", plan.height), ("DIN", 0), ("DOUT", 0)):
        x, y = plan.lines[net], um(edge)
        inside = db.Box(um(x - tech.MN_WIDTH / 2), y - 1 if y else 0, um(x + tech.MN_WIDTH / 2), y if y else 1)
        assert (db.Region(inside) - metal3).is_empty(), net
    assert metal3.bbox().top == um(plan.height) and metal3.bbox().bottom == 0


@pytest.mark.parametrize("name", ["sized", "all largest"])
def test_rails_cross_the_pitch(name):
    cell, plan = drawn(SETS[name])
    for net, spec, width in (("VSS", tech.METAL1, colper.RAIL), ("VDD", tech.METAL1, colper.RAIL),
                             ("PRE_N", tech.METAL2, tech.MN_WIDTH)):
        y = plan.rails[net]
        rail = db.Region(db.Box(0, um(y - width / 2), um(plan.width), um(y + width / 2)))
        assert (rail - region(cell, spec)).is_empty(), net
    lines = through_lines(cell, plan.width, plan.height)["horizontal"]
    assert any(metal == "Metal2" and low < plan.rails["PRE_N"] < high for metal, low, high in lines)


def test_the_ring_sides_sit_on_the_cell_sides():
    cell, plan = drawn(SIZED)
    half = um(tech.PAD / 2)
    _, low, _, high = (um(value) for value in plan.ring)
    for x in (0, um(plan.width)):
        side = db.Region(db.Box(x - half, low, x + half, high))
        for spec in (tech.ACTIV, tech.METAL1):
            assert (side - region(cell, spec)).is_empty(), (x, spec)
    well = region(cell, tech.NWELL).bbox()
    assert (well.left, well.right) == (-half - um(tech.NW_TIE_ENCLOSURE), um(plan.width) + half + um(tech.NW_TIE_ENCLOSURE))


def test_a_keeper_too_long_for_the_pitch_is_refused():
    with pytest.raises(ValueError, match="keeper"):
        colper.plan(SIZED, {**PERIPHERY, "KEEPER_L": 3.5})


# THROUGH THE COMMAND
def test_cell_draws_its_ports_and_ten_devices(tmp_path):
    out = tmp_path / "colper.gds"
    done = subprocess.run([sys.executable, "-m", "blemra", "cell", "colper", "-o", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(out))
    (top,) = layout.top_cells()
    assert top.name == "colper"
    assert set(cell_labels(top)) == PORTS | {"SENSE"}
    kinds = [inst.cell.basic_name() for inst in top.each_inst()]
    assert sorted(kinds) == ["nmos"] * 4 + ["pmos"] * 6
    assert (tmp_path / "spice" / "colper.spice").read_text().count("sg13_lv_") == 10
