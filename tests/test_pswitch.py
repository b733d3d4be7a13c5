import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blemra import sizes, tech
from blemra.cells import pswitch
from geometry import fresh, region

ROOT = Path(__file__).resolve().parent.parent
PERIPHERY = ROOT / "tests" / "cases" / "sizes_periphery.json"
SIZES = sizes.load_periphery(PERIPHERY, ("pswitch",))["pswitch"]
PORTS = {"SLEEP": "Metal3", "VDD": "Metal1", "VRET": "Metal3", "VDDA": "Metal2", "VSS": "Metal1"}
PROBES = {"GH": "Metal2", "GR": "Metal2"}
SETS = {
    "committed": SIZES,
    "smallest": dict.fromkeys(SIZES, 0.15) | {"RETENTION": 0.3},
    "largest": dict.fromkeys(SIZES, 2.0),
    "dog-bones": {**SIZES, "NAND_R_P": 0.29, "INV_N": 0.27, "DELAY_N": 0.28, "HEADER": 1.5, "RETENTION": 1.2},
}
def on_grid(value):
    return abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


# DRAWN THROUGH THE COMMAND
def test_command_draws_labels_and_every_device(tmp_path):
    out = tmp_path / "pswitch.gds"
    done = subprocess.run([sys.executable, "-m", "blemra", "cell", "pswitch", "-o", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr

    layout = db.Layout()
    layout.read(str(out))
    (top,) = layout.top_cells()
    assert top.name == "pswitch"
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = next(name for name, spec in tech.METALS.items() if spec[0] == info.layer)
    assert labels == PORTS | PROBES

    kinds = [layout.cell(instance.cell_index).name.split("$")[0] for instance in top.each_inst()]
    assert kinds.count("pmos") == 8 + 2 + 9 and kinds.count("nmos") == 9 and len(kinds) == 28
    netlist = (tmp_path / "spice" / "pswitch.spice").read_text()
    assert netlist.count("sg13_lv_pmos") == 18 and netlist.count("sg13_lv_nmos") == 9


def test_a_retention_switch_that_cannot_split_is_refused(tmp_path):
    data = json.loads(PERIPHERY.read_text())
    data["pswitch"]["RETENTION"] = 0.25
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sizes.SizesError, match="two equal fingers"):
        pswitch.plan(sizes.load_periphery(path, ("pswitch",))["pswitch"])


# PLAN
@pytest.mark.parametrize("name", SETS)
def test_outputs_line_up_and_lines_keep_their_pitch(name):
    plan = pswitch.plan(SETS[name])
    for gate, (pmos, nmos) in zip(plan.gates, plan.logic):
        ends = [[device.column(end).center().x for device in stack.devices for end in ("left", "right")
                 if device.net(end) == gate.output] for stack in (pmos, nmos)]
        assert ends[0] and ends[1] and abs(ends[0][0] - ends[1][0]) < 1e-6, gate.name
    lines = sorted(plan.lines.values())
    for (x0, low0, high0, w0), (x1, low1, high1, w1) in zip(lines, lines[1:]):
        if min(high0, high1) > max(low0, low1):
            assert x1 - w1 / 2 - (x0 + w0 / 2) >= tech.MN_SPACE - 1e-9


@pytest.mark.parametrize("name", SETS)
def test_tracks_sharing_a_row_keep_apart(name):
    plan = pswitch.plan(SETS[name])
    for side in ("p", "n"):
        rows = {}
        for track in plan.tracks:
            if track.side == side:
                rows.setdefault(track.y, []).append(track)
                assert track.high - track.low >= pswitch.TRACK_LENGTH - 1e-9
        for row in rows.values():
            row.sort(key=lambda track: track.low)
            assert all(b.low - a.high >= tech.MN_SPACE - 1e-9 for a, b in zip(row, row[1:]))
    assert plan.track("GH", "p").index == plan.track("GR", "p").index == 0


@pytest.mark.parametrize("name", SETS)
def test_levels_are_on_grid_and_ordered(name):
    plan = pswitch.plan(SETS[name])
    levels = plan.levels
    order = ["ring", "strip", "row_p", "contact_p", "retention_top", "vdd", "contact_n", "row_n", "vss"]
    assert [levels[key] for key in order] == sorted(levels[key] for key in order)
    assert all(on_grid(value) for value in [plan.width, plan.height, *levels.values()])


def test_pins_sit_where_the_tile_expects_them():
    plan = pswitch.plan(SIZES)
    metal, (x0, y0, x1, y1) = plan.pins["VDDA"]
    assert metal == "Metal2" and (x0, y0, x1) == (0.0, 0.0, plan.width) and y1 - y0 >= 1.0
    for net in ("VDD", "VSS"):
        metal, (x0, y0, x1, y1) = plan.pins[net]
        assert metal == "Metal1" and (x0, x1) == (0.0, plan.width)
    assert plan.pins["VSS"][1][3] == plan.height
    for net in ("SLEEP", "VRET"):
        metal, box = plan.pins[net]
        assert metal == "Metal3" and box[3] == plan.height
    for name, (metal, x, y) in plan.labels.items():
        _, (x0, y0, x1, y1) = plan.pins[name]
        assert metal == plan.pins[name][0] and x0 <= x <= x1 and y0 <= y <= y1, name


def test_committed_sizes_footprint():
    plan = pswitch.plan(SIZES)
    assert (plan.width, plan.height) == pytest.approx((21.005, 8.59))


# DRAWN WITHOUT THE KIT
def test_two_wells_each_in_a_closed_ring_of_its_own():
    cell = fresh("pswitch")
    plan = pswitch.build(cell, SIZES, pcells=False)
    wells = region(cell, tech.NWELL)
    assert wells.count() == 2
    assert wells.space_check(round(tech.NW_SPACE_NETS / tech.DBU)).is_empty()

    active = region(cell, tech.ACTIV)
    for net, (x0, y0, x1, y1) in plan.wells.items():
        inside = db.DBox(x0, y0, x1, y1).enlarged(tech.PAD / 2, tech.PAD / 2)
        ring = active & db.Region(inside.to_itype(tech.DBU))
        assert ring.count() == 1 and ring[0].holes() == 1, net  # one closed band around its well
        well = wells & db.Region(inside.to_itype(tech.DBU))
        assert well.count() == 1
