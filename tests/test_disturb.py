import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "disturb.sp"
POST = ROOT / "benches" / "disturb_post.py"
CASES = ROOT / "tests" / "cases" / "disturb"
SUPPLY = 1.2
SECOND_DATA = {"xdut": 1, "xmir": 0}

COLUMNS = ["time", "v(vdda)", "v(rwl)", "v(xdut.q)", "v(xdut.qb)", "v(xdut.g8)", "v(xdut.g9)", "v(rbl)",
           "v(xmir.q)", "v(xmir.qb)", "v(xmir.g8)", "v(xmir.g9)", "v(rbl_mir)"]  # as the deck writes them


# HELPERS

def write_run(folder, dips=None, ends=None, dip_time=18.1e-9, stop=30e-9):
    """A disturb.dat with the deck's timing, in which each cell's Q - QB in the sense of its second data
    falls to its dip at dip_time and ends at its end value.

    Before the write at 14 ns a cell holds the opposite data, so a read window that starts too early
    sees -SUPPLY.
    """
    dips = {"xdut": 1.0, "xmir": 1.0, **(dips or {})}
    ends = {"xdut": SUPPLY, "xmir": SUPPLY, **(ends or {})}
    time = np.union1d(np.arange(0, stop + 1e-15, 10e-12), [dip_time, stop])
    ns = 1e-9
    rwl = np.interp(time, [0, 2 * ns, 2.05 * ns, 12 * ns, 12.05 * ns, 18 * ns, 18.05 * ns, 28 * ns, 28.05 * ns],
                    [0, 0, SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY, 0])
    columns = {"time": time, "v(vdda)": np.full_like(time, SUPPLY), "v(rwl)": rwl,
               "v(rbl)": np.full_like(time, SUPPLY), "v(rbl_mir)": np.full_like(time, SUPPLY)}
    for cell, written in SECOND_DATA.items():
        sense = 1 if written else -1
        corners = sorted({0: -SUPPLY, 14 * ns: -SUPPLY, 14.05 * ns: SUPPLY, 18 * ns: SUPPLY,
                          dip_time: dips[cell], 29 * ns: ends[cell], 30 * ns: ends[cell]}.items())
        difference = np.interp(time, *zip(*corners))
        columns[f"v({cell}.q)"] = SUPPLY / 2 + sense * difference / 2
        columns[f"v({cell}.qb)"] = SUPPLY / 2 - sense * difference / 2
        columns[f"v({cell}.g8)"] = np.zeros_like(time)
        columns[f"v({cell}.g9)"] = np.zeros_like(time)

    table = np.column_stack([columns[name] for name in COLUMNS])
    with open(Path(folder) / "disturb.dat", "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in COLUMNS) + "\n")
        for row in table:
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + " \n")


def run_post(folder):
    return deck.post(POST.relative_to(ROOT), folder)


def assert_figures(folder, flips, margin_mv, tolerance_mv=0.001):
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert figures["flips"] == flips
    assert figures["disturb_margin_mv"] == pytest.approx(margin_mv, abs=tolerance_mv)


def assert_fails(folder, message):
    result, figures = run_post(folder)
    assert result.returncode == 1
    assert not figures
    assert message in result.stderr


def trim(folder, stop):
    """Keep the rows of disturb.dat up to time stop."""
    path = Path(folder) / "disturb.dat"
    header, *rows = path.read_text().splitlines(keepends=True)
    path.write_text(header + "".join(row for row in rows if float(row.split()[0]) <= stop))


# MARGINS AND FLIPS

@pytest.mark.parametrize("dips, margin_mv", [
    ({"xdut": 0.9, "xmir": 1.0}, 900),
    ({"xdut": 1.0, "xmir": 0.9}, 900),
])
def test_unequal_margins(tmp_path, dips, margin_mv):
    write_run(tmp_path, dips=dips)
    assert_figures(tmp_path, 0, margin_mv)


@pytest.mark.parametrize("ends, margin_mv", [
    ({"xdut": -1.1}, -1100),
    ({"xmir": -1.1}, -1100),
    ({"xdut": -1.1, "xmir": -0.7}, -1100),
])
def test_flipped_cells(tmp_path, ends, margin_mv):
    write_run(tmp_path, ends=ends)
    assert_figures(tmp_path, len(ends), margin_mv)


@pytest.mark.parametrize("end, flips", [(-0.0001, 1), (0.0, 1), (0.0001, 0)])
@pytest.mark.parametrize("cell", ["xdut", "xmir"])
def test_flip_decision(tmp_path, cell, end, flips):
    # a cell that ends just on either side of the decision, after a dip that it recovers from
    write_run(tmp_path, dips={cell: -0.2}, ends={cell: end})
    assert_figures(tmp_path, flips, -200)


def test_dip_after_the_fall_counts(tmp_path):
    # RWL falling couples into the cell, so the read runs on to the end of the data
    write_run(tmp_path, dips={"xmir": 0.8}, dip_time=28.5e-9)
    assert_figures(tmp_path, 0, 800)


# BAD INPUT

def test_missing_input(tmp_path):
    assert_fails(tmp_path, "disturb.dat: missing")


def test_empty_input(tmp_path):
    (tmp_path / "disturb.dat").write_text("")
    assert_fails(tmp_path, "disturb.dat: empty")


@pytest.mark.parametrize("case", ["garbled_text", "garbled_columns"])
def test_garbled_input(case):
    assert_fails(CASES / case, "disturb.dat:13:")


def test_missing_column(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "disturb.dat"
    path.write_text(path.read_text().replace("v(xmir.qb)", "v(xmir.qbar)", 1))
    assert_fails(tmp_path, "no column v(xmir.qb)")


def test_not_a_number(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "disturb.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[2000] = re.sub(r"\S+ \n$", "nan \n", lines[2000])
    path.write_text("".join(lines))
    assert_fails(tmp_path, f"disturb.dat:2001: expected {len(COLUMNS)} finite numbers")


@pytest.mark.parametrize("stop, message", [
    (20e-9, "cut short: 1 of 2 RWL pulses are complete"),
    (8e-9, "cut short: 0 of 2 RWL pulses are complete"),
    (28.5e-9, "cut short: the data ends 0.450 ns after the second RWL fall"),
])
def test_cut_short(tmp_path, stop, message):
    write_run(tmp_path)
    trim(tmp_path, stop)
    assert_fails(tmp_path, message)


def test_unset_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR must be set" in result.stderr


# SIMULATED CELLS

def charge_share_margins(cq, cqb, cg8, cg9, supply=SUPPLY):
    """Q - QB at the end of the second read of tests/cases/disturb/charge_share.spice, in volts,
    by charge conservation.

    The operating point puts G8 and G9 at 1T / (1T + 1e15 ohm) of Q and QB through the open switch.
    The first read shares Q with G8 and QB with G9, the write sets Q and QB to the new data, and
    the second read shares them again.
    """
    leak = 1e12 / (1e12 + 1e15)
    margins = {}
    for cell, written in SECOND_DATA.items():
        first = 1 - written
        q, qb = supply * first, supply * written
        q = g8 = (cq * q + cg8 * leak * q) / (cq + cg8)
        qb = g9 = (cqb * qb + cg9 * leak * qb) / (cqb + cg9)
        q, qb = supply * written, supply * first
        q = (cq * q + cg8 * g8) / (cq + cg8)
        qb = (cqb * qb + cg9 * g9) / (cqb + cg9)
        margins[cell] = (q - qb) if written else (qb - q)
    return margins


@pytest.mark.parametrize("cg8, cg9, expected_mv", [
    (1, 2, {"xdut": 611.81, "xmir": 494.92}),
    (2, 1, {"xdut": 494.92, "xmir": 611.81}),
    (1, 27, {"xdut": 791.03, "xmir": -105.08}),
    (27, 1, {"xdut": -105.08, "xmir": 791.03}),
])
def test_charge_share_by_hand(tmp_path, cg8, cg9, expected_mv):
    # with 3 fF on Q and QB, 1 fF of gate shares a quarter of the step and 2 fF shares 40 %
    capacitances = dict(cq=3, cqb=3, cg8=cg8, cg9=cg9)
    margins = charge_share_margins(**{name: value * 1e-15 for name, value in capacitances.items()})
    assert {cell: 1e3 * margin for cell, margin in margins.items()} == pytest.approx(expected_mv, abs=0.01)

    params = {name: f"{value}f" for name, value in capacitances.items()}
    deck.run(DECK, CASES / "charge_share.spice", tmp_path, params=params)
    flips = sum(1 for margin in expected_mv.values() if margin <= 0)
    assert_figures(tmp_path, flips, min(expected_mv.values()), tolerance_mv=0.05)


def read_columns(folder):
    path = Path(folder) / "disturb.dat"
    header = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    return {name: table[:, index] for index, name in enumerate(header)}


def test_planted_wide_m9(tmp_path):
    # M9 at 16 um and M10 at 1 um, so the large G9 left low by the read 1 pulls QB down after the write 0
    deck.run(DECK, CASES / "wide_m9.spice", tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["flips"] == 1
    assert figures["disturb_margin_mv"] < -1000

    data = read_columns(tmp_path)
    assert data["v(xmir.q)"][-1] > data["v(xmir.qb)"][-1]
    assert data["v(xdut.q)"][-1] > data["v(xdut.qb)"][-1]


def test_schematic_tt_27(tmp_path):
    deck.run(DECK, deck.schematic_cells(), tmp_path, corner="tt", temp=27)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["flips"] == 0
    assert 900 < figures["disturb_margin_mv"] < 1200

    # G8 and G9 enter the second read holding the first data
    data = read_columns(tmp_path)
    assert list(data) == COLUMNS
    before = np.searchsorted(data["time"], 17.9e-9)
    assert data["v(xdut.g9)"][before] - data["v(xdut.g8)"][before] > 0.3
    assert data["v(xmir.g8)"][before] - data["v(xmir.g9)"][before] > 0.3

    # 0.1 ns steps at most, and 5 ps from the second RWL edge on
    steps = np.diff(data["time"])
    assert steps.max() <= 0.1e-9 * (1 + 1e-6)
    assert steps[data["time"][1:] > 18e-9].max() <= 5e-12 * (1 + 1e-6)


def test_reads_settle_at_ss_m40(tmp_path):
    # the read 0 of each cell has pulled its RBL to ground before RWL falls
    deck.run(DECK, deck.schematic_cells(), tmp_path, corner="ss", temp=-40)
    data = read_columns(tmp_path)
    for rbl, fall in (("v(rbl)", 12e-9), ("v(rbl_mir)", 28e-9)):
        assert data[rbl][np.searchsorted(data["time"], fall)] < 0.02
