from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "column.sp"
STAND_IN = ROOT / "tests" / "cases" / "column" / "sink.spice"
ROWS = 8
WINDOW_PS = 5000  # the deck's read window
FIGURES = {"rbl_100mv_ps", "dout_ps", "dout_errors", "dout_errors_guard", "rbl_dip_mv"}
STAND_IN_PARAMS = {"rbl_wire": "20f", "crbl_cell": "10f", "isink": "100u", "sink_q0": 1, "sink_q1": 0, "late": "1p"}


def run_stand_in(folder, vdd=1.2, **params):
    """The deck on the current-sink stand-in, by default 100 fF of RBL and a correct 100 uA read port."""
    return deck.run(DECK, STAND_IN, folder, vdd=vdd, params={**STAND_IN_PARAMS, **params})


def farads(text):
    return float(text.replace("p", "e-12").replace("f", "e-15"))


# HAND CALCULATIONS
# The load is 2 pF or more, so that what the hand figure leaves out stays under 0.5 %: the periphery's own
# capacitance (about 4.5 fF, from the 100 fF runs below) and the keeper, which returns about 9 uA/V of swing
# while SENSE is low. Both only slow the read. Column B cannot be precharged again after its first read at
# this load, so only column A's figures are checked.

@pytest.mark.parametrize("cell, wire, current", [("200f", "400f", 500e-6), ("200f", "1.6p", 1.28e-3)])
def test_read_time_by_hand(tmp_path, cell, wire, current):
    capacitance = ROWS * farads(cell) + farads(wire)
    expected_ps = capacitance * 0.1 / current * 1e12
    figures = run_stand_in(tmp_path, crbl_cell=cell, rbl_wire=wire, isink=current)
    assert expected_ps * 0.998 <= figures["rbl_100mv_ps"] <= expected_ps * 1.01

    # on a linear ramp DOUT falls once RBL passes the sense inverter's threshold, between 0.9 V and 0.2 V
    assert 3 * expected_ps < figures["dout_ps"] < 10 * expected_ps


def test_dip_by_hand(tmp_path):
    # the selected cell of column B sinks 20 uA for the whole 5 ns window from 2 pF; the keeper returns
    # about 1 % of the charge at this dip, so the dip may only come out smaller
    figures = run_stand_in(tmp_path, crbl_cell="200f", rbl_wire="400f", isink="400u", sink_q0=0, sink_q1=0.05)
    expected_mv = 20e-6 * 5e-9 / 2e-12 * 1e3
    assert expected_mv * 0.97 <= figures["rbl_dip_mv"] <= expected_mv * 1.001


# ERRORS

@pytest.mark.parametrize("sink_q0, sink_q1, errors", [
    (1, 0, 0),  # correct
    (0, 0, 1),  # never pulls down, so column A reads 1
    (1, 1, 1),  # always pulls down, so column B reads 0
    (0, 1, 2),  # both reads inverted
])
def test_errors_in_each_sense(tmp_path, sink_q0, sink_q1, errors):
    figures = run_stand_in(tmp_path, sink_q0=sink_q0, sink_q1=sink_q1)
    assert figures["dout_errors"] == errors
    assert figures["dout_errors_guard"] == errors
    if sink_q0:
        # 100 fF and 100 uA, with the periphery's own capacitance on top; the swing counts from VDD, so the
        # 7 mV that releasing the precharge lifts RBL above it adds about 7 ps
        assert figures["rbl_100mv_ps"] == pytest.approx(111.9, rel=0.02)
    else:
        assert "rbl_100mv_ps" not in figures
        assert "dout_ps" not in figures
    if sink_q1:
        assert figures["rbl_dip_mv"] > 1100
    else:
        assert figures["rbl_dip_mv"] < 5


# LIMITS

@pytest.mark.parametrize("current, earliest, latest, guard_errors", [
    ("18u", 0.7, 0.85, 0),  # DOUT falls at about 79 % of the window, before the guard sample
    ("16u", 0.85, 1, 1),  # about 89 %, after the guard sample and before RWL falls
])
def test_guard_band(tmp_path, current, earliest, latest, guard_errors):
    figures = run_stand_in(tmp_path, isink=current)
    assert earliest * WINDOW_PS < figures["dout_ps"] < latest * WINDOW_PS
    assert figures["dout_errors"] == 0
    assert figures["dout_errors_guard"] == guard_errors


def test_dout_after_the_window(tmp_path):
    figures = run_stand_in(tmp_path, isink="14u")
    assert "dout_ps" not in figures
    assert figures["dout_errors"] == 1
    assert figures["dout_errors_guard"] == 1
    assert figures["rbl_100mv_ps"] < WINDOW_PS


@pytest.mark.parametrize("expected_ps, counted", [(4800, True), (5200, False)])
def test_swing_at_the_window_end(tmp_path, expected_ps, counted):
    # The port stays on for 0.7 ns after RWL falls, so RBL passes 100 mV in both cases, and only a
    # crossing inside the window may count. At 42 uA the keeper slows the read by about 1 %.
    current = 2e-12 * 0.1 / (expected_ps * 1e-12)
    figures = run_stand_in(tmp_path, crbl_cell="200f", rbl_wire="400f", isink=current, late="0.7n")
    if counted:
        assert expected_ps * 0.998 <= figures["rbl_100mv_ps"] <= expected_ps * 1.015
    else:
        assert "rbl_100mv_ps" not in figures


def test_column_not_precharged(tmp_path):
    # Every cell sinks 400 uA from 2 pF, so the 1 um precharge cannot restore either RBL after the
    # first read. Column A then starts its read 0 with DOUT already low, which must not pass.
    figures = run_stand_in(tmp_path, crbl_cell="200f", rbl_wire="400f", isink="400u", sink_q1=1)
    assert figures["dout_errors"] == 2
    assert figures["dout_errors_guard"] == 2
    assert "rbl_100mv_ps" not in figures
    assert "RBL of column A was not precharged" in (tmp_path / "run.log").read_text()


# BAD INPUT

def test_missing_wire_capacitance(tmp_path):
    params = {name: value for name, value in STAND_IN_PARAMS.items() if name != "rbl_wire"}
    with pytest.raises(deck.DeckError):
        deck.run(DECK, STAND_IN, tmp_path, params=params)
    assert "Undefined parameter [rbl_wire]" in (tmp_path / "run.log").read_text()


def test_missing_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cell11t here\n.subckt cell6t WL BL BLB VDD VSS\nR1 BL BLB 1k\n.ends cell6t\n")
    with pytest.raises(deck.DeckError):
        deck.run(DECK, cells, tmp_path / "run", params={"rbl_wire": "6.2f"})


def test_zero_supply(tmp_path):
    # RWL never crosses half supply, so the deck finds no read and stops without a figure
    with pytest.raises(deck.DeckError):
        run_stand_in(tmp_path, vdd=0)
    log = (tmp_path / "run.log").read_text()
    assert "the tested RWL pulse was not found" in log
    assert not FIGURES & set(deck.figures(log))


# SCHEMATIC

def test_schematic_tt_27(tmp_path):
    figures = deck.run(DECK, deck.schematic_cells(), tmp_path, corner="tt", temp=27, params={"rbl_wire": "6.2f"})
    assert set(figures) == FIGURES
    assert figures["dout_errors"] == 0
    assert figures["dout_errors_guard"] == 0
    assert 50 < figures["rbl_100mv_ps"] < figures["dout_ps"] < 0.85 * WINDOW_PS
    assert 0 < figures["rbl_dip_mv"] < 300


# THE TILE'S PERIPHERY
# The sizing column must sense as the tile's colper does, so its periphery takes the sizes that colper is
# drawn with.
COLUMN_DEVICES = {"Xprecharge": ("PRECHARGE", None), "Xsense_p": ("SENSE_P", None), "Xsense_n": ("SENSE_N", None),
                  "Xkeeper": ("KEEPER_W", "KEEPER_L"), "Xout_p": ("OUT_P", None), "Xout_n": ("OUT_N", None)}


def test_column_periphery_has_the_sizes_of_colper():
    from blemra import sizes

    drawn = sizes.load_periphery(ROOT / "tests" / "cases" / "sizes_periphery.json", ("colper",))["colper"]
    found = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[0] in COLUMN_DEVICES:
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    assert set(found) == set(COLUMN_DEVICES)
    for name, (width_key, length_key) in COLUMN_DEVICES.items():
        width, length = found[name]
        assert width == pytest.approx(drawn[width_key]), name
        assert length == pytest.approx(drawn[length_key] if length_key else 0.13), name
