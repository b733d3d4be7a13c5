import klayout.db as db
import pytest

from blemra import tech
from blemra.prim import Tiler
from blemra.prim import tiler as tiler_module
from blemra.prim.tapring import ring_contacts
from blemra.prim.tiler import RING_GAP, RING_WIDTH, STRAP_COLUMN, STRAPS, STRAP_WIDTH, through_lines

W, H = 4.51, 4.265

LAYOUTS = []


def test_strap_columns_stand_at_both_sides_and_every_fourth_column():
    assert Tiler(W, H, 8, 8).strap_boundaries() == [0, 4, 8]
    assert Tiler(W, H, 8, 4).strap_boundaries() == [0, 4]
    # a column count off the strap period still ends in a strap column at the array's right side
    assert Tiler(W, H, 8, 6).strap_boundaries() == [0, 4, 6]
    assert Tiler(W, H, 2, 1).strap_boundaries() == [0, 1]


def test_columns_step_by_the_pitch_and_skip_the_strap_columns():
    tiler = Tiler(W, H, 8, 8)
    assert tiler.strap_x() == [0.0, pytest.approx(STRAP_COLUMN + 4 * W), pytest.approx(2 * STRAP_COLUMN + 8 * W)]
    assert tiler.column_x(0) == pytest.approx(STRAP_COLUMN)
    assert tiler.column_x(3) - tiler.column_x(2) == pytest.approx(W)
    assert tiler.column_x(4) - tiler.column_x(3) == pytest.approx(W + STRAP_COLUMN)
    # the last cell meets the edge strap column, which closes the array
    assert tiler.column_x(7) + W == pytest.approx(tiler.strap_x()[-1])
    assert tiler.total_width == pytest.approx(8 * W + 3 * STRAP_COLUMN)
    assert tiler.total_height == pytest.approx(8 * H)


def test_rows_alternate_and_mirrored_rows_share_rails():
    tiler = Tiler(W, H, 8, 8)
    assert tiler.placement(0, 0)[1:] == (0.0, False)
    assert tiler.placement(1, 0)[1:] == (pytest.approx(2 * H), True)
    assert tiler.placement(2, 0)[1:] == (pytest.approx(2 * H), False)
    # the unmirrored pitch: the same point of rows 0 and 2 lies two rows apart
    assert tiler.to_array(2, 0, 1.0, 1.0)[1] - tiler.to_array(0, 0, 1.0, 1.0)[1] == pytest.approx(2 * H)
    # the mirrored pitch: row 1 turns the cell over, so its top rail is row 0's top rail
    assert tiler.to_array(1, 0, 0, H) == tiler.to_array(0, 0, 0, H)
    assert tiler.to_array(1, 0, 0, 0)[1] == pytest.approx(tiler.to_array(2, 0, 0, 0)[1])
    assert tiler.to_array(1, 0, 0, 1.0)[1] == pytest.approx(2 * H - 1.0)
    assert tiler.row_span(1, 0.5, 1.0) == (pytest.approx(2 * H - 1.0), pytest.approx(2 * H - 0.5))


def test_each_rail_line_appears_once():
    rails = Tiler(W, H, 8, 8).rails({"VSS": 0.0, "VDDA": H})
    assert [net for net, _ in rails] == ["VSS", "VDDA"] * 4 + ["VSS"]
    assert [y for _, y in rails] == pytest.approx([index * H for index in range(9)])


def test_bus_labels_follow_rows_and_columns():
    tiler = Tiler(W, H, 8, 8)
    labels = {"WL": ("Metal2", 2.0, 3.0), "BL": ("Metal3", 0.3, 3.3)}
    placed = {text: (metal, x, y) for text, metal, x, y in tiler.port_labels(labels, ["WL"], ["BL"])}
    assert sorted(placed) == sorted([f"WL[{index}]" for index in range(8)] + [f"BL[{index}]" for index in range(8)])
    assert placed["WL[0]"] == ("Metal2", pytest.approx(STRAP_COLUMN + 2.0), pytest.approx(3.0))
    assert placed["WL[1]"][2] == pytest.approx(2 * H - 3.0)
    assert placed["WL[7]"][2] == pytest.approx(8 * H - 3.0)
    assert placed["BL[4]"][1] == pytest.approx(tiler.column_x(4) + 0.3)


def test_ring_lies_outside_the_strap_columns():
    tiler = Tiler(W, H, 8, 8)
    x0, y0, x1, y1 = tiler.ring_box()
    assert x0 == pytest.approx(-(RING_GAP + RING_WIDTH / 2))
    assert x1 - tiler.total_width == pytest.approx(RING_GAP + RING_WIDTH / 2)
    assert y1 - tiler.total_height == pytest.approx(RING_GAP + RING_WIDTH / 2)
    assert tiler.margin == pytest.approx(RING_GAP + RING_WIDTH)


def test_ring_contacts_keep_their_spacing_across_zero():
    # contacts on both sides of 0 were once rounded towards zero, which put two of them one grid step too close
    points = ring_contacts(-0.75, -0.75, 41.03, 35.01, RING_WIDTH)
    for axis, fixed in ((1, -0.75), (0, -0.75)):
        line = sorted(point[1 - axis] for point in points if point[axis] == pytest.approx(fixed))
        assert len(line) > 10
        for low, high in zip(line, line[1:]):
            assert high - low >= tech.CNT_SIZE + tech.CNT_SPACE - 1e-9


@pytest.mark.parametrize("rows, cols, message", [(7, 8, "even"), (0, 8, "even"), (8, 0, "at least 1")])
def test_bad_shapes_are_refused(rows, cols, message):
    with pytest.raises(ValueError, match=message):
        Tiler(W, H, rows, cols)
    with pytest.raises(IndexError):
        Tiler(W, H, 8, 8).placement(8, 0)


# DRAWING, on a made-up cell: two rails, a Metal2 line across, a Metal3 line up, and a Metal2 stub
def made_up_cell():
    layout = db.Layout()
    layout.dbu = tech.DBU
    LAYOUTS.append(layout)
    cell = layout.create_cell("unit")
    width, height = 2.0, 3.0

    def box(spec, *corners):
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*corners))

    box(tech.METAL1, 0, -0.17, width, 0.17)
    box(tech.METAL1, 0, height - 0.17, width, height + 0.17)
    box(tech.METAL2, 0, 1.0, width, 1.2)
    box(tech.METAL2, 0, 2.0, 0.8, 2.2)  # touches the left side only
    box(tech.METAL3, 0.4, 0, 0.6, height)
    for metal, text, x, y in (("Metal2", "WL", 1.0, 1.1), ("Metal3", "BL", 0.5, 1.5)):
        cell.shapes(layout.layer(tech.METALS[metal][0], tech.LABEL_DATATYPE)).insert(db.DText(text, x, y))
    return cell, width, height


def test_through_lines_are_found_on_both_sides_only():
    cell, width, height = made_up_cell()
    lines = through_lines(cell, width, height)
    assert lines["horizontal"] == [("Metal1", -0.17, 0.17), ("Metal1", 2.83, 3.17), ("Metal2", 1.0, 1.2)]
    assert lines["vertical"] == [("Metal3", 0.4, 0.6)]


def test_drawn_array():
    cell, width, height = made_up_cell()
    top = cell.layout().create_cell("array")
    tiler = Tiler(width, height, 4, 6)
    tiler.draw(top, cell, {"VSS": (0.0, "p"), "VDDA": (height, "n")}, ["WL"], ["BL"])
    layout = top.layout()

    placed = [inst for inst in top.each_inst() if inst.cell.name == "unit"]
    assert len(placed) == 24
    assert sum(inst.dcplx_trans.is_mirror() for inst in placed) == 12

    def merged(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()

    # each Metal3 strap is one shape from beyond the ring's bottom to beyond its top
    low, high = -tiler.margin, tiler.total_height + tiler.margin
    for x in tiler.strap_x():
        for left in STRAPS.values():
            probe = db.Region(db.DBox(x + left, low, x + left + STRAP_WIDTH, high).to_itype(layout.dbu))
            pieces = merged(tech.METAL3) & probe
            assert pieces.count() == 1 and pieces.bbox() == probe.bbox()

    # the guard ring is one closed shape with one hole
    ring = merged(tech.ACTIV) & db.Region(db.DBox(-tiler.margin, -tiler.margin, -RING_GAP, high).to_itype(layout.dbu))
    assert ring.count() == 1
    activ = merged(tech.ACTIV)
    outer = [polygon for polygon in activ.each() if polygon.bbox().left == round(-tiler.margin / layout.dbu)]
    assert len(outer) == 1 and outer[0].holes() == 1

    # every Metal2 line runs across the strap columns, and the stub does not
    wordlines = merged(tech.METAL2) & db.Region(db.DBox(0, 1.0, tiler.total_width, 1.2).to_itype(layout.dbu))
    assert wordlines.count() == 1 and wordlines.area() == round(tiler.total_width / layout.dbu) * 200
    stub = merged(tech.METAL2) & db.Region(db.DBox(0, 2.0, STRAP_COLUMN, 2.2).to_itype(layout.dbu))
    assert stub.is_empty()

    texts = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    assert texts == {f"WL[{row}]" for row in range(4)} | {f"BL[{col}]" for col in range(6)} | {"VSS", "VDDA"}
    assert {cell.name for cell in layout.each_cell()} >= {"array_strap", "array_edge_left", "array_edge_right"}


def test_well_tap_keeps_nw_d_from_a_cell_at_its_side():
    # a cell holds N+ Activ half of Act.b from its side, so the strap's n-tap well must keep the rest of NW.d
    left, right = tiler_module.WELL_TAP
    assert left - tech.NW_TIE_ENCLOSURE + tech.ACT_SPACE / 2 >= tech.NW_NACT_SPACE - 1e-9
    assert STRAP_COLUMN - right - tech.NW_TIE_ENCLOSURE + tech.ACT_SPACE / 2 >= tech.NW_NACT_SPACE - 1e-9
