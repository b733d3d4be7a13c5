import importlib.util
import math
from pathlib import Path

import pytest

import deck
from blemra import mismatch, netlist, read_yield, spice
from blemra.checks import pex_compare

ROOT = Path(__file__).resolve().parents[1]
SIZED = {"M1_M3": 0.22, "M2_M4": 0.23, "M5_M6": 0.42, "M7": 0.21, "M10": 0.38, "M8": 0.2, "M9": 0.55, "M11": 0.25}


def cell_text():
    return netlist.render("cell11t", {"length_um": 0.13, "width_um": SIZED})


# DIRECTION

@pytest.mark.parametrize("per_sigma", [{"XM9": 3.0, "XM10": -4.0}, {"XM10": -4.0, "XM9": 3.0}])
def test_worst_direction_by_hand_in_both_orders(per_sigma):
    # 3 and -4 ps per sigma have a norm of 5
    direction = read_yield.worst_direction(per_sigma)
    assert direction == pytest.approx({"XM9": 0.6, "XM10": -0.8})


def test_a_read_that_nothing_slows_has_no_direction():
    with pytest.raises(read_yield.YieldError):
        read_yield.worst_direction({"XM9": 0.0, "XM10": 0.0})


def test_rule_direction_is_the_sizing_shift_in_sigma():
    sigmas = {"XM9": mismatch.threshold_sigma(0.0039, 0.55, 0.13), "XM10": mismatch.threshold_sigma(0.0039, 0.38, 0.13),
              "XM11": mismatch.threshold_sigma(0.0039, 0.25, 0.13)}
    direction = read_yield.rule_direction(sigmas)
    shifts = mismatch.read_shifts(SIZED, 0.13, 0.0039, 3.6)
    assert 3.6 * direction["XM9"] * sigmas["XM9"] == pytest.approx(shifts["M9"])
    assert 3.6 * direction["XM10"] * sigmas["XM10"] == pytest.approx(shifts["M10"])
    assert direction["XM11"] == 0
    assert math.hypot(*direction.values()) == pytest.approx(1)


def test_faster_steps_go_against_the_direction():
    steps = read_yield.faster_steps({"XM9": 0.7, "Xkeeper": -0.01, "XM7": 0.0}, 0.25)
    assert steps == {"XM9": -0.25, "Xkeeper": 0.25, "XM7": 0.25}


def test_angle():
    assert read_yield.angle({"a": 1.0, "b": 0.0}, {"a": 0.0, "b": 2.0}) == pytest.approx(90)
    assert read_yield.angle({"a": 0.6, "b": 0.8}, {"a": 3.0, "b": 4.0}) == pytest.approx(0, abs=1e-6)


# DISTANCE

@pytest.mark.parametrize("edge", [0.4, 2.37, 2.0, 7.9])
def test_distance_of_a_monotone_failure(edge):
    calls = []

    def fails(beta):
        calls.append(beta)
        return beta >= edge

    low, high = read_yield.distance(fails)
    assert low < edge <= high and high - low <= 0.05
    assert len(calls) <= 12


def test_a_failure_out_of_reach_has_no_distance():
    assert read_yield.distance(lambda beta: beta > 9) is None


def test_a_failing_nominal_point_is_refused():
    with pytest.raises(read_yield.YieldError, match="nominal"):
        read_yield.distance(lambda beta: True)


# OUTCOME OF A RUN

@pytest.mark.parametrize("found, limit, failed", [
    ({"dout_errors": 0.0, "dout_ps": 3242.0}, 5000, False),
    ({"dout_errors": 0.0, "dout_ps": 3242.0}, 3000, True),
    ({"dout_errors": 1.0}, 5000, True),
    ({"dout_errors": 1.0, "dout_ps": 1000.0}, 5000, True),
    ({"dout_errors": 0.0}, 5000, True),
])
def test_outcome(found, limit, failed):
    assert read_yield.outcome(found, limit)[0] is failed


def test_a_run_without_dout_errors_is_refused():
    with pytest.raises(read_yield.YieldError):
        read_yield.outcome({"dout_ps": 3242.0}, 5000)


def test_an_empty_figure_is_a_missing_one():
    # ngspice prints nothing after the sign of a failed measure, which must never read as a pass
    with pytest.raises(read_yield.YieldError):
        read_yield.outcome(spice.figures("dout_errors = \ndout_ps = 3242.0\n", "the log"), 5000)


@pytest.mark.parametrize("line", ["dout_ps = nan", "dout_errors = 1e", "dout_ps = 3.2e3ps"])
def test_a_garbled_figure_is_refused(line):
    with pytest.raises(spice.RunError):
        read_yield.outcome(spice.figures(f"{line}\ndout_errors = 0\n", "the log"), 5000)


# NETLISTS

def test_device_sizes_of_the_cell():
    devices = read_yield.device_sizes(cell_text(), "cell11t")
    assert devices["XM9"] == ("nmos", 0.55, 0.13)
    assert devices["XM1"] == ("pmos", 0.22, 0.13)
    assert len(devices) == 11


def test_a_device_without_sizes_is_refused():
    text = cell_text().replace("w=0.55u", "w=0.55")
    with pytest.raises(read_yield.YieldError, match="XM9"):
        read_yield.device_sizes(text, "cell11t")


def test_offset_copy_weakens_nmos_and_pmos():
    copy = read_yield.offset_copy(cell_text(), "cell11t", "cell11t_tested", {"XM9": 0.02, "XM1": 0.01})
    lines = {line.split()[0]: line.split() for line in copy.splitlines() if line.strip()}
    assert lines[".subckt"][1] == "cell11t_tested" and lines[".ends"] == [".ends", "cell11t_tested"]
    assert lines["XM9"][2] == "G9_XM9_offset"
    # the nmos gate sits 20 mV below G9, the pmos gate 10 mV above QB
    assert lines["VXM9_offset"][1:5] == ["G9", "G9_XM9_offset", "dc", "0.020000"]
    assert lines["VXM1_offset"][1:5] == ["QB", "QB_XM1_offset", "dc", "-0.010000"]
    assert lines["XM11"][2] == "RWL"


def test_offset_copy_refuses_a_missing_device():
    with pytest.raises(read_yield.YieldError, match="XM12"):
        read_yield.offset_copy(cell_text(), "cell11t", "cell11t_tested", {"XM12": 0.02})


def test_the_study_finds_its_devices(tmp_path):
    spec = importlib.util.spec_from_file_location("read_yield_study", ROOT / "benches" / "studies" / "read_yield.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    column = study.Column(SIZED, tmp_path)
    assert list(column.devices) == list(study.CELL_DEVICES + study.PERIPHERY_DEVICES)
    assert column.sigmas["Xkeeper"] == pytest.approx(0.0022 / math.sqrt(0.15 * 2.0))


# SAMPLED FRACTION

def test_binomial_interval_by_hand():
    low, high = read_yield.binomial_interval(10, 100)
    assert low == pytest.approx(0.0490, abs=1e-4) and high == pytest.approx(0.1762, abs=1e-4)
    # no failure of 40: the upper end solves (1 - p)^40 = 0.025
    assert read_yield.binomial_interval(0, 40) == pytest.approx((0.0, 1 - 0.025 ** (1 / 40)), abs=1e-7)
    assert read_yield.binomial_interval(40, 40) == pytest.approx((0.025 ** (1 / 40), 1.0), abs=1e-7)


@pytest.mark.parametrize("failures, samples", [(1, 0), (-1, 10), (11, 10)])
def test_a_meaningless_count_is_refused(failures, samples):
    with pytest.raises(read_yield.YieldError):
        read_yield.binomial_interval(failures, samples)


# RBL WIRE OF THE BENCH

def test_read_mc_wire_is_what_the_tile_adds_to_its_cells(tmp_path):
    flat = dict(zip(("cell11t", "colper", "arr8x8"), deck.extracted(tmp_path, "cell11t", "colper", "arr8x8")))

    def on(cell, net):
        return pex_compare.totals(flat[cell], [net])[net]

    held = 8 * on("cell11t", "RBL") + on("colper", "RBL")
    added = max(on("arr8x8", f"rbl[{column}]") for column in range(8)) - held
    wire = [line.split() for line in (ROOT / "benches" / "read_mc.sp").read_text().splitlines()
            if line.startswith("Cwire ")]
    assert len(wire) == 1 and wire[0][1:3] == ["RBL", "VSS"] and wire[0][3].endswith("f")
    assert float(wire[0][3][:-1]) * 1e-15 == pytest.approx(added, abs=0.01e-15)
