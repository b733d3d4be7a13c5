import pytest

from blemra import sizes, tech
from blemra.cells import cell11t

FIRST = sizes.load("tests/cases/sizes_cell11t.json", "cell11t")["width_um"]
SETS = {
    "first": FIRST,
    "wide pull-up": {**FIRST, "M1_M3": 0.30, "M2_M4": 0.50, "M5_M6": 0.40, "M7": 0.20, "M10": 0.20, "M8": 0.50},
    "unequal read pair": {**FIRST, "M2_M4": 0.30, "M5_M6": 0.20, "M7": 0.30, "M10": 0.30, "M8": 0.15, "M9": 0.70, "M11": 0.40},
    "wide": {**FIRST, "M1_M3": 0.20, "M2_M4": 0.80, "M5_M6": 0.60, "M9": 1.00, "M11": 0.90},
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
