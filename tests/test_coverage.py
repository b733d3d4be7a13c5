import klayout.db as db
import pytest

from blemra import cli, tech
from blemra.checks import coverage
from blemra.prim import draw
from blemra.prim.tapring import ring
from tests.geometry import fresh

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


def cut(cell, spec, x0, y0, x1, y1):
    """Take a box out of a layer of the cell."""
    shapes = cell.shapes(draw.layer(cell, spec))
    kept = db.Region(shapes) - db.Region(db.DBox(x0, y0, x1, y1).to_itype(tech.DBU))
    shapes.clear()
    shapes.insert(kept)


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
    cell = well_with_ring(closed=False)
    cell.name = "colper"
    path = write(cell, tmp_path / "colper.gds")
    assert cli.main(["coverage", str(path)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == ("coverage colper: open well ring at (3.0, 2.5) um: the n-well spanning (-0.5, -0.5) to "
                          "(6.5, 5.5) um holds 1 pmos diffusion that no closed n-tap ring of its own encloses")
    assert printed[-1] == ("coverage colper: 0 nmos and 1 pmos diffusions, 0 closed rings, 0 straps from ring to "
                           "ring; 1 violation")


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


@pytest.mark.parametrize("ringed", [True, False])
def test_a_well_of_the_core_needs_no_ring_and_one_outside_it_does(ringed):
    """A core ring inside an outer ring, as in arr8x8: the n-well in the core is tied by its rail alone, and
    the n-well between the two rings needs a closed n-tap ring."""
    cell = strapped_tile()
    draw.box(cell, tech.NWELL, 1, 14, 9, 17)
    device(cell, 3, 15, 4, 15.3, pmos=True)
    tap(cell, "n", 6, 15, 6.5, 15.5)
    draw.box(cell, tech.NWELL, 12.5, 2.5, 19.5, 8.5)
    device(cell, 15, 5, 16, 5.3, pmos=True)
    if ringed:
        ring(cell, "n", 13, 3, 19, 8)
    else:
        tap(cell, "n", 17, 5, 17.5, 5.5)
    ring(cell, "p", -2, -2, 22, 22)
    report = judge(cell, coverage.Rules(tile_ring=True, well_rings=True, straps=2))
    assert kinds(report) == ([] if ringed else ["open well ring"])
    if not ringed:
        assert report.violations[0][1].startswith("at (16.0, 5.5) um")
