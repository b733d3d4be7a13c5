import tomllib

import numpy as np
import pytest

import deck
from conftest import ROOT

POST = "benches/write_post.py"
CASES = ROOT / "tests" / "cases" / "write"
SUPPLY = 1.2
SIDES = {
    "write_bl.dat": ("v(pulled_a)", "v(held_a)", "v(xdut.q)", "v(xdut.qb)"),
    "write_blb.dat": ("v(pulled_b)", "v(held_b)", "v(xmirror.qb)", "v(xmirror.q)"),
}


def write_row():
    with open(ROOT / "signoff" / "sram11t.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row for row in rows if row["name"] == "write_margin")


# SYNTHETIC SWEEPS

def sweep(flip_v, written=True, step=0.001, supply=SUPPLY):
    """Bitlines and storage nodes of one cell's sweep, flipping once the pulled line is at or under flip_v."""
    scale = np.round(np.arange(0, 2 * supply + step / 2, step), 9)
    held = np.minimum(scale, supply)
    pulled = supply - np.maximum(scale - supply, 0)
    flipped = pulled <= flip_v + 1e-9 if flip_v is not None else np.zeros_like(scale, dtype=bool)
    if not written:
        flipped[:] = True
    one = np.where(flipped, 0.1, supply)
    zero = np.where(flipped, supply, 0.1)
    return scale, pulled, held, one, zero


def write_file(path, columns, data):
    with open(path, "w") as handle:
        handle.write(" v-sweep " + " ".join(columns) + "\n")
        for row in zip(*data):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")


def write_sweeps(folder, bl_flip, blb_flip, **options):
    for (name, columns), flip in zip(SIDES.items(), (bl_flip, blb_flip)):
        write_file(folder / name, columns, sweep(flip, **options.get(name, {})))


# POST SCRIPT

@pytest.mark.parametrize("bl_flip, blb_flip", [(0.300, 0.250), (0.250, 0.300)])
def test_smaller_side_either_order(tmp_path, bl_flip, blb_flip):
    write_sweeps(tmp_path, bl_flip, blb_flip)
    result, figures = deck.post(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["write_bl_mv"] == pytest.approx(bl_flip * 1e3)
    assert figures["write_blb_mv"] == pytest.approx(blb_flip * 1e3)
    assert figures["write_margin_mv"] == pytest.approx(250)


@pytest.mark.parametrize("flip_v, expected", [(0.1995, 199.0), (0.2000, 200.0), (0.2005, 200.0)])
def test_figure_is_first_flipped_point(tmp_path, flip_v, expected):
    # The sweep steps by 1 mV, so the figure is the highest grid voltage that flipped, never rounded up
    write_sweeps(tmp_path, flip_v, 0.5)
    result, figures = deck.post(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["write_margin_mv"] == pytest.approx(expected)
    assert (expected >= write_row()["min"]) == (flip_v >= 0.2)


def test_side_that_never_flips_reads_zero(tmp_path):
    write_sweeps(tmp_path, 0.4, None)
    result, figures = deck.post(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["write_blb_mv"] == 0
    assert figures["write_margin_mv"] == 0


def test_cell_not_written_reads_zero(tmp_path):
    write_sweeps(tmp_path, 0.4, 0.4, **{"write_bl.dat": {"written": False}})
    result, figures = deck.post(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["write_bl_mv"] == 0
    assert figures["write_blb_mv"] == pytest.approx(400)


def test_cell_lost_before_pulled_line_moves_reads_supply(tmp_path):
    scale, pulled, held, one, zero = sweep(0.4)
    lost = scale >= 0.9
    one = np.where(lost, 0.1, one)
    zero = np.where(lost, SUPPLY, zero)
    write_file(tmp_path / "write_bl.dat", SIDES["write_bl.dat"], (scale, pulled, held, one, zero))
    write_file(tmp_path / "write_blb.dat", SIDES["write_blb.dat"], sweep(0.4))
    result, figures = deck.post(POST, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["write_bl_mv"] == pytest.approx(SUPPLY * 1e3)


def test_flip_back_fails(tmp_path):
    scale, pulled, held, one, zero = sweep(0.4)
    back = (pulled < 0.3) & (pulled > 0.2)
    one = np.where(back, SUPPLY, one)
    zero = np.where(back, 0.1, zero)
    write_file(tmp_path / "write_bl.dat", SIDES["write_bl.dat"], (scale, pulled, held, one, zero))
    write_file(tmp_path / "write_blb.dat", SIDES["write_blb.dat"], sweep(0.4))
    result, _ = deck.post(POST, tmp_path)
    assert result.returncode == 1
    assert "flips at 0.4000 V and back at 0.3000 V" in result.stderr


@pytest.mark.parametrize("damage, message", [
    ("missing", "write_blb.dat: missing"),
    ("empty", "write_blb.dat: empty"),
    ("garbled", "not a row of numbers"),
    ("column", "no column v(xmirror.q)"),
    ("short", "points, at least 10 needed"),
    ("cut", "does not fall to 0"),
    ("no_rise", "does not rise from 0"),
])
def test_bad_sweep_fails(tmp_path, damage, message):
    write_sweeps(tmp_path, 0.4, 0.4)
    path = tmp_path / "write_blb.dat"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        path.write_text("\n".join(lines[:100] + ["  1.0e+00  nan?  x"] + lines[101:]) + "\n")
    elif damage == "column":
        path.write_text("\n".join([lines[0].replace("v(xmirror.q)", "v(xmirror.n)")] + lines[1:]) + "\n")
    elif damage == "short":
        path.write_text("\n".join(lines[:5]) + "\n")
    elif damage == "cut":
        path.write_text("\n".join(lines[:2000]) + "\n")
    elif damage == "no_rise":
        path.write_text("\n".join(lines[:1] + lines[600:]) + "\n")
    result, figures = deck.post(POST, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}


def test_supply_must_be_given(tmp_path):
    write_sweeps(tmp_path, 0.4, 0.4)
    result, _ = deck.post(POST, tmp_path, vdd="")
    assert result.returncode == 1
    assert "SIGNOFF_VDD" in result.stderr


# BENCH ON THE KIT'S MODELS

def bench(cells, folder, corner, temp):
    deck.run("benches/write.sp", cells, folder, corner=corner, temp=temp)
    result, figures = deck.post(POST, folder)
    assert result.returncode == 0, result.stderr
    return figures


@pytest.mark.parametrize("case, weak", [("dr5_blb_weak", "write_blb_mv"), ("dr5_bl_weak", "write_bl_mv")])
def test_unequal_pairs_fail_the_row_on_the_weak_side(tmp_path, case, weak):
    # The design review's DR5: M6 at 0.15 um beside M3 at 0.60 um, and its mirror
    figures = bench(CASES / f"{case}.spice", tmp_path, "sf", -40)
    strong = ({"write_bl_mv", "write_blb_mv"} - {weak}).pop()
    assert figures["write_margin_mv"] == figures[weak]
    assert figures[weak] < write_row()["min"] < figures[strong]


def test_first_sizes_write_both_sides_alike(tmp_path):
    figures = bench(deck.schematic_cells(), tmp_path, "tt", 27)
    assert figures["write_bl_mv"] == pytest.approx(figures["write_blb_mv"], abs=1.0)
    assert 300 < figures["write_margin_mv"] < 600


def test_slow_ramp_agrees_with_the_sweep(tmp_path):
    # A transient that ramps BLB down at 1 mV/ns, with Q low and QB high from .ic, must flip
    # where the DC sweep of the weak side does, and far from the strong side.
    figures = bench(CASES / "dr5_blb_weak.spice", tmp_path / "sweep", "tt", 27)
    ramp = deck.run(CASES / "ramp.sp", CASES / "dr5_blb_weak.spice", tmp_path / "ramp", corner="tt", temp=27)
    assert ramp["ramp_flip_mv"] == pytest.approx(figures["write_blb_mv"], abs=5.0)
    assert abs(ramp["ramp_flip_mv"] - figures["write_bl_mv"]) > 100
