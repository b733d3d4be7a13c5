import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import read_post  # noqa: E402

SUPPLY = 1.2
STEP = 1e-12
READ = (2e-9, 7e-9)  # RWL0 at half supply, rising and falling
RELEASE = (1.9e-9, 7.1e-9)  # PRE_N high
END = 9e-9


def waveforms(bits, swing_ps=None, dout_end=None, dips=None, rbl_start=None, current=-10e-6, extra=None):
    """A made-up run: row 0 written at time 0 with `bits` and read once.

    A column storing 0 has RBL falling linearly by 100 mV in swing_ps[column] ps from RWL at half supply, and
    DOUT at dout_end[column] volts from the read's end on. A column storing 1 dips by dips[column] volts.
    """
    time = np.arange(0, END + STEP / 2, STEP)
    data = {"time": time}

    def high(first, last):
        return np.where((time >= first) & (time <= last), SUPPLY, 0.0)

    # the operating point's pulses start at the first sample
    data["v(wl0)"] = high(0, 0.5e-9)
    data["v(wl7)"] = high(0, 0.5e-9)
    data["v(rwl0)"] = high(*READ)
    data["v(rwl7)"] = np.zeros_like(time)
    data["v(pre_n)"] = high(*RELEASE)
    inside = (time >= RELEASE[0]) & (time <= RELEASE[1] + 1e-9)
    data["idd"] = np.where(inside, current, 0.0)
    for column, bit in enumerate(bits):
        data[f"v(din{column})"] = np.full_like(time, SUPPLY if bit else 0.0)
        start = rbl_start[column] if rbl_start else SUPPLY
        rbl = np.full_like(time, start)
        dout = np.full_like(time, SUPPLY)
        reading = (time >= READ[0]) & (time <= READ[1])
        if bit:
            depth = dips[column] if dips else 0.02
            rbl[reading & (time > READ[0] + 10e-12)] = start - depth
        else:
            rate = 0.1 / ((swing_ps[column] if swing_ps else 300) * 1e-12)
            rbl[reading] = start - rate * (time[reading] - READ[0])
            dout[time >= READ[0] + 1e-9] = 0.0
        if dout_end is not None:
            dout[time >= READ[1] - 0.5e-9] = dout_end[column]
        data[f"v(dout{column})"] = dout
        data[f"rbl{column}"] = rbl
    data.update(extra or {})
    return data


def write(folder, data, names=None):
    names = names or read_post.names()
    table = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / read_post.DATA_FILE).write_text("\n".join(lines) + "\n")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "read_post.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


WORD = [1, 0, 1, 0, 1, 0, 1, 0]


# FIGURES

def test_a_clean_read():
    lines, messages = read_post.figures(waveforms(WORD), SUPPLY)
    assert not messages
    assert lines["dout_errors"] == 0 and lines["reads"] == 8
    assert lines["rbl_100mv_ps"] == pytest.approx(300, abs=1)
    assert lines["rbl_dip_mv"] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("slow, deep", [(1, 6), (5, 0)])
def test_the_slowest_zero_and_the_deepest_dip_in_either_order(slow, deep):
    swing = [300.0] * 8
    swing[slow] = 800.0
    dips = [0.02] * 8
    dips[deep] = 0.07
    lines, _ = read_post.figures(waveforms(WORD, swing_ps=swing, dips=dips), SUPPLY)
    assert lines["rbl_100mv_ps"] == pytest.approx(800, abs=1)
    assert lines["rbl_100mv_column"] == slow
    assert lines["rbl_dip_mv"] == pytest.approx(70, abs=0.01)


@pytest.mark.parametrize("level, errors", [(0.61, 1), (0.59, 0)])
def test_dout_of_a_zero_either_side_of_half_supply(level, errors):
    ends = [SUPPLY if bit else 0.0 for bit in WORD]
    ends[3] = level
    lines, _ = read_post.figures(waveforms(WORD, dout_end=ends), SUPPLY)
    assert lines["dout_errors"] == errors


@pytest.mark.parametrize("level, errors", [(0.59, 1), (0.61, 0)])
def test_dout_of_a_one_either_side_of_half_supply(level, errors):
    ends = [SUPPLY if bit else 0.0 for bit in WORD]
    ends[2] = level
    lines, _ = read_post.figures(waveforms(WORD, dout_end=ends), SUPPLY)
    assert lines["dout_errors"] == errors


def test_a_zero_read_from_a_dout_already_low_is_an_error():
    data = waveforms(WORD)
    data["v(dout1)"] = np.zeros_like(data["time"])
    lines, _ = read_post.figures(data, SUPPLY)
    assert lines["dout_errors"] == 1


@pytest.mark.parametrize("swing, printed", [(4990.0, True), (5010.0, False)])
def test_a_swing_just_inside_and_just_past_the_window(swing, printed):
    swings = [300.0] * 8
    swings[7] = swing
    lines, messages = read_post.figures(waveforms(WORD, swing_ps=swings), SUPPLY)
    assert ("rbl_100mv_ps" in lines) == printed
    assert bool(messages) != printed


@pytest.mark.parametrize("start, printed", [(1.101, True), (1.099, False)])
def test_a_rbl_that_was_not_precharged_has_no_swing(start, printed):
    starts = [SUPPLY] * 8
    starts[5] = start
    lines, messages = read_post.figures(waveforms(WORD, rbl_start=starts), SUPPLY)
    assert ("rbl_100mv_ps" in lines) == printed


def test_a_lift_above_the_supply_never_counts_as_swing():
    # RBL starts 50 mV above VDD, so 100 mV below VDD is reached after 150 mV of fall, at 450 ps
    starts = [SUPPLY + 0.05] * 8
    lines, _ = read_post.figures(waveforms(WORD, rbl_start=starts), SUPPLY)
    assert lines["rbl_100mv_ps"] == pytest.approx(450, abs=1)
    assert lines["rbl_dip_mv"] == pytest.approx(0, abs=0.01)


# ENERGY

def test_energy_by_hand():
    # 10 uA for 7.1 - 1.9 + 1 = 6.2 ns is 62 fC; times 1.2 V over 8 bits is 9.3 fJ
    lines, _ = read_post.figures(waveforms(WORD, current=-10e-6), SUPPLY)
    assert lines["energy_fj"] == pytest.approx(9.3, rel=1e-3)


def test_a_write_inside_a_reads_cycle_is_refused():
    data = waveforms(WORD)
    data["v(wl7)"] = np.where((data["time"] >= 7.5e-9) & (data["time"] <= 7.8e-9), SUPPLY, data["v(wl7)"])
    with pytest.raises(read_post.ReadError, match="write falls inside"):
        read_post.figures(data, SUPPLY)


# BAD DATA

def test_two_wordlines_at_once_are_refused():
    data = waveforms(WORD)
    data["v(rwl7)"] = np.where((data["time"] >= 6e-9) & (data["time"] <= 6.5e-9), SUPPLY, 0.0)
    with pytest.raises(read_post.ReadError, match="high together"):
        read_post.figures(data, SUPPLY)


def test_din_that_moves_during_a_write_is_refused():
    data = waveforms(WORD)
    data["v(din4)"] = np.where(data["time"] >= 0.3e-9, 0.0, SUPPLY)
    with pytest.raises(read_post.ReadError, match="DIN4 changes"):
        read_post.figures(data, SUPPLY)


def test_a_read_before_any_write_is_refused():
    data = waveforms(WORD)
    data["v(wl0)"] = np.zeros_like(data["time"])
    with pytest.raises(read_post.ReadError, match="before it is written"):
        read_post.figures(data, SUPPLY)


def test_data_cut_short_in_a_read_is_refused():
    full = waveforms(WORD)
    kept = full["time"] <= 6e-9
    data = {name: values[kept] for name, values in full.items()}
    with pytest.raises(read_post.ReadError, match="cut short"):
        read_post.figures(data, SUPPLY)


def test_through_the_script(tmp_path):
    write(tmp_path, waveforms(WORD))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "dout_errors = 0" in done.stdout and "rbl_100mv_ps = 3" in done.stdout


def test_a_missing_file_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr


def test_a_missing_column_fails(tmp_path):
    write(tmp_path, waveforms(WORD), [name for name in read_post.names() if name != "rbl3"])
    done = post(tmp_path)
    assert done.returncode != 0 and "no column rbl3" in done.stderr


def test_a_garbled_line_fails(tmp_path):
    write(tmp_path, waveforms(WORD))
    path = tmp_path / read_post.DATA_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode != 0 and "not a row of numbers" in done.stderr
