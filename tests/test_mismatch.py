import math

import pytest

from blemra import mismatch, netlist, spice

SIZED = {"M1_M3": 0.22, "M2_M4": 0.23, "M5_M6": 0.42, "M7": 0.21, "M10": 0.38, "M8": 0.2, "M9": 0.55, "M11": 0.25}


# YIELD TARGET

def test_cell_target_by_hand():
    # 0.99 ** (1 / 64) = exp(ln(0.99) / 64) = exp(-1.57035e-4)
    assert mismatch.cell_failure_target() == pytest.approx(1.57023e-4, rel=1e-4)
    assert mismatch.sigmas_for(mismatch.cell_failure_target()) == pytest.approx(3.603, abs=1e-3)


def test_sigmas_and_tail_are_inverse():
    for probability in (0.3, 0.02, 1.57e-4, 1e-9):
        assert mismatch.failure_of(mismatch.sigmas_for(probability)) == pytest.approx(probability, rel=1e-6)
    assert mismatch.failure_of(1.0) == pytest.approx(0.158655, rel=1e-5)


@pytest.mark.parametrize("tile_yield, cells", [(1.0, 64), (0.0, 64), (0.99, 0), (1.01, 64)])
def test_a_target_that_means_nothing_is_refused(tile_yield, cells):
    with pytest.raises(mismatch.MismatchError):
        mismatch.cell_failure_target(tile_yield, cells)


@pytest.mark.parametrize("probability", [0.0, 1.0, -0.1])
def test_a_probability_outside_the_open_interval_is_refused(probability):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigmas_for(probability)


# KIT COEFFICIENTS

def test_the_kits_coefficients():
    assert mismatch.threshold_coefficients() == {"nmos": 0.0039, "pmos": 0.0022}


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_lv_pmos_delvto_mm = 0.0022\n", "0 values"),
    (".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_delvto_mm = 0.004\n"
     ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n", "2 values"),
    (".param sg13g2_lv_nmos_delvto_mm = 3.9m\n.param sg13g2_lv_pmos_delvto_mm = 0.0022\n", "not a number"),
    (".param sg13g2_lv_nmos_delvto_mm = 0\n.param sg13g2_lv_pmos_delvto_mm = 0.0022\n", "is 0"),
])
def test_garbled_coefficients_are_refused(tmp_path, text, message):
    (tmp_path / mismatch.MISMATCH_LIBRARY).write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.threshold_coefficients(tmp_path)


def test_a_missing_library_is_refused(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.threshold_coefficients(tmp_path)


# SHIFTS

def test_sigma_and_shifts_by_hand():
    # 3.9 mV um over sqrt(0.55 x 0.13 um2) and sqrt(0.38 x 0.13 um2)
    assert mismatch.threshold_sigma(0.0039, 0.55, 0.13) == pytest.approx(14.585e-3, rel=1e-4)
    assert mismatch.threshold_sigma(0.0039, 0.38, 0.13) == pytest.approx(17.547e-3, rel=1e-4)
    shifts = mismatch.read_shifts(SIZED, 0.13, 0.0039, 3.6)
    # the sum is 3.6 x hypot(14.585, 17.547) mV = 82.14 mV, the smaller M10 taking the larger share
    assert shifts["M9"] + shifts["M10"] == pytest.approx(82.14e-3, rel=1e-3)
    assert shifts["M9"] == pytest.approx(3.6 * 14.585e-3 ** 2 / math.hypot(14.585e-3, 17.547e-3), rel=1e-4)


def test_the_smaller_device_takes_the_larger_shift_in_both_orders():
    one = mismatch.read_shifts(dict(SIZED, M9=0.3, M10=0.9), 0.13, 0.0039, 3.6)
    other = mismatch.read_shifts(dict(SIZED, M9=0.9, M10=0.3), 0.13, 0.0039, 3.6)
    assert one["M9"] > one["M10"] and other["M10"] > other["M9"]
    assert one["M9"] == pytest.approx(other["M10"]) and one["M10"] == pytest.approx(other["M9"])


def test_a_device_without_area_is_refused():
    with pytest.raises(mismatch.MismatchError):
        mismatch.threshold_sigma(0.0039, 0.0, 0.13)


def test_shift_read_lowers_both_gates():
    text = netlist.render("cell11t", {"length_um": 0.13, "width_um": SIZED})
    shifted = mismatch.shift_read(text, {"M9": 0.03, "M10": 0.05})
    lines = {line.split()[0]: line.split() for line in shifted.splitlines() if line.strip()}
    assert lines["XM9"][2] == "G9_XM9_offset" and lines["XM10"][2] == "RWL_XM10_offset"
    # V(G9) - V(G9_XM9_offset) = 30 mV, so M9's gate sits 30 mV below G9
    assert lines["VXM9_offset"][1:5] == ["G9", "G9_XM9_offset", "dc", "0.030000"]
    assert lines["VXM10_offset"][1:5] == ["RWL", "RWL_XM10_offset", "dc", "0.050000"]
    assert shifted.count(".subckt cell11t ") == 1 and ".ends cell11t" in shifted
    unshifted = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    for device in ("XM1", "XM7", "XM8", "XM11"):
        assert " ".join(lines[device]) == " ".join(unshifted[device].split())


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XM9 ", "XM99 "), "no XM9 to shift"),
    (lambda text: text.replace("XM9 N G9", "XM9 N G8"), "no gate on G9"),
    (lambda text: text.replace(".subckt cell11t", ".subckt other"), "0 subcircuits cell11t"),
])
def test_a_cell_that_cant_be_shifted_is_refused(edit, message):
    text = netlist.render("cell11t", {"length_um": 0.13, "width_um": SIZED})
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.shift_read(edit(text), {"M9": 0.03, "M10": 0.05})
