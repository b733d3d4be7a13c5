import json
import os
import sys
from pathlib import Path

import numpy as np

from read_post import ReadError, at, crossings, din, dout, pulses
from switch_post import SwitchError, beyond, gate_waves, margins, overlap, statements, switch_gates, threshold
from wrdata import WrdataError, print_figures, read_table, run_folder

ROOT = Path(__file__).resolve().parents[1]
PERIPHERY = ROOT / "tests" / "cases" / "sizes_periphery.json"
DATA_FILE = "pattern.dat"
NETLIST_FILE = "cells.spice"  # the netlist that signoff simulated, in the run folder
TILE_PREFIX = "xsw_"  # pswitch's nets in the flat extraction of the tile
ROWS = 8
COLUMNS = 8
MIN_POINTS = 10
RETENTION_S = 1e-6  # least time at VRET that the pattern test must hold the data for
SETTLED_V = 0.02  # VDDA within this of VRET counts as asleep
DROOP_TAIL_S = 0.5e-9  # after WL falls, while the cells finish flipping
SETTLE_S = 1e-9


class PatternError(Exception):
    pass


def wl(row):
    return f"v(wl{row})"


def rwl(row):
    return f"v(rwl{row})"


SIGNALS = ["v(sleep)", "v(pre_n)", "v(vdd)", "v(vret)", "v(probe_g)", "vdda", "gh", "gr", "ivret", "probe_h",
           "probe_r"]


def names():
    return (["time"] + SIGNALS + [wl(row) for row in range(ROWS)] + [rwl(row) for row in range(ROWS)]
            + [din(column) for column in range(COLUMNS)] + [dout(column) for column in range(COLUMNS)])


# ACCESSES

def highs(data, name, supply):
    """(start, end) of every high pulse of a signal; one high at the first sample is not counted."""
    time = data["time"]
    try:
        found = pulses(time, data[name], supply / 2)
    except ReadError as error:
        raise PatternError(f"{name}: {error}")
    return [(start, end) for start, end in found if start > time[0]]


def sleeps(data, supply):
    found = highs(data, "v(sleep)", supply)
    if data["v(sleep)"][0] > supply / 2:
        raise PatternError("SLEEP is high at the start, and the pattern test must start awake")
    if not found:
        raise PatternError("SLEEP never rises: the pattern test has no retention interval")
    return found


def accesses(data, supply):
    """Every write and read in time order, (kind, row, start, end), checked against the datasheet's rules."""
    found = []
    for row in range(ROWS):
        found += [("write", row, start, end) for start, end in highs(data, wl(row), supply)]
        found += [("read", row, start, end) for start, end in highs(data, rwl(row), supply)]
    found.sort(key=lambda access: access[2])
    if not found:
        raise PatternError("no write or read in the data")
    for first, second in zip(found, found[1:]):
        if second[2] < first[3]:
            raise PatternError(f"the {first[0]} of row {first[1]} and the {second[0]} of row {second[1]} overlap at "
                               f"{second[2] * 1e9:.3f} ns")
    for start, end in sleeps(data, supply):
        inside = [access for access in found if access[3] > start and access[2] < end]
        if inside:
            kind, row, moment, _ = inside[0]
            raise PatternError(f"the {kind} of row {row} at {moment * 1e9:.3f} ns falls inside the sleep")
        time = data["time"]
        window = (time >= start) & (time <= end)
        if np.any(data["v(pre_n)"][window] < supply / 2):
            raise PatternError(f"the precharge is on during the sleep from {start * 1e9:.3f} ns")
    if data["time"][-1] - found[-1][3] < SETTLE_S:
        raise PatternError("the data end less than 1 ns after the last access")
    return found


def word_at(data, supply, start, end):
    """DIN during one write; it must not change inside the WL pulse."""
    time, half = data["time"], supply / 2
    word = []
    for column in range(COLUMNS):
        levels = {at(time, data[din(column)], moment) > half for moment in (start, end)}
        if len(levels) != 1:
            raise PatternError(f"DIN{column} changes during the write at {start * 1e9:.3f} ns")
        word.append(int(levels.pop()))
    return word


# READS

def judge(data, supply):
    """Per read and column: what it should give and whether DOUT gave it.

    DOUT must be high when RWL rises, from the precharged RBL, and equal the stored bit when RWL falls.
    """
    time, half = data["time"], supply / 2
    stored, written, results = {}, {}, []
    for kind, row, start, end in accesses(data, supply):
        if kind == "write":
            stored[row] = word_at(data, supply, start, end)
            written[row] = start
            continue
        if row not in stored:
            raise PatternError(f"row {row} is read at {start * 1e9:.3f} ns before it is written")
        for column, bit in enumerate(stored[row]):
            before = at(time, data[dout(column)], start) > half
            after = at(time, data[dout(column)], end) > half
            results.append({"row": row, "column": column, "start": start, "bit": bit, "written": written[row],
                            "error": not before or int(after) != bit})
    return results


def retained(results, data, supply):
    """Cells read after the last sleep that were last written before it, each counted once."""
    start, end = sleeps(data, supply)[-1]
    return {(entry["row"], entry["column"]) for entry in results
            if entry["start"] > end and entry["written"] < start}


# SUPPLY

def droop(data, supply):
    """The largest drop of VDDA below VDD from each WL rise to DROOP_TAIL_S after its fall."""
    time, worst = data["time"], 0.0
    writes = [access for access in accesses(data, supply) if access[0] == "write"]
    if not writes:
        raise PatternError("no write in the data")
    for _, _, start, end in writes:
        inside = (time >= start) & (time <= end + DROOP_TAIL_S)
        drop = data["v(vdd)"][inside] - data["vdda"][inside]
        if drop.size:
            worst = max(worst, float(np.max(drop)))
    return worst


def asleep(data, supply):
    """Per sleep: (SLEEP rising, the moment VDDA comes within SETTLED_V of VRET to stay, SLEEP falling)."""
    time = data["time"]
    offset = np.abs(data["vdda"] - data["v(vret)"])
    found = []
    for start, end in sleeps(data, supply):
        window = (time >= start) & (time <= end)
        arrivals = [moment for moment in crossings(time, offset, SETTLED_V, False) if start <= moment <= end]
        if not arrivals:
            raise PatternError(f"VDDA never comes within {SETTLED_V * 1e3:.0f} mV of VRET in the sleep from "
                               f"{start * 1e9:.3f} ns")
        if np.any(window & (time > arrivals[0]) & (offset > SETTLED_V)):
            raise PatternError(f"VDDA leaves VRET again during the sleep from {start * 1e9:.3f} ns")
        found.append((start, arrivals[0], end))
    return found


def entry_charge(data, supply, start, settled):
    """The net charge into VRET from SLEEP rising until VDDA has settled on VRET.

    ngspice's trapezoidal steps make the current ring by a few uA from step to step over the quiet sleep, so
    the charge is taken net, over the entry alone, and not from the sinking part of the current.
    """
    time = data["time"]
    moments = np.concatenate(([start], time[(time > start) & (time < settled)], [settled]))
    current = np.interp(moments, time, data["ivret"])
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(moments)))


def tile_gates(path):
    """The nets on the two switches' gates in the netlist that the run simulated, named as the deck records
    them (gh, gr): inside pswitch where the tile keeps it as a subcircuit, else in the flat tile."""
    if any(line.lower().split()[:2] == [".subckt", "pswitch"] for line in statements(path)):
        return switch_gates(path)
    found = switch_gates(path, "arr8x8", ("VDD", "VRET", "vdda"))
    return {switch: net[len(TILE_PREFIX):] if net.startswith(TILE_PREFIX) else net for switch, net in found.items()}


def switch_overlap(data, supply, gates):
    """The largest overlap of the two switches over the SLEEP edges, both thresholds, and VDDA at the moment
    the retention switch's gate passes its threshold after SLEEP rises."""
    sizes = json.loads(PERIPHERY.read_text())
    length = sizes["length_um"]
    time, gate, source = data["time"], data["v(probe_g)"], data["v(vdd)"]
    vth_header = threshold(gate, source, data["probe_h"], sizes["pswitch"]["HEADER"], length)
    vth_retention = threshold(gate, source, data["probe_r"], sizes["pswitch"]["RETENTION"], length)
    header, retention = gate_waves(data, gates)
    waves = (header, retention, data["v(vdd)"], data["vdda"], data["v(vret)"], vth_header, vth_retention)
    edges = overlap(time, data["v(sleep)"], *waves, supply)
    _, retention = margins(*waves)
    start, end = sleeps(data, supply)[-1]
    closing = beyond(time, retention, start, end)
    if not closing:
        raise PatternError("the retention switch's gate never passes its threshold in the sleep")
    close = at(time, data["vdda"], closing[0][0])
    return max(edge[2] for edge in edges), vth_header, vth_retention, close


# FIGURES

def figures(data, supply, gates):
    results = judge(data, supply)
    checked = retained(results, data, supply)
    times = asleep(data, supply)
    for start, settled, end in times:
        if end - settled < RETENTION_S:
            raise PatternError(f"VDDA stays at VRET for {(end - settled) * 1e9:.1f} ns, under the "
                               f"{RETENTION_S * 1e9:.0f} ns retention interval")
    worst_overlap, vth_header, vth_retention, close = switch_overlap(data, supply, gates)
    lines = {"bit_errors": sum(entry["error"] for entry in results),
             "reads": len({(entry["row"], entry["start"]) for entry in results}),
             "bits_checked": len(checked),
             "vdda_droop_mv": droop(data, supply) * 1e3,
             "switch_overlap_ps": worst_overlap * 1e12,
             "vth_header_mv": vth_header * 1e3,
             "vth_retention_mv": vth_retention * 1e3,
             "vdda_close_mv": close * 1e3,
             "vret_entry_fc": max(entry_charge(data, supply, start, settled) for start, settled, _ in times) * 1e15,
             "entry_ns": max(settled - start for start, settled, _ in times) * 1e9,
             "retention_ns": min(end - settled for _, settled, end in times) * 1e9}
    messages = [f"pattern: row {entry['row']} column {entry['column']} read wrong at {entry['start'] * 1e9:.3f} ns "
                f"(written {entry['bit']})" for entry in results if entry["error"]]
    return lines, messages


def main():
    try:
        folder, supply = run_folder()
        data = read_table(os.path.join(folder, DATA_FILE), names(), MIN_POINTS)
        lines, messages = figures(data, supply, tile_gates(os.path.join(folder, NETLIST_FILE)))
    except (WrdataError, PatternError, ReadError, SwitchError) as error:
        print(f"pattern_post: {error}", file=sys.stderr)
        return 1
    print_figures(lines, messages)
    return 0


if __name__ == "__main__":
    sys.exit(main())
