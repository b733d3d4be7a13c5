import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "drv.sp"
SNM_BENCH = ROOT / "benches" / "snm.sp"
SNM_POST = "benches/snm_post.py"
STUB = ROOT / "tests" / "cases" / "drv" / "tanh_cell.spice"
SUPPLY = 1.2
DELTA = 0.001  # smallest loop gap that the bench counts as a lobe
STEP = 0.005  # bisection step of the bench
FIGURES = ("drv_bl_high_mv", "drv_blb_high_mv", "drv_mv")


# HELPERS

def limit(row):
    with open(ROOT / "signoff" / "sram11t.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


def loop_gap(x, supply, gain, q_offset, qb_offset):
    """h(x) - x for the stub in tests/cases/drv/tanh_cell.spice with Q forced to x."""
    half = supply / 2
    qb = half * (1 - np.tanh(gain * (x - half))) + qb_offset
    q = half * (1 - np.tanh(gain * (qb - half))) + q_offset
    return q - x


def holds(supply, gain, q_offset=0.0, qb_offset=0.0):
    """Both states exist: the gap falls below -DELTA and later rises above DELTA (10 uV grid)."""
    x = np.linspace(0, supply, int(round(supply / 1e-5)) + 1)
    gap = loop_gap(x, supply, gain, q_offset, qb_offset)
    below = np.flatnonzero(gap < -DELTA)
    return below.size > 0 and gap[below[0]:].max() > DELTA


def retention_voltage(gain, q_offset=0.0, qb_offset=0.0):
    """Lowest supply at which the stub holds both states, to 0.1 uV, or None if it never does."""
    if not holds(SUPPLY, gain, q_offset, qb_offset):
        return None
    low, high = 0.0, SUPPLY
    while high - low > 1e-7:
        middle = (low + high) / 2
        if holds(middle, gain, q_offset, qb_offset):
            high = middle
        else:
            low = middle
    return high


def largest_gap(gain, supply=SUPPLY):
    """Peak of h(x) - x above the symmetric stub's metastable point, equal to the depth of its dip below."""
    x = np.linspace(supply / 2, supply, int(round(supply / 2e-5)) + 1)
    return loop_gap(x, supply, gain, 0.0, 0.0).max()


def solve_gain(measure, target, low, high):
    """Gain between low and high at which the monotonic measure(gain) equals target."""
    rising = measure(high) > measure(low)
    for _ in range(40):
        middle = (low + high) / 2
        if (measure(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def run_stub(folder, gain, bl_offset=0.0, blb_offset=0.0):
    params = {"stub_gain": gain, "stub_bl_offset": bl_offset, "stub_blb_offset": blb_offset}
    figures = deck.run(BENCH, STUB, folder, params=params)
    return figures, (Path(folder) / "run.log").read_text()


def assert_within_step(figure_mv, drv):
    # The bench reports the top of the 5 mV bracket that holds the DRV, so the figure may lie up to one step
    # above the calculated value and never below it. The cases keep 0.2 mV or more from a step, far more than
    # the 1 mV sweep of Q moves the stub's DRV (under 0.01 mV).
    assert drv * 1e3 <= figure_mv < (drv + STEP) * 1e3
    assert figure_mv / (STEP * 1e3) == pytest.approx(round(figure_mv / (STEP * 1e3)), abs=1e-9)


# STUB CELLS

def test_hand_calculation(tmp_path):
    # Near the fold, k d = (a^2 - 1) s - 2 s^3 / 3 with s = k (x - V/2) and loop gain a = k V / 2; its peak
    # (sqrt(2) / 3) (a^2 - 1)^1.5 reaches k delta at V = (2 / k) sqrt(1 + (3 k delta / sqrt(2))^(2/3)).
    gain = 10.0
    by_hand = 2 / gain * math.sqrt(1 + (3 * gain * DELTA / math.sqrt(2)) ** (2 / 3))
    drv = retention_voltage(gain)
    assert by_hand == pytest.approx(0.20752, abs=1e-5)
    assert drv == pytest.approx(by_hand, abs=0.0005)

    figures, log = run_stub(tmp_path, gain)
    assert set(figures) == set(FIGURES)
    for name in FIGURES:
        assert_within_step(figures[name], drv)
    assert figures["drv_mv"] == 210
    assert "no two stable states" not in log


@pytest.mark.parametrize("bl_offset, blb_offset, worse", [
    (0.020, 0.005, "drv_bl_high_mv"),
    (0.005, 0.020, "drv_blb_high_mv"),
])
def test_worse_polarity(tmp_path, bl_offset, blb_offset, worse):
    gain = 10.0
    bl_high = retention_voltage(gain, q_offset=bl_offset)
    blb_high = retention_voltage(gain, qb_offset=blb_offset)
    figures, _ = run_stub(tmp_path, gain, bl_offset, blb_offset)
    assert_within_step(figures["drv_bl_high_mv"], bl_high)
    assert_within_step(figures["drv_blb_high_mv"], blb_high)

    better = next(name for name in FIGURES[:2] if name != worse)
    assert figures[worse] >= figures[better] + 30
    assert figures["drv_mv"] == figures[worse]


@pytest.mark.parametrize("drv, figure_mv", [(0.2498, 250), (0.2502, 255)])
def test_either_side_of_a_step(tmp_path, drv, figure_mv):
    gain = solve_gain(retention_voltage, drv, 5.0, 20.0)
    assert retention_voltage(gain) == pytest.approx(drv, abs=1e-6)
    figures, _ = run_stub(tmp_path, gain)
    assert figures == {name: figure_mv for name in FIGURES}


@pytest.mark.parametrize("gap, flagged", [(1.2 * DELTA, False), (0.8 * DELTA, True)])
def test_lobe_near_delta_at_full_supply(tmp_path, gap, flagged):
    gain = solve_gain(largest_gap, gap, 1.0, 5.0)
    assert largest_gap(gain) == pytest.approx(gap, abs=1e-8)
    assert holds(SUPPLY, gain) != flagged

    figures, log = run_stub(tmp_path, gain)
    assert figures == {name: SUPPLY * 1e3 for name in FIGURES}
    assert ("no two stable states with BL high at the full supply" in log) == flagged
    assert ("no two stable states with BLB high at the full supply" in log) == flagged


@pytest.mark.parametrize("gain, bl_offset, flags", [
    (1.0, 0.0, ["BL", "BLB"]),  # loop gain 0.6 at the full supply
    (10.0, 0.7, ["BL"]),  # Q never falls below the switching point with BL high
])
def test_never_holds(tmp_path, gain, bl_offset, flags):
    assert retention_voltage(gain, q_offset=bl_offset) is None
    figures, log = run_stub(tmp_path, gain, bl_offset)
    assert figures["drv_mv"] == SUPPLY * 1e3
    assert figures["drv_mv"] > limit("drv")
    for polarity in ("BL", "BLB"):
        flagged = f"no two stable states with {polarity} high at the full supply" in log
        assert flagged == (polarity in flags)
        name = f"drv_{polarity.lower()}_high_mv"
        if flagged:
            assert figures[name] == SUPPLY * 1e3
        else:
            assert_within_step(figures[name], retention_voltage(gain))


# SCHEMATIC

@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    """Bench figures on the schematic, one run per corner, kept for the module."""
    runs = {}

    def figures(process, temp):
        if (process, temp) not in runs:
            folder = tmp_path_factory.mktemp(f"drv_{process}_{temp}")
            runs[process, temp] = deck.run(BENCH, deck.schematic_cells(), folder, corner=process, temp=temp)
        return runs[process, temp]
    return figures


def test_schematic_tt_27(schematic_runs):
    # a latch of two subthreshold inverters loses its gain below roughly 50 mV, and the cell holds
    # 481 mV of hold SNM at 1.2 V
    figures = schematic_runs("tt", 27)
    assert set(figures) == set(FIGURES)
    assert 50 <= figures["drv_mv"] <= 300
    assert figures["drv_mv"] == max(figures["drv_bl_high_mv"], figures["drv_blb_high_mv"])


def snm_at(folder, vdda, bl_high, process, temp):
    """Hold SNM in mV from benches/snm.sp with VDDA lowered and the bitlines at opposite full levels.

    The snm bench parks each forcing resistor at 1 Tohm. At ss_m40 and 0.15 V that draws more than the
    cell's own leakage and pulls the free node to ground, so the copy parks it at 1e18 ohm.
    """
    text = SNM_BENCH.read_text()
    for old, new, count in [("Vvdd VDDA 0 {vdd}", "Vvdd VDDA 0 {vdda}", 1),
                            ("Vbl BL 0 {vdd}", "Vbl BL 0 {bl_level}", 1),
                            ("Vblb BLB 0 {vdd}", "Vblb BLB 0 {blb_level}", 1),
                            (" 1T\n", " 1e18\n", 5)]:
        assert text.count(old) == count
        text = text.replace(old, new)
    folder.mkdir()
    bench = folder / "snm_retention.sp"
    bench.write_text(text)
    levels = {"bl_level": SUPPLY if bl_high else 0, "blb_level": 0 if bl_high else SUPPLY}
    deck.run(bench, deck.schematic_cells(), folder / "run", corner=process, temp=temp,
             params={"vdda": vdda, **levels})
    result, figures = deck.post(SNM_POST, folder / "run", vdd=vdda)
    assert result.returncode == 0, result.stderr
    return figures["hold_snm_mv"]


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", -40)])
@pytest.mark.parametrize("bl_high", [True, False])
def test_against_snm_bench(tmp_path, schematic_runs, process, temp, bl_high):
    # The snm bench drops a square under 1 mV, and near the fold the square is only about half the loop gap
    # that drv.sp holds to 1 mV, so the square is checked one step either side of the figure. A DRV off by a
    # factor of 2, or a lobe test of the wrong sense, leaves a lobe below or none above.
    drv = schematic_runs(process, temp)["drv_bl_high_mv" if bl_high else "drv_blb_high_mv"] / 1e3
    assert snm_at(tmp_path / "below", drv - STEP, bl_high, process, temp) == 0
    assert snm_at(tmp_path / "above", drv + STEP, bl_high, process, temp) > 0
