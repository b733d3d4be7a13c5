import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import deck
from blemra import sizes

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import switch_post  # noqa: E402
from wrdata import read_columns  # noqa: E402

BENCH = ROOT / "benches" / "switch.sp"
CONFIG = ROOT / "signoff" / "sram11t.toml"
PERIPHERY = ROOT / "tests" / "cases" / "sizes_periphery.json"
SCHEMATIC = ROOT / "build" / "spice" / "pswitch.spice"

SUPPLY = 1.2
VTH = 0.4
SLOPE = 0.08  # V per decade below threshold
STEP = 3.7e-12  # off any round time, so that every crossing is interpolated
END = 6e-9
RISE, FALL = 1e-9, 4e-9  # SLEEP edges, 50 ps long
RAMP = 100e-12  # a gate's full swing
SETTLE = 0.5e-9  # after an edge, before VDDA moves to its new rail


# SYNTHETIC RUNS

def start_of(crossing, low, high, level):
    """Start of a RAMP-long ramp from low to high that passes level at the time crossing."""
    return crossing - (level - low) / (high - low) * RAMP


def waveforms(entry_gap_ps=200.0, exit_gap_ps=250.0):
    """A made-up run with both thresholds at VTH: a negative gap is an overlap.

    On entry the header leaves its threshold at RISE + 150 ps (GH at SUPPLY - VTH) and the retention switch
    enters it entry_gap_ps later (GR at SUPPLY - VTH, VDDA still at the supply). On exit the retention switch
    leaves at FALL + 100 ps (GR at 0.6 V - VTH, VDDA on VRET) and the header enters exit_gap_ps later.
    """
    time = np.arange(0, END, STEP)
    header_off = RISE + 150e-12
    retention_on = header_off + entry_gap_ps * 1e-12
    retention_off = FALL + 100e-12
    header_on = retention_off + exit_gap_ps * 1e-12
    level = SUPPLY - VTH

    gh_up, gh_down = start_of(header_off, 0, SUPPLY, level), start_of(header_on, SUPPLY, 0, level)
    gr_down, gr_up = start_of(retention_on, SUPPLY, 0, level), start_of(retention_off, 0, SUPPLY, 0.6 - VTH)
    data = {"time": time}
    data["sleep"] = np.interp(time, [0, RISE, RISE + 50e-12, FALL, FALL + 50e-12, END],
                              [0, 0, SUPPLY, SUPPLY, 0, 0])
    data["gh"] = np.interp(time, [0, gh_up, gh_up + RAMP, gh_down, gh_down + RAMP, END],
                           [0, 0, SUPPLY, SUPPLY, 0, 0])
    data["gr"] = np.interp(time, [0, gr_down, gr_down + RAMP, gr_up, gr_up + RAMP, END],
                           [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY])
    data["vdda"] = np.interp(time, [0, RISE + SETTLE, RISE + SETTLE + RAMP, FALL + SETTLE, FALL + SETTLE + RAMP, END],
                             [SUPPLY, SUPPLY, 0.6, 0.6, SUPPLY, SUPPLY])
    data["vret"] = np.full_like(time, 0.6)
    data["vdd"] = np.full_like(time, SUPPLY)

    # Each probe's current crosses 100 nA per square at a source-to-gate voltage of exactly VTH.
    gate = SUPPLY * (1 - time / time[-1])
    for name, (width, length), sign in (("header", switch_post.HEADER_FINGER, 1),
                                        ("retention", switch_post.RETENTION, -1)):
        data[f"gate_{name}"] = gate
        data[f"drain_{name}"] = sign * exponential(SUPPLY - gate, VTH, width, length)
    return data


def exponential(drive, vth, width, length):
    return switch_post.CURRENT_PER_SQUARE * width / length * 10 ** ((drive - vth) / SLOPE)


def edges_of(data, gh=None, gr=None):
    waves = (data["time"], data["sleep"], data["gh"] if gh is None else gh, data["gr"] if gr is None else gr,
             data["vdd"], data["vdda"], data["vret"], VTH, VTH, SUPPLY)
    return switch_post.overlap(*waves), switch_post.gaps(*waves)


def overlap_row():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == "switch_overlap"]
    assert len(rows) == 1 and rows[0]["figure"] == "switch.switch_overlap_ps" and "min" not in rows[0]
    return rows[0]["max"]


NETLIST = """* stand-in pswitch: two header fingers and the retention switch
.subckt pswitch SLEEP VDD VRET VDDA VSS
X0 VDDA {header} VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 VDD {header} VDDA VDD sg13_lv_pmos w=1u l=0.13u
X2 VRET {retention} VDDA VDDA sg13_lv_pmos w=1u
+ l=0.13u
X3 GH SLEEPB VDD VDD sg13_lv_pmos w=1u l=0.13u
C0 GH GR 1f
.ends pswitch
"""


def write(folder, data, names=switch_post.COLUMNS, header="GH", retention="GR"):
    table = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (folder / switch_post.DATA_FILE).write_text("\n".join(lines) + "\n")
    (folder / switch_post.NETLIST_FILE).write_text(NETLIST.format(header=header, retention=retention))


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "switch_post.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


# OVERLAP

@pytest.mark.parametrize("gap_ps, overlap_ps", [(-1.0, 1.0), (1.0, 0.0)])
@pytest.mark.parametrize("edge", ["entry", "exit"])
def test_one_ps_either_side(edge, gap_ps, overlap_ps):
    data = waveforms(**{f"{edge}_gap_ps": gap_ps})
    found, gaps = edges_of(data)
    index = 0 if edge == "entry" else 1
    assert [sense for _, sense, _ in found] == ["rising", "falling"]
    assert found[index][2] * 1e12 == pytest.approx(overlap_ps, abs=1e-6)
    assert found[1 - index][2] == 0
    assert gaps[index][2] * 1e12 == pytest.approx(gap_ps, abs=1e-6)

    lines, _ = switch_post.figures(data, {"header": "gh", "retention": "gr"}, SUPPLY)
    assert lines["switch_overlap_ps"] == pytest.approx(overlap_ps, abs=1e-6)
    assert (lines["switch_overlap_ps"] <= overlap_row()) == (overlap_ps == 0)


def test_a_clean_switch_gives_exactly_zero():
    lines, messages = switch_post.figures(waveforms(), {"header": "gh", "retention": "gr"}, SUPPLY)
    assert not messages
    assert lines["switch_overlap_ps"] == 0
    assert lines["entry_gap_ps"] == pytest.approx(200, abs=1e-6)
    assert lines["exit_gap_ps"] == pytest.approx(250, abs=1e-6)


@pytest.mark.parametrize("entry_ps, exit_ps", [(3.0, 7.0), (7.0, 3.0)])
def test_the_larger_of_two_edges(entry_ps, exit_ps):
    data = waveforms(entry_gap_ps=-entry_ps, exit_gap_ps=-exit_ps)
    found, _ = edges_of(data)
    assert [both * 1e12 for _, _, both in found] == pytest.approx([entry_ps, exit_ps], abs=1e-6)
    lines, _ = switch_post.figures(data, {"header": "gh", "retention": "gr"}, SUPPLY)
    assert lines["switch_overlap_ps"] == pytest.approx(max(entry_ps, exit_ps), abs=1e-6)


def test_edge_times_are_interpolated():
    found, _ = edges_of(waveforms())
    assert [moment for moment, _, _ in found] == pytest.approx([RISE + 25e-12, FALL + 25e-12], abs=1e-18)


def test_one_gate_for_both_switches_counts_the_whole_low_time():
    # The retention switch on GH is on with the header from the first sample until GH rises, and again from the
    # moment GH falls to the last sample. On exit VDDA is still on VRET, so the retention switch comes on only
    # at GH = 0.6 V - VTH, 50 ps after the header.
    data = waveforms()
    found, gaps = edges_of(data, gr=data["gh"])
    time = data["time"]
    assert found[0][2] == pytest.approx(RISE + 150e-12 - time[0], abs=1e-18)
    assert found[1][2] == pytest.approx(time[-1] - (FALL + 350e-12 + 50e-12), abs=1e-18)
    assert [gap for _, _, gap in gaps] == [None, None]


def test_an_overlap_across_the_midpoint_is_split_there():
    # The header comes on in mid-sleep from 2 to 3 ns; the edges' windows meet at 2.525 ns
    data = waveforms()
    time = data["time"]
    gh = np.where((time >= 2e-9) & (time <= 3e-9), 0.0, data["gh"])
    found, _ = edges_of(data, gh=gh)
    middle = (RISE + FALL) / 2 + 25e-12
    assert found[0][2] == pytest.approx(middle - 2e-9, abs=STEP)
    assert found[1][2] == pytest.approx(3e-9 - middle, abs=STEP)


def test_sleep_without_an_edge_is_refused():
    data = waveforms()
    data["sleep"] = np.zeros_like(data["time"])
    with pytest.raises(switch_post.SwitchError, match="SLEEP has no edge"):
        edges_of(data)


# THRESHOLD

@pytest.mark.parametrize("width, length", [(1.0, 0.13), (2.0, 0.13), (0.5, 0.26)])
def test_threshold_of_an_exponential(width, length):
    # 7 mV steps from an offset start, so that the crossing falls between two samples
    gate = np.arange(1.2, -0.001, -0.007) - 0.0013
    current = exponential(1.2 - gate, 0.3712, width, length)
    assert switch_post.threshold(gate, np.full_like(gate, 1.2), current, width, length) == pytest.approx(0.3712,
                                                                                                      abs=1e-9)
    assert switch_post.threshold(gate, np.full_like(gate, 1.2), -current, width, length) == pytest.approx(
        0.3712, abs=1e-9)


def test_threshold_never_reached():
    gate = np.linspace(1.2, 0.9, 50)
    current = exponential(1.2 - gate, 0.4, 1.0, 0.13)
    with pytest.raises(switch_post.SwitchError, match="never reaches"):
        switch_post.threshold(gate, np.full_like(gate, 1.2), current, 1.0, 0.13)


def test_threshold_already_reached():
    gate = np.linspace(0.7, 0.0, 50)
    current = exponential(1.2 - gate, 0.4, 1.0, 0.13)
    with pytest.raises(switch_post.SwitchError, match="first sample"):
        switch_post.threshold(gate, np.full_like(gate, 1.2), current, 1.0, 0.13)


# THROUGH THE SCRIPT

def test_through_the_script(tmp_path):
    write(tmp_path, waveforms(entry_gap_ps=-1.0))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = deck.figures(done.stdout)
    assert figures["switch_overlap_ps"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vth_header_mv"] == pytest.approx(VTH * 1e3, abs=1e-3)
    assert figures["vth_retention_mv"] == pytest.approx(VTH * 1e3, abs=1e-3)
    assert figures["entry_gap_ps"] == pytest.approx(-1.0, abs=1e-3)


def test_a_retention_switch_wired_to_gh_is_seen(tmp_path):
    # The GR column still holds a clean NAND output; the netlist says which net the retention switch's gate is on
    write(tmp_path, waveforms(), retention="GH")
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert deck.figures(done.stdout)["switch_overlap_ps"] > 1000
    assert "no entry_gap" in done.stdout and "no exit_gap" in done.stdout


def test_a_gate_on_a_net_the_deck_does_not_record_fails(tmp_path):
    write(tmp_path, waveforms(), retention="GRD")
    done = post(tmp_path)
    assert done.returncode == 1 and "retention switch's gate is on net grd" in done.stderr


def test_header_fingers_on_two_nets_fail(tmp_path):
    write(tmp_path, waveforms())
    path = tmp_path / switch_post.NETLIST_FILE
    path.write_text(path.read_text().replace("X1 VDD GH VDDA", "X1 VDD GR VDDA"))
    done = post(tmp_path)
    assert done.returncode == 1 and "header switch's gates are on 2 nets" in done.stderr


def test_a_netlist_without_the_switch_fails(tmp_path):
    write(tmp_path, waveforms())
    path = tmp_path / switch_post.NETLIST_FILE
    path.write_text(path.read_text().replace("pswitch", "other"))
    done = post(tmp_path)
    assert done.returncode == 1 and "no subcircuit pswitch" in done.stderr


def test_a_missing_netlist_fails(tmp_path):
    write(tmp_path, waveforms())
    (tmp_path / switch_post.NETLIST_FILE).unlink()
    done = post(tmp_path)
    assert done.returncode == 1 and "cells.spice: missing" in done.stderr


def test_a_missing_file_fails(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1 and "switch.dat: missing" in done.stderr


def test_an_empty_file_fails(tmp_path):
    write(tmp_path, waveforms())
    (tmp_path / switch_post.DATA_FILE).write_text("")
    done = post(tmp_path)
    assert done.returncode == 1 and "empty" in done.stderr


def test_a_missing_column_fails(tmp_path):
    write(tmp_path, waveforms(), names=[name for name in switch_post.COLUMNS if name != "drain_retention"])
    done = post(tmp_path)
    assert done.returncode == 1 and "no column drain_retention" in done.stderr


def test_a_garbled_line_fails(tmp_path):
    write(tmp_path, waveforms())
    path = tmp_path / switch_post.DATA_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode == 1 and "not a row of numbers" in done.stderr


def test_a_short_line_fails(tmp_path):
    write(tmp_path, waveforms())
    path = tmp_path / switch_post.DATA_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode == 1 and "expected 11 finite numbers" in done.stderr


# DECK

def statements(path):
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def test_probes_have_the_switches_sizes():
    periphery = sizes.load_periphery(PERIPHERY, ("pswitch",))
    length = periphery["length_um"]
    expected = {"xprobe_header": (periphery["pswitch"]["HEADER"], length),
                "xprobe_retention": (periphery["pswitch"]["RETENTION"], length)}
    probes = {}
    for line in statements(BENCH):
        match = re.match(r"(?i)(xprobe_\w+) .* sg13_lv_pmos w=([\d.]+)u l=([\d.]+)u ng=1$", line.strip())
        if match:
            probes[match[1].lower()] = (float(match[2]), float(match[3]))
    assert probes == expected
    assert switch_post.HEADER_FINGER == expected["xprobe_header"]
    assert switch_post.RETENTION == expected["xprobe_retention"]


# SECOND METHOD

DC_DECK = """switch_dc: the threshold probes of benches/switch.sp under a DC sweep of their gate
Vvdd VDD 0 {vdd}
Vvret VRET 0 0.6
Vgate GATE 0 {vdd}
Vdrain_header DRAIN_HEADER VDD -0.6
Xprobe_header DRAIN_HEADER GATE VDD VDD sg13_lv_pmos w=WIDTH_HEADERu l=LENGTHu ng=1
Vdrain_retention DRAIN_RETENTION VRET 0
Xprobe_retention DRAIN_RETENTION GATE VDD VDD sg13_lv_pmos w=WIDTH_RETENTIONu l=LENGTHu ng=1
.dc Vgate SUPPLY 0 -0.5m
.control
set num_threads=1
run
let gate = v(gate)
let vdd = v(vdd)
let drain_header = i(vdrain_header)
let drain_retention = i(vdrain_retention)
set wr_singlescale
set wr_vecnames
wrdata switch_dc.dat gate vdd drain_header drain_retention
.endc
.end
"""


def test_ramp_threshold_agrees_with_a_dc_sweep(tmp_path):
    if not SCHEMATIC.is_file():
        raise deck.DeckError(f"{SCHEMATIC} is missing: run make layouts first")
    transient = tmp_path / "transient"
    transient.mkdir()
    cells = Path(shutil.copy(SCHEMATIC, transient / switch_post.NETLIST_FILE))
    deck.run(BENCH, cells, transient)
    done, figures = deck.post("benches/switch_post.py", transient)
    assert done.returncode == 0, done.stderr
    assert figures["switch_overlap_ps"] == 0
    assert figures["entry_gap_ps"] > 0 and figures["exit_gap_ps"] > 0

    width_header, length = switch_post.HEADER_FINGER
    width_retention, _ = switch_post.RETENTION
    text = (DC_DECK.replace("WIDTH_HEADER", f"{width_header}").replace("WIDTH_RETENTION", f"{width_retention}")
            .replace("LENGTH", f"{length}").replace("SUPPLY", f"{SUPPLY}"))
    dc_deck = tmp_path / "switch_dc.sp"
    dc_deck.write_text(text)
    empty = tmp_path / "none.spice"
    empty.write_text("* no cells\n")
    deck.run(dc_deck, empty, tmp_path / "dc")
    gate, vdd, header, retention = read_columns(tmp_path / "dc" / "switch_dc.dat",
                                                ["gate", "vdd", "drain_header", "drain_retention"], 100)
    swept = {"vth_header_mv": switch_post.threshold(gate, vdd, header, width_header, length),
             "vth_retention_mv": switch_post.threshold(gate, vdd, retention, width_retention, length)}
    for name, value in swept.items():
        assert figures[name] == pytest.approx(value * 1e3, abs=5), name
