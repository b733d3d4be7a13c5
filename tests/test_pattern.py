import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pattern_deck  # noqa: E402
import pattern_post  # noqa: E402

SUPPLY = 1.2
VRET = 0.6
VDDA_CAP = 400e-15
ENTRY_TAU = 1e-9
WAKE_TAU = 0.2e-9
GATE_DELAY = 0.2e-9  # each switch's gate moves this long after the other's on either SLEEP edge
DOUT_FALL = 1e-9
SLOPE_MV = 80  # subthreshold slope of the made-up probes, per decade
VTH = {"probe_h": 0.40, "probe_r": 0.45}
WIDTH = {"probe_h": 1.0, "probe_r": 2.0}


def sampled(points, time):
    """A pwl waveform of (time, level) corners, levels scaled to the supply."""
    moments, levels = zip(*points)
    return np.interp(time, moments, np.array(levels, dtype=float) * SUPPLY)


def run(steps=None, droops=None, overlap_s=0.0, wrong=(), retention=None):
    """A made-up pattern run of the generator's schedule, with every read right unless wrong lists (read
    number, column) pairs, a VDDA that drops by droops[write number] volts in each write (40 mV by default),
    and both switch gates overlapping by overlap_s on the falling SLEEP edge."""
    steps = steps or pattern_deck.schedule()
    saved = pattern_deck.RETENTION
    if retention is not None:
        pattern_deck.RETENTION = retention
    try:
        wl, rwl, din, pre_n, sleep, moments = pattern_deck.waves(steps)
    finally:
        pattern_deck.RETENTION = saved
    stop = moments["stop"]
    corners = {point[0] for wave in [*wl, *rwl, *din, pre_n, sleep] for point in wave.points}
    time = np.union1d(np.linspace(0, stop, 100001), np.array(sorted(corners)))
    time = np.union1d(time, np.linspace(moments["sleep_rise"] - 1e-9, moments["sleep_rise"] + 30e-9, 30001))
    time = np.union1d(time, np.linspace(moments["sleep_fall"] - 1e-9, moments["sleep_fall"] + 5e-9, 6001))
    data = {"time": time}
    data["v(sleep)"] = sampled(sleep.points, time)
    data["v(pre_n)"] = sampled(pre_n.points, time)
    data["v(vdd)"] = np.full_like(time, SUPPLY)
    data["v(vret)"] = np.full_like(time, VRET)
    for row in range(8):
        data[f"v(wl{row})"] = sampled(wl[row].points, time)
        data[f"v(rwl{row})"] = sampled(rwl[row].points, time)
    for column in range(8):
        data[f"v(din{column})"] = sampled(din[column].points, time)

    # VDDA
    rise = moments["sleep_rise"] + pattern_deck.EDGE / 2
    fall = moments["sleep_fall"] + pattern_deck.EDGE / 2
    vdda = np.full_like(time, SUPPLY)
    writes = [pulse for row in range(8) for pulse in pattern_post.pulses(time, data[f"v(wl{row})"], SUPPLY / 2)]
    writes.sort()
    for number, (start, end) in enumerate(writes):
        depth = (droops or {}).get(number, 0.04)
        inside = (time >= start) & (time <= end)
        vdda[inside] = SUPPLY - depth * np.sin(np.pi * (time[inside] - start) / (end - start))
    close = rise + GATE_DELAY
    asleep = (time >= close) & (time < fall)
    vdda[asleep] = VRET + (SUPPLY - VRET) * np.exp(-(time[asleep] - close) / ENTRY_TAU)
    opened = fall + GATE_DELAY
    between = (time >= fall) & (time < opened)
    vdda[between] = VRET + (SUPPLY - VRET) * np.exp(-(fall - close) / ENTRY_TAU)
    awake = time >= opened
    vdda[awake] = SUPPLY - (SUPPLY - VRET) * np.exp(-(time[awake] - opened) / WAKE_TAU)
    data["vdda"] = vdda
    data["ivret"] = np.where(asleep, -VDDA_CAP * np.gradient(vdda, time), 0.0)

    # SWITCH GATES
    # GH rises at the SLEEP rise and GR falls GATE_DELAY later; on the fall GR rises first and GH falls
    # GATE_DELAY later, or overlap_s before that when the gates overlap.
    gh_fall = fall + GATE_DELAY - overlap_s
    gh = [(0, 0), (rise, 0), (rise + 1e-15, 1), (gh_fall, 1), (gh_fall + 1e-15, 0), (stop, 0)]
    gr = [(0, 1), (close, 1), (close + 1e-15, 0), (fall, 0), (fall + 1e-15, 1), (stop, 1)]
    edges = np.array([moment for moment, _ in gh + gr])
    for name, points in (("gh", gh), ("gr", gr)):
        data[name] = sampled(points, time)
    grid = np.union1d(time, edges)
    if grid.size != time.size:
        data = {name: np.interp(grid, time, wave) for name, wave in data.items() if name != "time"}
        data["time"] = grid
        time = grid
        for name, points in (("gh", gh), ("gr", gr)):
            data[name] = sampled(points, time)

    # THRESHOLD PROBES
    gate = np.interp(time, [0, moments["sleep_rise"], stop], [SUPPLY, 0, 0])
    data["v(probe_g)"] = gate
    for name, threshold in VTH.items():
        level = 100e-9 * WIDTH[name] / 0.13
        data[name] = level * 10 ** ((SUPPLY - gate - threshold) * 1e3 / SLOPE_MV)

    # READS
    # DOUT falls DOUT_FALL after RWL rises for a stored 0 and is high again once the precharge returns. A
    # read listed in wrong gives the other value in that column.
    accesses = [(start, end, "write", row) for row in range(8)
                for start, end in pattern_post.pulses(time, data[f"v(wl{row})"], SUPPLY / 2)]
    accesses += [(start, end, "read", row) for row in range(8)
                 for start, end in pattern_post.pulses(time, data[f"v(rwl{row})"], SUPPLY / 2) if start > time[0]]
    stored, number = {}, 0
    outputs = [np.full_like(time, SUPPLY) for _ in range(8)]
    for start, end, kind, row in sorted(accesses):
        if kind == "write":
            stored[row] = [int(np.interp(start, time, data[f"v(din{column})"]) > SUPPLY / 2) for column in range(8)]
            continue
        for column, bit in enumerate(stored[row]):
            if bit == ((number, column) in wrong):
                outputs[column][(time >= start + DOUT_FALL) & (time <= end + 0.1e-9)] = 0.0
        number += 1
    for column in range(8):
        data[f"v(dout{column})"] = outputs[column]
    return data


LABELLED = {"header": "gh", "retention": "gr"}
TILE = """* a stand-in for the flat extraction of arr8x8: the switch's two kinds of device
.subckt arr8x8 SLEEP VDD VRET VSS
X1 vdda xsw_gh VDD VDD sg13_lv_pmos w=1u l=0.13u
X2 vdda xsw_gh VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 vdda RETENTION_GATE VRET vdda sg13_lv_pmos w=2u l=0.13u
X4 xr0c0_qb xr0c0_q vdda vdda sg13_lv_pmos w=0.33u l=0.13u
.ends arr8x8
"""


def figures(data, gates=LABELLED):
    lines, _ = pattern_post.figures(data, SUPPLY, gates)
    return lines


def write_table(folder, data, drop=None, retention_gate="xsw_gr"):
    names = pattern_post.names()
    if drop:
        names.remove(drop)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(Path(folder) / "pattern.dat", table, header=" ".join(names), comments="")
    (Path(folder) / "cells.spice").write_text(TILE.replace("RETENTION_GATE", retention_gate))


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pattern_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def clean():
    return run()


# SCHEDULE

def test_committed_deck_is_typed_out():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "pattern_deck.py"), "--check"], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr


def test_schedule_writes_every_bit_both_ways():
    pattern_deck.check(pattern_deck.schedule())


@pytest.mark.parametrize("change, message", [
    (lambda steps: [step for step in steps if step != ("write", 0, 0x00)], "rewrite of row 0"),
    (lambda steps: steps[:-1], "every row must be read back"),
    (lambda steps: [("write", 7, 0x5A) if step == ("write", 7, 0x99) else step for step in steps], "twice with one"),
])
def test_schedule_refuses(change, message):
    with pytest.raises(pattern_deck.ScheduleError, match=message):
        pattern_deck.check(change(pattern_deck.schedule()))


def test_deck_uses_the_periphery_sizes():
    sizes = json.loads((ROOT / "tests" / "cases" / "sizes_periphery.json").read_text())
    text = (ROOT / "benches" / "pattern.sp").read_text()
    assert f"Xprobe_h PROBE_HD PROBE_G VDD VDD sg13_lv_pmos w={sizes['pswitch']['HEADER']}u" in text
    assert f"Xprobe_r PROBE_RD PROBE_G VDD VDD sg13_lv_pmos w={sizes['pswitch']['RETENTION']}u" in text


# FIGURES

def test_clean_run(clean):
    lines = figures(clean)
    assert lines["bit_errors"] == 0
    assert lines["reads"] == 24
    assert lines["bits_checked"] == 64
    assert lines["vdda_droop_mv"] == pytest.approx(40, abs=0.1)
    assert lines["switch_overlap_ps"] == 0
    assert lines["vth_header_mv"] == pytest.approx(400, abs=1)
    assert lines["vth_retention_mv"] == pytest.approx(450, abs=1)


def test_entry_against_hand(clean):
    """The charge into VRET is the made-up VDDA capacitance times VDDA's fall to VRET + 20 mV, and the entry
    time is the gate delay plus tau times ln(0.6 V / 20 mV)."""
    lines = figures(clean)
    assert lines["vret_entry_fc"] == pytest.approx(VDDA_CAP * (SUPPLY - VRET - 0.02) * 1e15, rel=0.01)
    assert lines["entry_ns"] == pytest.approx((pattern_deck.EDGE / 2 * 0 + GATE_DELAY
                                               + ENTRY_TAU * np.log(0.6 / 0.02)) * 1e9, rel=0.01)


def test_one_wrong_bit():
    lines = figures(run(wrong={(5, 3)}))
    assert lines["bit_errors"] == 1


def test_wrong_bit_after_the_wake():
    lines = figures(run(wrong={(20, 0), (23, 7)}))
    assert lines["bit_errors"] == 2
    assert lines["bits_checked"] == 64


def test_droop_just_past_the_row():
    lines = figures(run(droops={3: 0.061}))
    assert lines["vdda_droop_mv"] == pytest.approx(61, abs=0.1)


@pytest.mark.parametrize("droops", [{2: 0.050, 9: 0.045}, {2: 0.045, 9: 0.050}])
def test_droop_is_the_largest_in_either_order(droops):
    assert figures(run(droops=droops))["vdda_droop_mv"] == pytest.approx(50, abs=0.1)


def test_overlap_just_past_the_row():
    lines = figures(run(overlap_s=GATE_DELAY + 1e-12))
    assert lines["switch_overlap_ps"] == pytest.approx(1, abs=0.05)


def test_a_row_not_read_back_is_not_checked():
    steps = pattern_deck.schedule()[:-1]
    lines = figures(run(steps=steps))
    assert lines["bits_checked"] == 56


def test_short_retention_fails():
    with pytest.raises(pattern_post.PatternError, match="retention interval"):
        figures(run(retention=0.5e-6))


def test_access_in_sleep_fails(clean):
    data = dict(clean)
    time = data["time"]
    start = time[np.flatnonzero(data["v(sleep)"] > SUPPLY / 2)[0]] + 100e-9
    data["v(wl3)"] = np.where((time > start) & (time < start + 1e-9), SUPPLY, data["v(wl3)"])
    with pytest.raises(pattern_post.PatternError, match="inside the sleep"):
        figures(data)


# FILES

def test_post_prints_the_figures(tmp_path, clean):
    write_table(tmp_path, clean)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "bits_checked = 64" in done.stdout


def test_gates_are_read_from_the_simulated_netlist(tmp_path):
    assert pattern_post.tile_gates(write_gates(tmp_path, "xsw_gr")) == LABELLED
    assert pattern_post.tile_gates(write_gates(tmp_path, "xsw_gh")) == {"header": "gh", "retention": "gh"}


def write_gates(folder, retention_gate):
    path = Path(folder) / "cells.spice"
    path.write_text(TILE.replace("RETENTION_GATE", retention_gate))
    return path


def test_retention_gate_on_gh_shows_the_overlap(tmp_path, clean):
    """With the retention switch's gate on GH, as in tests/faults/switch_one_node.patch, both switches are on
    for the whole time before the sleep."""
    write_table(tmp_path, clean, retention_gate="xsw_gh")
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    overlap = float(next(line.split()[-1] for line in done.stdout.splitlines()
                         if line.startswith("switch_overlap_ps")))
    assert overlap > 100e3


def test_gate_on_a_net_not_recorded_fails(tmp_path, clean):
    write_table(tmp_path, clean, retention_gate="xsw_gr1")
    done = post(tmp_path)
    assert done.returncode == 1
    assert "does not record" in done.stderr


def test_missing_netlist_fails(tmp_path, clean):
    write_table(tmp_path, clean)
    (tmp_path / "cells.spice").unlink()
    done = post(tmp_path)
    assert done.returncode == 1
    assert "cells.spice" in done.stderr


def test_missing_file(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1
    assert "missing" in done.stderr


def test_empty_file(tmp_path):
    (tmp_path / "pattern.dat").write_text("")
    done = post(tmp_path)
    assert done.returncode == 1
    assert "empty" in done.stderr


def test_garbled_file(tmp_path, clean):
    write_table(tmp_path, clean)
    path = tmp_path / "pattern.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan?")
    path.write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode == 1
    assert "pattern.dat:101" in done.stderr


def test_missing_column(tmp_path, clean):
    write_table(tmp_path, clean, drop="ivret")
    done = post(tmp_path)
    assert done.returncode == 1
    assert "no column ivret" in done.stderr
