import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wake_post  # noqa: E402

SUPPLY = 1.2
VRET = 0.6
EDGE = 50e-12
SLEEP_RISE = 9.5e-9
SLEEP_FALL = 24.5e-9
WAKE_TIME = 3e-9
ENTRY_TAU = 1e-9
WAKE_TAU = 0.2e-9
WORD = [1, 0, 1, 0, 1, 0, 1, 0]  # 0x55, columns 0 to 7
RUNS = {"dc_row0": (1, 0), "dc_row7": (1, 7), "history_row0": (0, 0), "history_row7": (0, 7)}


def pulse(time, start, end):
    """A pulse at the supply between start and end, with EDGE ramps."""
    return SUPPLY * np.clip(np.minimum((time - start) / EDGE, (end + EDGE - time) / EDGE), 0, 1)


def run(dc, row, wrong=(), rewrite=True, entry_tau=ENTRY_TAU, read_shift=0.0, dout_delay=0.6e-9,
        wake_tau=WAKE_TAU):
    """A made-up wake run: the tested row starts on WORD (row 0) or its inverse (row 7), is read and rewritten
    with the inverse when dc is 0, and is read once after SLEEP falls; columns in wrong read the other value."""
    first = SLEEP_FALL + EDGE / 2 + WAKE_TIME + read_shift
    read = first + 0.9e-9
    stop = read + 5e-9 + 1.5e-9
    time = np.union1d(np.linspace(0, stop, 6001), [SLEEP_RISE, SLEEP_FALL, read])
    start_word = WORD if row == 0 else [1 - bit for bit in WORD]
    final_word = start_word if dc else [1 - bit for bit in start_word]
    data = {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(vret)": np.full_like(time, VRET)}
    data["v(sleep)"] = pulse(time, -1, SLEEP_FALL) if dc else pulse(time, SLEEP_RISE, SLEEP_FALL)
    data["v(pre_n)"] = SUPPLY - pulse(time, first, read - 0.1e-9)
    zero = np.zeros_like(time)
    for tested in (0, 7):
        on = tested == row
        data[f"v(wl{tested})"] = pulse(time, 7.5e-9, 8.5e-9) if on and not dc else zero
        reads = pulse(time, read, read + 5e-9)
        if not dc:
            reads = reads + pulse(time, 1.5e-9, 6.5e-9)
        data[f"v(rwl{tested})"] = reads if on else zero
    for column in range(8):
        data[f"v(din{column})"] = np.where(time < 7e-9, start_word[column], final_word[column]) * SUPPLY
    vdda = np.full_like(time, SUPPLY)
    if dc:
        vdda[time < SLEEP_FALL] = VRET
    else:
        asleep = (time >= SLEEP_RISE) & (time < SLEEP_FALL)
        vdda[asleep] = VRET + (SUPPLY - VRET) * np.exp(-(time[asleep] - SLEEP_RISE) / entry_tau)
    awake = time >= SLEEP_FALL
    vdda[awake] = SUPPLY - (SUPPLY - vdda[np.flatnonzero(awake)[0] - 1]) * np.exp(-(time[awake] - SLEEP_FALL)
                                                                                  / wake_tau)
    data["vdda"] = vdda
    for tested in (0, 7):
        initial = WORD if tested == 0 else [1 - bit for bit in WORD]
        for column in range(8):
            held = np.full_like(time, initial[column], dtype=float)
            if tested == row and rewrite and not dc:
                held[time > 8.5e-9] = final_word[column]
            data[f"q{tested}c{column}"] = held * vdda
    for column in range(8):
        bit = final_word[column] != (column in wrong)
        dout = np.full_like(time, SUPPLY)
        if not bit:
            dout[(time >= read + dout_delay) & (time <= read + 5.1e-9)] = 0.0
        data[f"v(dout{column})"] = dout
    return data


def write_runs(folder, changes=None, drop=None):
    """The four runs' files; changes maps a run's name to keyword arguments of run()."""
    for name, (dc, row) in RUNS.items():
        data = run(dc, row, **(changes or {}).get(name, {}))
        names = wake_post.names()
        if drop:
            names.remove(drop)
        table = np.column_stack([data[column] for column in names])
        np.savetxt(Path(folder) / wake_post.RUNS[name], table, header=" ".join(names), comments="")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "wake_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures


# FIGURES

def test_clean(tmp_path):
    write_runs(tmp_path)
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["wake_errors"] == 0
    assert figures["first_read_ns"] == pytest.approx((WAKE_TIME + EDGE / 2 + 0.9e-9 + 5e-9) * 1e9, abs=0.01)
    assert figures["entry_ns"] == pytest.approx(ENTRY_TAU * np.log(0.6 / 0.02) * 1e9, rel=0.01)
    assert figures["dout_dc_ns"] == pytest.approx(0.6 - 0.025, abs=0.01)


@pytest.mark.parametrize("name", list(RUNS))
def test_one_wrong_bit_ends_the_range(tmp_path, name):
    write_runs(tmp_path, {name: {"wrong": (3,)}})
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["wake_errors"] == 1
    assert figures["first_read_ns"] == wake_post.RANGE_END_NS
    assert f"{name} reads row" in done.stdout


@pytest.mark.parametrize("late", ["dc_row0", "history_row7"])
def test_first_read_is_the_latest(tmp_path, late):
    write_runs(tmp_path, {late: {"read_shift": 1e-9}})
    _, figures = post(tmp_path)
    assert figures["first_read_ns"] == pytest.approx((WAKE_TIME + EDGE / 2 + 1e-9 + 0.9e-9 + 5e-9) * 1e9, abs=0.01)


@pytest.mark.parametrize("slow, other", [("history_row0", "history_row7"), ("history_row7", "history_row0")])
def test_slowest_dout_in_either_order(tmp_path, slow, other):
    write_runs(tmp_path, {slow: {"dout_delay": 1.5e-9}, other: {"dout_delay": 1.0e-9}})
    _, figures = post(tmp_path)
    assert figures["dout_history_ns"] == pytest.approx(1.5 - 0.025, abs=0.01)


@pytest.mark.parametrize("slow, other", [("history_row0", "history_row7"), ("history_row7", "history_row0")])
def test_entry_is_the_slower_in_either_order(tmp_path, slow, other):
    write_runs(tmp_path, {slow: {"entry_tau": 2e-9}, other: {"entry_tau": 1e-9}})
    _, figures = post(tmp_path)
    assert figures["entry_ns"] == pytest.approx(2 * np.log(0.6 / 0.02), rel=0.01)


def test_precharge_before_vdda_is_back_ends_the_range(tmp_path):
    write_runs(tmp_path, {"dc_row7": {"wake_tau": 1e-9}})
    done, figures = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["early_accesses"] == 1
    assert figures["wake_errors"] == 0
    assert figures["first_read_ns"] == wake_post.RANGE_END_NS


def test_vdda_return_is_the_slowest(tmp_path):
    write_runs(tmp_path, {"history_row0": {"wake_tau": 0.4e-9}})
    _, figures = post(tmp_path)
    assert figures["vdda_up_ns"] == pytest.approx(0.4 * np.log(0.6 / 0.02), rel=0.02)


def test_entry_longer_than_the_sleep_fails(tmp_path):
    write_runs(tmp_path, {"history_row7": {"entry_tau": 5e-9}})
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "least sleep time" in done.stderr


def test_history_that_did_not_happen_fails(tmp_path):
    write_runs(tmp_path, {"history_row0": {"rewrite": False}})
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "tested history did not happen" in done.stderr


# FILES

def test_missing_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "wake_0_1.dat").unlink()
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "wake_0_1.dat" in done.stderr and "missing" in done.stderr


def test_empty_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "wake_1_0.dat").write_text("")
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "empty" in done.stderr


def test_garbled_run(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "wake_0_0.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "wake_0_0.dat:51" in done.stderr


def test_missing_column(tmp_path):
    write_runs(tmp_path, drop="q7c3")
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "no column q7c3" in done.stderr


# DATASHEET TIMING

def deck_seconds(name):
    text = (ROOT / "benches" / "wake.sp").read_text()
    found = re.findall(rf"(?m)^\.param {name}=(\d+(?:\.\d+)?)n$", text)
    assert len(found) == 1, f"benches/wake.sp must set {name} once, in ns"
    return float(found[0]) * 1e-9


def wake_table():
    """Corner and earliest first precharge in ns of every row of the committed wake table."""
    sys.path.insert(0, str(ROOT / "benches" / "studies"))
    import wake_bisect
    text = (ROOT / "doc" / "arr8x8.md").read_text()
    assert text.count(wake_bisect.BEGIN) == 1 and text.count(wake_bisect.END) == 1, "doc/arr8x8.md has no wake table"
    table = text[text.index(wake_bisect.BEGIN):text.index(wake_bisect.END)]
    rows = re.findall(r"(?m)^\| (\w+) \| ([\d.]+) \|", table)
    return {corner: float(start) for corner, start in rows}, wake_bisect.corners()


def test_pattern_and_wake_share_the_datasheet_timing():
    import pattern_deck
    assert pattern_deck.WAKE_TIME == pytest.approx(deck_seconds("wake_time"))
    assert pattern_deck.LEAST_SLEEP == pytest.approx(deck_seconds("least_sleep"))
    assert pattern_deck.READ_WINDOW == pytest.approx(deck_seconds("read_window"))


def test_wake_time_covers_the_bisection():
    starts, corners = wake_table()
    assert sorted(starts) == sorted(corners), "the wake table must hold every corner once"
    wake_time_ns = deck_seconds("wake_time") * 1e9
    late = {corner: start for corner, start in starts.items() if start > wake_time_ns}
    assert not late, f"the datasheet's wake time of {wake_time_ns:g} ns is under the bisection at {late}"


def test_time_that_does_not_rise_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "wake_1_1.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[39]
    path.write_text("\n".join(lines) + "\n")
    done, _ = post(tmp_path)
    assert done.returncode == 1
    assert "wake_1_1.dat: time does not rise" in done.stderr
