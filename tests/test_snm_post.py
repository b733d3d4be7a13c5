import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "snm_post.py"
CASES = ROOT / "tests" / "cases" / "snm"
SUPPLY = 1.2

spec = importlib.util.spec_from_file_location("snm_post", POST)
snm_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm_post)


# HELPERS

def limit(row):
    with open(ROOT / "signoff" / "sram11t.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(entry["min"] for entry in rows if entry["name"] == row)


def butterfly(low_lobe, high_lobe, supply=SUPPLY):
    """Two step-like inverter curves, as (q, qb) polylines, with known lobes.

    Curve A (Q swept) holds QB at the supply up to Q = low_lobe and falls to 0
    at Q = supply - high_lobe. Curve B (QB swept) holds Q at the supply up to
    QB = high_lobe and falls to 0 at QB = supply - low_lobe. Mirrored into the
    (Q, QB) plane, B's corner (0, supply - low_lobe) and A's corner
    (low_lobe, supply) lie on one 45 degree line, so the Q-low square spans
    them and its side is low_lobe. In the same way A's corner
    (supply - high_lobe, 0) and B's corner (supply, high_lobe) bound the Q-high
    square of side high_lobe. Both curves are straight between these corners,
    so no other square is larger.
    """
    assert low_lobe + high_lobe < supply
    curve_a = (np.array([0, low_lobe, supply - high_lobe, supply]),
               np.array([supply, supply, 0, 0]))
    curve_b = (np.array([supply, supply, 0, 0]),
               np.array([0, high_lobe, supply - low_lobe, supply]))
    return curve_a, curve_b


def sample(curve, swept, step=0.001):
    """A polyline resampled on a sweep grid that keeps its corners."""
    q, qb = curve
    forced, other = (q, qb) if swept == "q" else (qb, q)
    grid = np.union1d(np.round(np.arange(0, forced[-1] + step / 2, step), 9), np.round(forced, 9))
    response = np.interp(grid, forced, other)
    return (grid, response) if swept == "q" else (response, grid)


def write_curve(path, curve):
    q, qb = curve
    sweep = q if path.name.endswith("_q.dat") else qb
    with open(path, "w") as handle:
        handle.write(" v-sweep           v(xdut.q)         v(xdut.qb)       \n")
        for row in zip(sweep, q, qb):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + " \n")


def write_butterfly(folder, mode, low_lobe, high_lobe):
    curve_a, curve_b = butterfly(low_lobe, high_lobe)
    write_curve(folder / f"{mode}_force_q.dat", sample(curve_a, "q"))
    write_curve(folder / f"{mode}_force_qb.dat", sample(curve_b, "qb"))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def assert_fails(folder, message):
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert not figures
    assert message in result.stderr


def mirror(curve):
    """The same curve for the mirrored cell, with Q and QB exchanged."""
    q, qb = curve
    return qb, q


def spiked_butterfly():
    """Butterfly(0.5, 0.4) with curve A folded back by a spike in the Q-high lobe.

    Curve A falls from (0.5, 1.2) to its foot at (0.65, 0), rises to
    (0.70, 0.30) and falls again to (0.75, 0). Curve B runs from (1.2, 0.4)
    to (0, 0.7), so its line is qb = 0.4 + (1.2 - q) / 4. Moved by (v, v),
    the foot meets that line at v = 0.43, and a state on the rising edge of
    the spike holds until then, although the square from the foot cuts
    through the spike. The Q-low lobe keeps its corners and is 0.5.
    """
    curve_a = (np.array([0, 0.5, 0.65, 0.70, 0.75, SUPPLY]),
               np.array([SUPPLY, SUPPLY, 0, 0.30, 0, 0]))
    curve_b = butterfly(0.5, 0.4)[1]
    return curve_a, curve_b


def plane_margins(curve_a, curve_b, far=10.0):
    """Noise margins of short polylines by brute force in the (Q, QB) plane.

    Curve A is moved by (v, v) and every pair of segments, the end rays
    included, is intersected directly. A crossing is stable where the cross
    product of the two segment directions is positive (f'g' below 1). The
    count can change only where a knot meets a segment of the other curve, so
    it is taken between every pair of neighbouring noises of that kind.
    """
    diagonal = np.array([1.0, 1.0])

    def cross(first, second):
        return first[..., 0] * second[..., 1] - first[..., 1] * second[..., 0]

    def slide(knots, starts, steps):
        # noises at which a knot moved by (v, v) lies on a segment
        gap = starts[None] - knots[:, None]
        with np.errstate(divide="ignore", invalid="ignore"):
            noise = cross(gap, steps[None]) / cross(diagonal, steps[None])
            share = cross(gap, diagonal) / cross(diagonal, steps[None])
        return noise[(share >= 0) & (share <= 1)]

    q_a, qb_a = (np.asarray(values, dtype=float) for values in curve_a)
    q_b, qb_b = (np.asarray(values, dtype=float) for values in curve_b)
    knots_a = np.column_stack([np.r_[q_a[0] - far, q_a, q_a[-1] + far], np.r_[qb_a[0], qb_a, qb_a[-1]]])
    knots_b = np.column_stack([np.r_[q_b[0], q_b, q_b[-1]], np.r_[qb_b[0] - far, qb_b, qb_b[-1] + far]])
    steps_a = np.diff(knots_a, axis=0)
    steps_b = np.diff(knots_b, axis=0)
    noises = np.concatenate([slide(knots_a, knots_b[:-1], steps_b),
                             -slide(knots_b, knots_a[:-1], steps_a)])

    def stable(noise):
        gap = knots_b[None, :-1] - knots_a[:-1, None] - noise * diagonal
        turn = cross(steps_a[:, None], steps_b[None])
        with np.errstate(divide="ignore", invalid="ignore"):
            share_a = cross(gap, steps_b[None]) / turn
            share_b = cross(gap, steps_a[:, None]) / turn
        crossing = (turn != 0) & (share_a > 0) & (share_a < 1) & (share_b > 0) & (share_b < 1)
        return int(np.count_nonzero(crossing & (turn > 0)))

    margins = []
    for direction in (-1, 1):
        edges = np.unique(np.r_[0.0, direction * noises[np.isfinite(noises)]])
        edges = edges[edges >= 0]
        edges = edges[np.diff(edges, prepend=-1.0) > 1e-12]
        trials = np.r_[(edges[:-1] + edges[1:]) / 2, edges[-1] + 1]
        margins.append(next(edge for edge, noise in zip(edges, trials) if stable(direction * noise) < 2))
    return tuple(margins)


def brute_force_lobes(curve_a, curve_b, step=0.0001):
    """Largest squares by a search over corners in the (Q, QB) plane.

    The lower left corner walks along the lower curve in steps of at most
    0.1 mV in either coordinate, and for each corner the longest side that
    keeps the upper right corner under the upper curve is found by bisection.
    The upper curve is read as QB over Q by plain interpolation, so the search
    shares no code with the noise margins of the post script. It can only
    undershoot, by about one step.
    """
    def walk(curve):
        q, qb = (np.asarray(values, dtype=float) for values in curve)
        length = np.concatenate([[0], np.cumsum(np.maximum(abs(np.diff(q)), abs(np.diff(qb))))])
        position = np.union1d(np.arange(0, length[-1], step), length)
        return np.interp(position, length, q), np.interp(position, length, qb)

    def as_function(curve):
        q, qb = (np.asarray(values, dtype=float) for values in curve)
        order = np.lexsort((qb, q))
        return q[order], qb[order]

    def fit(lower, upper):
        corner_q, corner_qb = walk(lower)
        upper_q, upper_qb = as_function(upper)

        def inside(side):
            right = corner_q + side
            return (corner_qb + side <= np.interp(right, upper_q, upper_qb)) & (right <= upper_q[-1])

        short = np.zeros_like(corner_q)
        long = np.full_like(corner_q, SUPPLY)
        for _ in range(40):
            middle = (short + long) / 2
            fits = inside(middle)
            short = np.where(fits, middle, short)
            long = np.where(fits, long, middle)
        return float(np.where(inside(short), short, 0).max())

    return fit(curve_b, curve_a), fit(curve_a, curve_b)


# NOISE MARGINS

def test_hand_calculation():
    # Q-low square from (0, 0.45) to (0.55, 1.0), Q-high square from (0.70, 0)
    # to (1.0, 0.30), see butterfly().
    curve_a, curve_b = butterfly(0.55, 0.30, supply=1.0)
    low, high = snm_post.noise_margins(curve_a, curve_b)
    assert low == pytest.approx(0.55, abs=1e-12)
    assert high == pytest.approx(0.30, abs=1e-12)


def test_hand_calculation_brute_force():
    curve_a, curve_b = butterfly(0.55, 0.30, supply=1.0)
    low, high = brute_force_lobes(sample(curve_a, "q"), sample(curve_b, "qb"))
    assert low == pytest.approx(0.55, abs=0.001)
    assert high == pytest.approx(0.30, abs=0.001)
    assert plane_margins(curve_a, curve_b) == pytest.approx((0.55, 0.30), abs=1e-12)


def test_sampled_curves_keep_exact_lobes():
    curve_a, curve_b = butterfly(0.41, 0.37)
    lobes = snm_post.noise_margins(sample(curve_a, "q"), sample(curve_b, "qb"))
    assert lobes == pytest.approx((0.41, 0.37), abs=1e-9)


@pytest.mark.parametrize("low_lobe, high_lobe", [(0.30, 0.50), (0.50, 0.30)])
def test_smaller_lobe_either_side(tmp_path, low_lobe, high_lobe):
    assert snm_post.noise_margins(*butterfly(low_lobe, high_lobe)) == pytest.approx(
        (low_lobe, high_lobe), abs=1e-12)
    write_butterfly(tmp_path, "hold", low_lobe, high_lobe)
    write_butterfly(tmp_path, "read", low_lobe, high_lobe)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_snm_mv"] == pytest.approx(300, abs=0.001)
    assert figures["read_snm_mv"] == pytest.approx(300, abs=0.001)


def test_mirrored_cell(tmp_path):
    # Q and QB exchanged: the Q-swept file holds curve B and the lobes swap sides
    curve_a, curve_b = butterfly(0.45, 0.35)
    curve_a, curve_b = sample(curve_a, "q"), sample(curve_b, "qb")
    lobes = snm_post.noise_margins(curve_a, curve_b)
    mirrored = snm_post.noise_margins(mirror(curve_b), mirror(curve_a))
    assert mirrored == pytest.approx(lobes[::-1], abs=1e-12)
    for mode in ("hold", "read"):
        write_curve(tmp_path / f"{mode}_force_q.dat", mirror(curve_b))
        write_curve(tmp_path / f"{mode}_force_qb.dat", mirror(curve_a))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_snm_mv"] == pytest.approx(350, abs=0.001)


# LIMITS

@pytest.mark.parametrize("hold, read, read_mv, ratio_pct", [
    ((0.210, 0.250), (0.1995, 0.250), 199.5, 95.0),
    ((0.210, 0.250), (0.2005, 0.250), 200.5, 95.476),
    ((0.500, 0.500), (0.4495, 0.600), 449.5, 89.9),
    ((0.500, 0.500), (0.4505, 0.600), 450.5, 90.1),
])
def test_figures_near_limits(tmp_path, hold, read, read_mv, ratio_pct):
    write_butterfly(tmp_path, "hold", *hold)
    write_butterfly(tmp_path, "read", *read)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_snm_mv"] == pytest.approx(1e3 * min(hold), abs=0.001)
    assert figures["read_snm_mv"] == pytest.approx(read_mv, abs=0.001)
    assert figures["read_hold_ratio_pct"] == pytest.approx(ratio_pct, abs=0.001)

    read_limit = limit("read_snm")
    ratio_limit = limit("read_snm_ratio")
    assert (figures["read_snm_mv"] >= read_limit) == (read_mv >= read_limit)
    assert (figures["read_hold_ratio_pct"] >= ratio_limit) == (ratio_pct >= ratio_limit)


# MISSING LOBES

def one_lobe():
    """Curve A on the anti-diagonal, and curve B on it too for Q above half the supply.

    The Q-high lobe is empty, and the Q-low lobe is widest at B's knot
    (0.12, 0.90), whose diagonal meets A after 0.09 V.
    """
    q_a = np.array([0, SUPPLY])
    curve_a = (q_a, SUPPLY - q_a)
    curve_b = (np.array([SUPPLY, SUPPLY / 2, 0.1 * SUPPLY, 0]),
               np.array([0, SUPPLY / 2, 0.75 * SUPPLY, SUPPLY]))
    return curve_a, curve_b


def test_one_lobe():
    curve_a, curve_b = one_lobe()
    assert snm_post.noise_margins(curve_a, curve_b) == pytest.approx((0.09, 0), abs=1e-12)
    assert snm_post.noise_margins(sample(curve_a, "q"), sample(curve_b, "qb")) == pytest.approx(
        (0.09, 0), abs=1e-9)
    mirrored = snm_post.noise_margins(mirror(curve_b), mirror(curve_a))
    assert mirrored == pytest.approx((0, 0.09), abs=1e-12)


@pytest.mark.parametrize("faulty, hold_mv, read_mv", [("hold", 0, 400), ("read", 400, 0)])
def test_one_lobe_figures(tmp_path, faulty, hold_mv, read_mv):
    write_butterfly(tmp_path, "hold", 0.4, 0.4)
    write_butterfly(tmp_path, "read", 0.4, 0.4)
    curve_a, curve_b = one_lobe()
    write_curve(tmp_path / f"{faulty}_force_q.dat", sample(curve_a, "q"))
    write_curve(tmp_path / f"{faulty}_force_qb.dat", sample(curve_b, "qb"))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"hold_snm_mv": hold_mv, "read_snm_mv": read_mv, "read_hold_ratio_pct": 0}
    assert figures == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("lobe, snm_mv", [
    (snm_post.MIN_LOBE_V + 0.001, 2.0),
    (snm_post.MIN_LOBE_V - 0.0001, 0.0),
])
def test_smallest_lobe(tmp_path, lobe, snm_mv):
    for low_lobe, high_lobe in ((0.4, lobe), (lobe, 0.4)):
        curve_a, curve_b = butterfly(low_lobe, high_lobe)
        margins = snm_post.noise_margins(sample(curve_a, "q"), sample(curve_b, "qb"))
        assert min(margins) == pytest.approx(snm_mv / 1e3, abs=1e-9)

    write_butterfly(tmp_path, "hold", 0.4, lobe)
    write_butterfly(tmp_path, "read", lobe, 0.4)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_snm_mv"] == pytest.approx(snm_mv, abs=0.001)
    assert figures["read_snm_mv"] == pytest.approx(snm_mv, abs=0.001)
    assert figures["read_hold_ratio_pct"] == pytest.approx(100 if snm_mv else 0, abs=0.001)


@pytest.mark.parametrize("response", ["ground", "half supply", "forced node"])
def test_not_an_inverter(tmp_path, response):
    # ground is what ngspice writes when the forced net does not exist in the cell
    write_butterfly(tmp_path, "hold", 0.4, 0.4)
    write_butterfly(tmp_path, "read", 0.4, 0.4)
    q, _ = sample(butterfly(0.4, 0.4)[0], "q")
    other = {"ground": np.zeros_like(q), "half supply": np.full_like(q, SUPPLY / 2), "forced node": q}
    write_curve(tmp_path / "hold_force_q.dat", (q, other[response]))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"hold_snm_mv": 0, "read_snm_mv": 400, "read_hold_ratio_pct": 0}
    assert figures == pytest.approx(expected, abs=0.001)


def test_planted_leak():
    # curves written by benches/snm.sp on the schematic at tt_27 with 15 kohm from Q to VSS, kept at
    # every 5 mV; Q rises to 0.61 V at most, so only the Q-low state is left
    folder = CASES / "q_leak_15k"
    for mode in ("hold", "read"):
        q_a, qb_a = snm_post.read_curve(folder / f"{mode}_force_q.dat", "v(xdut.q)", "v(xdut.qb)")
        qb_b, q_b = snm_post.read_curve(folder / f"{mode}_force_qb.dat", "v(xdut.qb)", "v(xdut.q)")
        assert snm_post.noise_margins((q_a, qb_a), (q_b, qb_b)) == (0, 0)
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert figures == {"hold_snm_mv": 0, "read_snm_mv": 0, "read_hold_ratio_pct": 0}


# FOLDED CURVES

def test_folded_curve(tmp_path):
    # a 20 mV step up in QB near the metastable point leaves both corners, and both lobes, as they were
    write_butterfly(tmp_path, "hold", 0.4, 0.4)
    write_butterfly(tmp_path, "read", 0.4, 0.4)
    curve_a, curve_b = butterfly(0.4, 0.4)
    q, qb = sample(curve_a, "q")
    qb = np.where((q > 0.60) & (q < 0.70), qb + 0.02, qb)
    assert snm_post.noise_margins((q, qb), sample(curve_b, "qb")) == pytest.approx((0.4, 0.4), abs=1e-9)
    write_curve(tmp_path / "read_force_q.dat", (q, qb))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"hold_snm_mv": 400, "read_snm_mv": 400, "read_hold_ratio_pct": 100},
                                    abs=0.001)


def test_spiked_curve(tmp_path):
    curve_a, curve_b = spiked_butterfly()
    assert snm_post.noise_margins(curve_a, curve_b) == pytest.approx((0.5, 0.43), abs=1e-12)
    assert plane_margins(curve_a, curve_b) == pytest.approx((0.5, 0.43), abs=1e-12)
    mirrored = snm_post.noise_margins(mirror(curve_b), mirror(curve_a))
    assert mirrored == pytest.approx((0.43, 0.5), abs=1e-12)

    sampled = sample(curve_a, "q"), sample(curve_b, "qb")
    assert snm_post.noise_margins(*sampled) == pytest.approx((0.5, 0.43), abs=1e-9)
    assert brute_force_lobes(*sampled) == pytest.approx((0.5, 0.43), abs=0.001)
    for mode in ("hold", "read"):
        write_curve(tmp_path / f"{mode}_force_q.dat", sampled[0])
        write_curve(tmp_path / f"{mode}_force_qb.dat", sampled[1])
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hold_snm_mv"] == pytest.approx(430, abs=0.001)


@pytest.mark.parametrize("seed", range(40))
def test_random_folds_against_plane(seed):
    # short inverter-like curves with random folds, and curves of random points
    rng = np.random.default_rng(seed)
    q_a = np.r_[0, np.sort(rng.uniform(0, SUPPLY, 10)), SUPPLY]
    qb_b = np.r_[0, np.sort(rng.uniform(0, SUPPLY, 10)), SUPPLY]
    if seed % 2:
        qb_a = rng.uniform(0, SUPPLY, 12)
        q_b = rng.uniform(0, SUPPLY, 12)
    else:
        qb_a = np.clip(SUPPLY - q_a + rng.normal(0, 0.2, 12), 0, SUPPLY)
        q_b = np.clip(SUPPLY - qb_b + rng.normal(0, 0.2, 12), 0, SUPPLY)
    margins = snm_post.noise_margins((q_a, qb_a), (q_b, qb_b))
    searched = plane_margins((q_a, qb_a), (q_b, qb_b))
    expected = tuple(margin if margin >= snm_post.MIN_LOBE_V else 0 for margin in searched)
    assert margins == pytest.approx(expected, abs=1e-9)


# BAD INPUT

def test_missing_input(tmp_path):
    write_butterfly(tmp_path, "hold", 0.4, 0.4)
    write_butterfly(tmp_path, "read", 0.4, 0.4)
    (tmp_path / "read_force_qb.dat").unlink()
    assert_fails(tmp_path, "read_force_qb.dat: missing")


def test_empty_input(tmp_path):
    write_butterfly(tmp_path, "hold", 0.4, 0.4)
    write_butterfly(tmp_path, "read", 0.4, 0.4)
    (tmp_path / "read_force_q.dat").write_text("")
    assert_fails(tmp_path, "read_force_q.dat: empty")


@pytest.mark.parametrize("case", ["garbled_text", "garbled_columns"])
def test_garbled_input(case):
    assert_fails(CASES / case, "hold_force_q.dat:13:")


def test_missing_column(tmp_path):
    write_butterfly(tmp_path, "hold", 0.4, 0.4)
    write_butterfly(tmp_path, "read", 0.4, 0.4)
    path = tmp_path / "hold_force_qb.dat"
    path.write_text(path.read_text().replace("v(xdut.qb)", "v(xdut.qbar)", 1))
    assert_fails(tmp_path, "hold_force_qb.dat: no column v(xdut.qb)")


def test_cut_short(tmp_path):
    write_butterfly(tmp_path, "hold", 0.4, 0.4)
    write_butterfly(tmp_path, "read", 0.4, 0.4)
    path = tmp_path / "read_force_q.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:snm_post.MIN_POINTS]))
    assert_fails(tmp_path, f"read_force_q.dat: {snm_post.MIN_POINTS - 1} points")


@pytest.mark.parametrize("stop, message", [
    (0.9 * SUPPLY, "not 0 to 1.2000 V"),
    (None, "does not rise at every step"),
])
def test_bad_sweep(tmp_path, stop, message):
    write_butterfly(tmp_path, "hold", 0.4, 0.4)
    write_butterfly(tmp_path, "read", 0.4, 0.4)
    q, qb = sample(butterfly(0.4, 0.4)[0], "q")
    if stop is None:
        q[600] = q[599]
    else:
        q, qb = q[q <= stop], qb[q <= stop]
    write_curve(tmp_path / "hold_force_q.dat", (q, qb))
    assert_fails(tmp_path, message)


# SIMULATED CURVES

def test_tt_27_against_brute_force():
    # curves written by benches/snm.sp on the schematic at tt_27 and kept at every 5 mV; on the full 1 mV
    # curves signoff sim printed hold_snm_mv = 481.551, and the 5 mV curves give 481.484
    folder = CASES / "tt_27"
    q_a, qb_a = snm_post.read_curve(folder / "hold_force_q.dat", "v(xdut.q)", "v(xdut.qb)")
    qb_b, q_b = snm_post.read_curve(folder / "hold_force_qb.dat", "v(xdut.qb)", "v(xdut.q)")
    lobes = snm_post.noise_margins((q_a, qb_a), (q_b, qb_b))
    assert 1e3 * min(lobes) == pytest.approx(481.484, abs=0.001)

    # the two methods must agree within 2 mV in each lobe
    searched = brute_force_lobes((q_a, qb_a), (q_b, qb_b))
    assert searched == pytest.approx(lobes, abs=0.002)
