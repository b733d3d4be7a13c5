import pytest

import deck
from blemra import netlist, sizes
from blemra.size import evaluate as evaluation

ROOT = deck.ROOT
SIZES = ROOT / "tests" / "cases" / "sizes_cell11t.json"
TILE = ROOT / "build" / "arr8x8.gds"

# make test runs these after signoff run, whose read bench at ss_m40 they compare with, so that the tile is
# not simulated twice in one CI
pytestmark = pytest.mark.signoff_figures


# THE SIZING COLUMN AGAINST THE TILE
# The sizing column's RBL time at ss_m40 lies within 10 % of the read bench's on the extracted tile (DR3), so the
# guard band of blemra size is not spent on a load the column lacks.

def test_sizing_column_within_ten_percent_of_the_tile(tmp_path):
    tile = deck.signoff_value("rbl_swing", "ss_m40", TILE)
    widths = sizes.load(SIZES, "cell11t")["width_um"]
    cells = tmp_path / "cells.spice"
    cells.write_text(evaluation.wired_cell(netlist.render("cell11t", {"length_um": sizes.LENGTH_UM,
                                                                     "width_um": widths})))
    column = deck.run(ROOT / "benches" / "column.sp", cells, tmp_path / "column", "ss", -40,
                      params={"rbl_wire": f"{evaluation.rbl_wire(widths):.4e}"})
    assert column["rbl_100mv_ps"] == pytest.approx(tile, rel=0.10), (column["rbl_100mv_ps"], tile)
