from pathlib import Path

import pytest

from blemra import sizes, tech
from blemra.cells import cell11t

CASES = Path(__file__).parent / "cases"
FIRST = sizes.load(CASES / "sizes_first.json", "cell11t")["width_um"]
M1B = {path.stem: sizes.load(path, "cell11t")["width_um"] for path in sorted((CASES / "layout").glob("m1b_*.json"))}
SETS = {
    "first": FIRST,
    "wide pull-up": {**FIRST, "M1_M3": 0.30, "M2_M4": 0.50, "M5_M6": 0.40, "M7": 0.20, "M10": 0.20, "M8": 0.50},
    "unequal read pair": {**FIRST, "M2_M4": 0.30, "M5_M6": 0.20, "M7": 0.30, "M10": 0.30, "M8": 0.15, "M9": 0.70, "M11": 0.40},
    "wide": {**FIRST, "M1_M3": 0.20, "M2_M4": 0.80, "M5_M6": 0.60, "M9": 1.00, "M11": 0.90},
    **M1B,
    "dogbone_column": sizes.load(CASES / "layout" / "dogbone_column.json", "cell11t")["width_um"],
    "all smallest": dict.fromkeys(FIRST, sizes.MIN_WIDTH_UM),
    "all largest": dict.fromkeys(FIRST, sizes.MAX_WIDTH_UM),
    "narrow M9, widest M11": {**FIRST, "M9": sizes.MIN_WIDTH_UM, "M11": sizes.MAX_WIDTH_UM},
    "widest M9, narrow M11": {**FIRST, "M9": sizes.MAX_WIDTH_UM, "M11": sizes.MIN_WIDTH_UM},
    "wide M9 under a wider M11": {**FIRST, "M9": 0.40, "M11": 0.80},
    "tall dog-bones": {"M1_M3": 0.29, "M2_M4": 0.27, "M5_M6": 0.29, "M7": 0.27, "M10": 0.28, "M8": 0.29, "M9": 0.27,
                       "M11": 0.29},
}


def on_grid(value):
    return abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


@pytest.mark.parametrize("name", SETS)
def test_plan_is_on_grid_and_ordered(name):
    plan = cell11t.plan(SETS[name])
    levels = plan.levels
    assert all(on_grid(value) for value in [plan.width, plan.height, plan.centre, *levels.values()])
    order = ["bridge", "row_r", "gate_r", "wordline_r", "row_a", "track_q", "track_qb", "row_p"]
    assert [levels[key] for key in order] == sorted(levels[key] for key in order)
    assert levels["row_p"] < plan.height


@pytest.mark.parametrize("name", SETS)
def test_devices_stay_inside_the_pitch(name):
    plan = cell11t.plan(SETS[name])
    starts = {key: plan.centre + value for key, value in plan.rows["start"].items()}
    assert min(starts.values()) >= cell11t.EDGE - 1e-9
    widths = SETS[name]
    assert starts["M6"] + tech.footprint(widths["M5_M6"])["length"] <= plan.width - cell11t.EDGE + 1e-9


def test_first_sizes_pitch():
    plan = cell11t.plan(FIRST)
    assert (plan.width, plan.height) == pytest.approx((4.51, 4.265))


def test_a_taller_read_row_raises_every_row_above_it():
    base = cell11t.plan(FIRST)
    grown = cell11t.plan({**FIRST, "M9": 1.0, "M11": 1.0})
    for level in ("gate_r", "wordline_r", "row_a", "row_p"):
        assert grown.levels[level] > base.levels[level], level
    assert grown.height > base.height


def test_the_m1b_cases_are_committed():
    assert sorted(M1B) == ["m1b_1", "m1b_2", "m1b_3"]


# ROW R METAL1
# The N stubs are as wide as a Via1 landing (0.21 um) on 0.16 um columns. M11's stub must merge with the
# bridge to M9, which is only as high as the shorter column, and both stubs keep M1.b from their neighbours.

def stub(x):
    reach = tech.VIA_SIZE / 2 + tech.M1_VIA_ENCLOSURE
    return x - reach, x + reach


@pytest.mark.parametrize("name", SETS)
def test_n_stub_leaves_no_notch_under_the_read_bridge(name):
    plan = cell11t.plan(SETS[name])
    read = plan.rows["read"]
    top = plan.levels["n_stub"]
    assert plan.levels["bridge"] < top
    for before, after in read.bridges:
        bridge = read.bridge_box(before, after)
        column = before.column("right")
        assert stub(column.center().x)[1] > column.right  # the ledge under the bridge
        notch = bridge.bottom - top
        assert notch < 0 < bridge.top - top, (name, notch)
    if name in M1B:
        assert [(before.name, after.name) for before, after in read.bridges] == [("M11", "M9")]


@pytest.mark.parametrize("name", SETS)
def test_n_stubs_keep_their_metal1_clearance(name):
    widths = SETS[name]
    plan = cell11t.plan(widths)
    read = plan.rows["read"]

    # M8's stub beside the latch's VSS column at the centre line
    m8 = tech.footprint(widths["M8"])
    x8 = plan.rows["start"]["M8"] + sum(m8["columns"][1]) / 2
    assert -tech.CNT_SIZE / 2 - stub(x8)[1] >= tech.M1_SPACE - 1e-9

    # M11's stub beside the RBL stack on its other column
    m11 = read["M11"]
    rbl = m11.column("left").center().x + cell11t.STACK_M1[0] / 2
    assert stub(m11.column("right").center().x)[0] - rbl >= tech.M1_SPACE - 1e-9


@pytest.mark.parametrize("name", SETS)
def test_pull_up_columns_clear_the_qb_track(name):
    widths = SETS[name]
    plan = cell11t.plan(widths)
    low, high = tech.footprint(widths["M1_M3"])["metal"]
    column_bottom = plan.levels["row_p"] - (high - low) / 2
    assert column_bottom - (plan.levels["track_qb"] + tech.M1_WIDTH / 2) >= tech.M1_SPACE - 1e-9
