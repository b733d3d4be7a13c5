import math
import re

import klayout.db as db
import pytest

from blemra import cli, tech
from blemra.checks import coverage
from blemra.prim import draw
from blemra.prim.tapring import ring
from tests.geometry import fresh

TAPS_ONLY = coverage.Rules(tile_ring=False, well_rings=False, straps=0)
TILE = coverage.Rules(tile_ring=True, well_rings=False, straps=0)
WELLS = coverage.Rules(tile_ring=False, well_rings=True, straps=0)


# SMALL LAYOUTS
def device(cell, x0, y0, x1, y1, pmos=False):
    """A diffusion with a gate across its middle."""
    draw.box(cell, tech.ACTIV, x0, y0, x1, y1)
    middle = (x0 + x1) / 2
    draw.box(cell, tech.GATPOLY, middle - 0.065, y0 - 0.18, middle + 0.065, y1 + 0.18)
    if pmos:
        draw.box(cell, tech.PSD, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def tap(cell, kind, x0, y0, x1, y1):
    draw.box(cell, tech.ACTIV, x0, y0, x1, y1)
    draw.square(cell, tech.CONT, (x0 + x1) / 2, (y0 + y1) / 2, tech.CNT_SIZE)
    if kind == "p":
        draw.box(cell, tech.PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def judge(cell, rules):
    return coverage.check(cell.layout(), cell, rules)


def kinds(report):
    return [kind for kind, _ in report.violations]


def distance_in(text):
    return float(re.search(r"([0-9.]+) um from the nearest", text).group(1))


def cut(cell, spec, x0, y0, x1, y1):
    """Take a box out of a layer of the cell."""
    shapes = cell.shapes(draw.layer(cell, spec))
    kept = db.Region(shapes) - db.Region(db.DBox(x0, y0, x1, y1).to_itype(tech.DBU))
    shapes.clear()
    shapes.insert(kept)


# TIE REACH
@pytest.mark.parametrize("far, passes", [(19.99, True), (20.01, False)])
def test_nmos_reach_either_side_of_the_limit(far, passes):
    cell = fresh()
    tap(cell, "p", 0, 0, 0.5, 0.5)
    device(cell, 0.5 + far - 1.0, 0, 0.5 + far, 0.3)
    report = judge(cell, TAPS_ONLY)
    assert report.passed == passes
    if not passes:
        assert kinds(report) == ["uncovered nmos"]
        assert distance_in(report.violations[0][1]) == pytest.approx(far, abs=0.002)


@pytest.mark.parametrize("far, passes", [(19.99, True), (20.01, False)])
def test_pmos_reach_either_side_of_the_limit(far, passes):
    cell = fresh()
    draw.box(cell, tech.NWELL, -1, -1, far + 2, 1.5)
    tap(cell, "n", 0, 0, 0.5, 0.5)
    device(cell, 0.5 + far - 1.0, 0, 0.5 + far, 0.3, pmos=True)
    report = judge(cell, TAPS_ONLY)
    assert report.passed == passes
    assert kinds(report) == ([] if passes else ["uncovered pmos"])


def test_a_tie_in_another_well_does_not_cover_a_pmos():
    cell = fresh()
    draw.box(cell, tech.NWELL, -1, -1, 3, 1.5)
    draw.box(cell, tech.NWELL, 6, -1, 40, 1.5)
    tap(cell, "n", 0, 0, 0.5, 0.5)
    tap(cell, "n", 38, 0, 38.5, 0.5)
    device(cell, 7, 0, 8, 0.3, pmos=True)
    report = judge(cell, TAPS_ONLY)
    assert kinds(report) == ["uncovered pmos"]
    assert distance_in(report.violations[0][1]) == pytest.approx(31.0)  # to the tie at 38 um, not the one at 0.5 um


def test_reported_distance_against_a_hand_calculation():
    # The diffusion's far corner (16.5, 16.5) is 15.5 um from the tie's corner (1, 1) in x and in y.
    cell = fresh()
    tap(cell, "p", 0, 0, 1, 1)
    device(cell, 16, 16, 16.5, 16.5)
    report = judge(cell, TAPS_ONLY)
    text = report.violations[0][1]
    assert distance_in(text) == pytest.approx(math.hypot(15.5, 15.5), abs=0.002)
    assert text.startswith("at (16.5, 16.5) um")


def test_a_diagonal_just_inside_the_reach_passes():
    # Far corner (13, 16.49) from the tie's corner (1, 1): 12 and 15.49 um, 19.594 um in all.
    cell = fresh()
    tap(cell, "p", 0, 0, 1, 1)
    device(cell, 12, 16, 13, 16.49)
    assert judge(cell, TAPS_ONLY).passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_tie_and_farthest_point_in_either_order(order):
    ties = [db.Box(0, 0, 1000, 1000), db.Box(30000, 0, 31000, 1000)]  # 1 um ties at 0 and 30 um
    region = db.Region()
    for index in order:
        region.insert(ties[index])
    assert coverage.point_distance(db.Point(25000, 500), region) == pytest.approx(5000)
    assert coverage.point_distance(db.Point(5000, 500), region) == pytest.approx(4000)

    # an L whose arms end 21 and 24 um from a tie at the origin, drawn from either end
    points = [db.Point(21000, 0), db.Point(24000, 0), db.Point(24000, 3000), db.Point(23000, 3000),
              db.Point(23000, 1000), db.Point(21000, 1000)]
    piece = db.Polygon(points if order == (0, 1) else list(reversed(points)))
    distance, x, y = coverage.farthest(piece, db.Region(db.Box(-1000, -1000, 0, 0)))
    assert (x, y) == (24000, 3000)
    assert distance == pytest.approx(math.hypot(24000, 3000))


def test_two_uncovered_devices_are_both_reported():
    cell = fresh()
    tap(cell, "p", 0, 0, 0.5, 0.5)
    device(cell, 25, 0, 26, 0.3)
    device(cell, 21, 5, 22, 5.3)
    report = judge(cell, TAPS_ONLY)
    assert kinds(report) == ["uncovered nmos", "uncovered nmos"]
    assert report.violations[0][1].startswith("at (26.0, 0.3) um: 25.5 um")
    assert report.violations[1][1].startswith("at (22.0, 5.3) um: 22.029 um")


def test_a_diffusion_across_a_well_edge():
    cell = fresh()
    draw.box(cell, tech.NWELL, 0.5, -1, 3, 1)
    tap(cell, "p", -2, 0, -1.5, 0.5)
    tap(cell, "n", 2, 0, 2.5, 0.5)
    device(cell, 0, 0, 1, 0.3)
    assert "mixed diffusion" in kinds(judge(cell, TAPS_ONLY))


# GUARD RINGS
def tile_with_ring(kind="p"):
    cell = fresh()
    device(cell, 2, 2, 3, 2.3)
    tap(cell, "p", 4, 2, 4.5, 2.5)
    ring(cell, kind, 0, 0, 6, 5)
    return cell


def test_a_closed_p_ring_encloses_the_tile():
    report = judge(tile_with_ring(), TILE)
    assert report.passed
    assert report.counts["rings"] == 1


def test_a_ring_open_by_one_grid_step_fails():
    cell = tile_with_ring()
    cut(cell, tech.ACTIV, 5.85, 2.0, 6.15, 2.0 + tech.GRID)
    report = judge(cell, TILE)
    assert kinds(report) == ["open tile ring"]
    assert "is open" in report.violations[0][1]


def test_an_n_ring_around_the_tile_is_the_wrong_type():
    assert "open tile ring" in kinds(judge(tile_with_ring("n"), TILE))


def well_with_ring(closed=True):
    cell = fresh()
    draw.box(cell, tech.NWELL, -0.5, -0.5, 6.5, 5.5)
    device(cell, 2, 2, 3, 2.3, pmos=True)
    if closed:
        ring(cell, "n", 0, 0, 6, 5)
    else:
        tap(cell, "n", 4, 2, 4.5, 2.5)
    tap(cell, "p", 8, 2, 8.5, 2.5)
    return cell


def test_a_well_in_its_own_n_ring_passes():
    assert judge(well_with_ring(), WELLS).passed


def test_a_well_without_a_ring_fails():
    report = judge(well_with_ring(closed=False), WELLS)
    assert kinds(report) == ["open well ring"]


def test_a_well_ring_open_by_one_grid_step_fails():
    cell = well_with_ring()
    cut(cell, tech.ACTIV, 2.0, -0.15, 2.0 + tech.GRID, 0.15)
    assert kinds(judge(cell, WELLS)) == ["open well ring"]


# STRAPS
def strapped_tile(lines=(2.0, 6.0), cell=None, left=0.0):
    """A p-ring around a tapped VSS rail at y = 10, with a Metal3 strap on a via stack over the rail at each
    x of lines, from the ring's outer bottom side to its outer top side; all moved right by left."""
    cell = cell or fresh()
    ring(cell, "p", left, 0, left + 10, 20)
    draw.box(cell, tech.ACTIV, left + 1, 9.85, left + 9, 10.15)
    draw.box(cell, tech.PSD, left + 0.97, 9.82, left + 9.03, 10.18)
    draw.box(cell, tech.METAL1, left + 1, 9.83, left + 9, 10.17)
    for x in (1.5, 4.5, 7.5):
        draw.square(cell, tech.CONT, left + x, 10, tech.CNT_SIZE)
    device(cell, left + 3, 12, left + 4, 12.3)
    device(cell, left + 3, 7, left + 4, 7.3)
    for x in lines:
        draw.stack_centred(cell, left + x, 10)
        draw.box(cell, tech.METAL3, left + x - 0.2, -0.15, left + x + 0.2, 20.15)
    return cell


def test_straps_from_ring_to_ring_pass():
    report = judge(strapped_tile(), coverage.Rules(tile_ring=True, well_rings=False, straps=2))
    assert report.passed
    assert report.counts["straps"] == 2


def test_a_strap_cut_by_one_grid_step_fails():
    cell = strapped_tile()
    cut(cell, tech.METAL3, 5.5, 15.0, 6.5, 15.0 + tech.GRID)
    report = judge(cell, coverage.Rules(tile_ring=True, well_rings=False, straps=2))

    # the upper half is joined to no tie, so it is no supply strap and only the count finds it
    assert kinds(report) == ["broken strap", "missing strap"]
    assert report.violations[0][1] == "at x = 6.0 um: Metal3 from the bottom of the ring ends at y = 15.0 um, short of its top"


def test_both_halves_of_a_strap_with_a_tie_each_are_reported():
    cell = strapped_tile()
    for x in (2.0, 6.0):
        draw.stack_centred(cell, x, 17)
    draw.box(cell, tech.ACTIV, 1, 16.85, 9, 17.15)
    draw.box(cell, tech.PSD, 0.97, 16.82, 9.03, 17.18)
    draw.box(cell, tech.METAL1, 1, 16.83, 9, 17.17)
    draw.square(cell, tech.CONT, 4.5, 17, tech.CNT_SIZE)
    cut(cell, tech.METAL3, 5.5, 15.0, 6.5, 15.0 + tech.GRID)
    report = judge(cell, coverage.Rules(tile_ring=True, well_rings=False, straps=2))
    assert kinds(report) == ["broken strap", "broken strap", "missing strap"]
    assert report.violations[1][1] == "at x = 6.0 um: Metal3 from the top of the ring ends at y = 15.005 um, short of its bottom"


def test_a_missing_strap_fails_and_an_unconnected_line_is_no_strap():
    cell = strapped_tile(lines=(2.0,))
    draw.box(cell, tech.METAL3, 5.8, -0.15, 6.2, 15)  # a signal line on Metal3, joined to no tie
    report = judge(cell, coverage.Rules(tile_ring=True, well_rings=False, straps=2))
    assert kinds(report) == ["missing strap"]
    assert "1 supply strap runs from ring to ring, 2 expected" in report.violations[0][1]


# BAD INPUT
def write(cell, path):
    cell.layout().write(str(path))
    return path


def refused(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        cli.main(["coverage", *arguments])
    return str(stop.value.code)


def test_missing_empty_and_garbled_files_fail(tmp_path, capsys):
    assert refused(capsys, [str(tmp_path / "none.gds")]).endswith("none.gds does not exist")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert "is empty" in refused(capsys, [str(empty)])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    assert "can't be read" in refused(capsys, [str(garbled)])


def test_a_layout_without_cells_fails(tmp_path, capsys):
    layout = db.Layout()
    path = tmp_path / "nothing.gds"
    layout.write(str(path))
    assert "holds no cell" in refused(capsys, [str(path)])


def test_a_missing_or_unruled_top_cell_fails(tmp_path, capsys):
    path = write(tile_with_ring(), tmp_path / "tile.gds")
    assert "has no cell nosuch" in refused(capsys, [str(path), "--cell", "nosuch"])
    assert "no coverage rules for cell TOP" in refused(capsys, [str(path)])
    layout = db.Layout()
    layout.create_cell("cell11t")
    layout.create_cell("arr8x8")
    two = tmp_path / "two.gds"
    layout.write(str(two))
    assert "2 top cells" in refused(capsys, [str(two)])


def test_the_command_exits_1_on_a_violation(tmp_path, capsys):
    cell = fresh("cell11t")
    tap(cell, "p", 0, 0, 0.5, 0.5)
    device(cell, 21, 0, 22, 0.3)
    path = write(cell, tmp_path / "cell11t.gds")
    assert cli.main(["coverage", str(path)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("coverage cell11t: uncovered nmos at (")
    assert printed[-1].endswith("1 violation")


@pytest.mark.parametrize("core_left", [True, False])
def test_straps_are_judged_in_the_inner_ring_with_most_diffusions(core_left):
    """An outer ring around the strapped core and a small ring of one diffusion, with the two inner rings in
    either order; the small ring has no straps, and the core must be the one judged."""
    cell = fresh()
    core, small = (0.0, 13.0) if core_left else (7.0, 0.0)
    strapped_tile(cell=cell, left=core)
    ring(cell, "p", small, 0, small + 4, 4)
    device(cell, small + 1.5, 1.5, small + 2.5, 1.8)
    ring(cell, "p", -2, -2, 19, 22)
    report = judge(cell, coverage.Rules(tile_ring=True, well_rings=False, straps=2))
    assert report.passed, report.lines()
    assert report.counts == {"nmos": 3, "pmos": 0, "rings": 3, "straps": 2}
