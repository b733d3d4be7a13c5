import subprocess

import pytest

import deck
from blemra import netlist, sizes
from blemra.size import evaluate as evaluation

ROOT = deck.ROOT
SIZES = ROOT / "tests" / "cases" / "sizes_cell11t.json"


# THE SIZING COLUMN AGAINST THE TILE
# The sizing column's RBL time at ss_m40 lies within 10 % of the read bench's on the extracted tile (DR3), so the
# guard band of blemra size is not spent on a load the column lacks.

@pytest.fixture(scope="module")
def tile_at_ss_m40(tmp_path_factory):
    done = subprocess.run(["signoff", "extract", "signoff/sram11t.toml", "arr8x8"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = tmp_path_factory.mktemp("read_ss_m40")
    deck.run(ROOT / "benches" / "read.sp", ROOT / "build" / "extracted" / "arr8x8.spice", folder, "ss", -40)
    result, figures = deck.post("benches/read_post.py", folder)
    assert result.returncode == 0, result.stderr
    assert figures["reads"] == 32
    return figures


def test_sizing_column_within_ten_percent_of_the_tile(tile_at_ss_m40, tmp_path):
    widths = sizes.load(SIZES, "cell11t")["width_um"]
    cells = tmp_path / "cells.spice"
    cells.write_text(evaluation.wired_cell(netlist.render("cell11t", {"length_um": sizes.LENGTH_UM,
                                                                     "width_um": widths})))
    column = deck.run(ROOT / "benches" / "column.sp", cells, tmp_path / "column", "ss", -40,
                      params={"rbl_wire": f"{evaluation.rbl_wire(widths):.4e}"})
    tile = tile_at_ss_m40["rbl_100mv_ps"]
    assert column["rbl_100mv_ps"] == pytest.approx(tile, rel=0.10), (column["rbl_100mv_ps"], tile)

