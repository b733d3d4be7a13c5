import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from blemra import tech
from blemra.cli import kit_environment
from blemra.prim import CrossPair, MosStack, Strap, TapRing
from blemra.prim.tapring import ring
from geometry import fresh, region

ROOT = Path(__file__).resolve().parent.parent


def test_equal_widths_share_a_pad():
    stack = MosStack("nmos", [("A", 0.4, "x", "g1", "m"), ("B", 0.4, "m", "g2", "y")], x=1.0, y=2.0)
    first, second = stack.devices
    assert second.x == pytest.approx(first.x + first.length - tech.PAD)
    assert stack.bridges == []
    assert first.column("right") == second.column("left")


def test_unequal_widths_stand_apart_with_a_bridge():
    stack = MosStack("nmos", [("A", 0.4, "x", "g1", "m"), ("B", 0.5, "m", "g2", "y")], x=0.0, y=0.0)
    first, second = stack.devices
    assert second.x - (first.x + first.length) == pytest.approx(tech.ACT_SPACE)
    assert stack.bridges == [(first, second)]
    cell = fresh()
    stack.draw(cell, pcells=False)
    metal = region(cell, tech.METAL1)
    assert metal.bbox().left == round(first.column("right").left / tech.DBU)
    assert metal.bbox().right == round(second.column("left").right / tech.DBU)


def test_different_nets_get_no_bridge():
    stack = MosStack("nmos", [("A", 0.4, "x", "g1", "m"), ("B", 0.4, "n", "g2", "y")])
    assert stack.bridges == [] and stack.devices[1].x > stack.devices[0].x + stack.devices[0].length


def test_rows_are_centred_on_their_line():
    stack = MosStack("pmos", [("A", 0.15, "x", "g", "y"), ("B", 0.6, "y", "g", "z")], y=1.0)
    for device in stack.devices:
        low, high = device.channel()
        assert (low + high) / 2 == pytest.approx(1.0)


def test_bad_stacks():
    with pytest.raises(ValueError, match="nmos or pmos"):
        MosStack("nfet", [("A", 0.4, "a", "b", "c")])
    with pytest.raises(ValueError, match="at least one"):
        MosStack("nmos", [])


def test_tap_contacts_keep_their_rules():
    for length in (0.30, 0.33, 0.64, 1.0, 4.51):
        tap = TapRing("p", 0.0, length, 0.0)
        xs = tap.contacts()
        assert xs[0] - tech.CNT_SIZE / 2 >= tech.CNT_ACT_ENCLOSURE - 1e-9
        assert length - xs[-1] - tech.CNT_SIZE / 2 >= tech.CNT_ACT_ENCLOSURE - 1e-9
        for left, right in zip(xs, xs[1:]):
            assert right - left >= tech.CNT_SIZE + tech.CNT_SPACE - 1e-9
        for x in xs:
            assert abs(x / tech.GRID - round(x / tech.GRID)) < 1e-6
    assert len(TapRing("p", 0.0, 0.64, 0.0).contacts()) == 2
    assert len(TapRing("p", 0.0, 0.63, 0.0).contacts()) == 1


def test_abutting_taps_keep_cnt_b_across_the_side():
    for length in (0.64, 1.40, 4.51, 4.52):
        left = TapRing("p", 0.0, length, 0.0, abutting=True).contacts()
        right = [x + length for x in left]
        assert right[0] - left[-1] >= tech.CNT_SIZE + tech.CNT_SPACE - 1e-9, length
        assert left[0] - tech.CNT_SIZE / 2 >= tech.CNT_SPACE / 2 - 1e-9
    # without abutting, the ends keep only Cnt.c, which fails Cnt.b against a neighbour's tap
    plain = TapRing("p", 0.0, 4.51, 0.0).contacts()
    assert (plain[0] + 4.51) - plain[-1] < tech.CNT_SIZE + tech.CNT_SPACE


def test_closed_ring_has_one_hole_and_its_implant():
    for kind, implant in (("p", tech.PSD), ("n", tech.NWELL)):
        cell = fresh()
        ring(cell, kind, 0, 0, 5, 4)
        activ = region(cell, tech.ACTIV)
        assert activ.count() == 1 and list(activ.each())[0].holes() == 1
        assert activ.bbox() == db.DBox(-0.15, -0.15, 5.15, 4.15).to_itype(tech.DBU)
        assert (region(cell, tech.METAL1) ^ activ).is_empty()
        grown = region(cell, implant).bbox()
        grow = tech.PSD_PACT_ENCLOSURE if kind == "p" else tech.NW_TIE_ENCLOSURE
        assert grown.left == round((-0.15 - grow) / tech.DBU)
        contacts = region(cell, tech.CONT)
        assert contacts.count() > 20 and (contacts - activ).is_empty()
        assert contacts.space_check(round(tech.CNT_SPACE / tech.DBU)).is_empty()


def test_bad_rings():
    with pytest.raises(ValueError, match="kind"):
        ring(fresh(), "x", 0, 0, 5, 5)
    with pytest.raises(ValueError, match="at least"):
        ring(fresh(), "p", 0, 0, 5, 5, width=0.29)
    with pytest.raises(ValueError, match="no room"):
        ring(fresh(), "p", 0, 0, 0.5, 5)


def test_tap_kinds_draw_their_implant_and_well():
    cell = fresh()
    TapRing("p", 0, 1, 0).draw(cell)
    assert not region(cell, tech.PSD).is_empty() and region(cell, tech.NWELL).is_empty()
    cell = fresh()
    TapRing("n", 0, 1, 0).draw(cell)
    well = region(cell, tech.NWELL).bbox()
    assert well.left == -round(tech.NW_TIE_ENCLOSURE / tech.DBU) and region(cell, tech.PSD).is_empty()


def test_bad_taps_and_rails():
    with pytest.raises(ValueError, match="kind"):
        TapRing("x", 0, 1, 0)
    with pytest.raises(ValueError, match="at least"):
        TapRing("p", 0, 0.29, 0)
    with pytest.raises(ValueError, match="M1.a"):
        Strap("VSS", 0, 1, 0, width=0.15)


def test_rail_is_labelled():
    cell = fresh()
    Strap("VSS", 0, 2, 0, tap=("p", 0, 2)).draw(cell)
    texts = [shape.text.string for shape in cell.shapes(cell.layout().layer(8, tech.LABEL_DATATYPE)).each()]
    assert texts == ["VSS"]


def test_crosspair_gates_join_both_rows():
    pair = CrossPair(("M1", "M2", "M3", "M4"), (0.15, 0.4), 2.0, 1.0, 3.0, 1.5, 1.9, 0.9, 3.1)
    for side, (lower, upper) in {"left": ("M2", "M1"), "right": ("M4", "M3")}.items():
        x0, y0, x1, y1 = pair.gates[side]
        assert y0 < pair.low[lower].gate_box().top and y1 > pair.high[upper].gate_box().bottom
        assert x0 <= pair.low[lower].gate_box().left and x1 >= pair.high[upper].gate_box().right
    assert pair.pad_x("left") < 2.0 < pair.pad_x("right")
    assert pair.low["M2"].column("right").center().x == pytest.approx(2.0)
    assert pair.high["M1"].column("right").center().x == pytest.approx(2.0)


PROBE = """
import json, klayout.db as db
db.Library.library_by_name("SG13_dev")
layout = db.Layout(); layout.technology_name = "sg13g2"
found = {}
for kind in ("nmos", "pmos"):
    for width in WIDTHS:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": "0.13u", "ng": "1"})
        def boxes(number):
            return [[b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu]
                    for b in (p.bbox() for p in db.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged().each())]
        found[f"{kind} {width:g}"] = {"activ": boxes(1), "poly": boxes(5), "cont": boxes(6), "metal1": boxes(8)}
open(OUT, "w").write(json.dumps(found))
"""


def test_footprint_model_matches_the_kit_pcells(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH, so the PCell footprint can't be compared"
    widths = [0.15, 0.2, 0.26, 0.27, 0.29, 0.3, 0.4, 0.5, 0.63, 1.0, 1.5, 1.97, 2.0]
    script = tmp_path / "probe.py"
    out = tmp_path / "found.json"
    script.write_text(PROBE.replace("WIDTHS", repr(widths)).replace("OUT", repr(str(out))))
    with kit_environment() as environment:
        subprocess.run([klayout, "-zz", "-r", str(script)], env=environment, check=True, timeout=120)
    found = json.loads(out.read_text())
    for kind in ("nmos", "pmos"):
        for width in widths:
            shape = tech.footprint(width)
            pcell = found[f"{kind} {width:g}"]
            (activ,) = pcell["activ"]
            assert activ == pytest.approx([0, 0, shape["length"], shape["height"]], abs=1e-6), (kind, width)
            (poly,) = pcell["poly"]
            assert poly == pytest.approx([shape["gate"][0], shape["poly"][0], shape["gate"][1], shape["poly"][1]], abs=1e-6)
            lefts = sorted({round(box[0], 3) for box in pcell["cont"]})
            assert lefts == pytest.approx([shape["columns"][0][0], shape["columns"][1][0]], abs=1e-6)
            (device,) = MosStack(kind, [("M", width, "a", "g", "b")], y=shape["height"] / 2).devices
            expected = [value for side in ("left", "right") for box in [device.column(side)]
                        for value in (box.left, box.bottom, box.right, box.top)]
            drawn = [value for box in sorted(pcell["metal1"]) for value in box]
            assert drawn == pytest.approx(expected, abs=1e-6), (kind, width)
