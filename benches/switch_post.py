import math
import os
import sys

import numpy as np

from wrdata import WrdataError, print_figures, read_table, run_folder

DATA_FILE = "switch.dat"
NETLIST_FILE = "cells.spice"  # the netlist that signoff simulated, in the run folder
CELL = "pswitch"
COLUMNS = ("time", "sleep", "gh", "gr", "vdda", "vret", "vdd", "gate_header", "gate_retention", "drain_header",
           "drain_retention")
PROBED = ("gh", "gr")  # nets of the switch that the deck records, by their column names
CURRENT_PER_SQUARE = 100e-9  # constant-current threshold, A times L/W
HEADER_FINGER = (1.0, 0.13)  # probe W and L in um, as benches/switch.sp draws them
RETENTION = (2.0, 0.13)
MIN_POINTS = 10


class SwitchError(Exception):
    pass


# READING

def statements(path):
    """The netlist's statements with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise SwitchError(f"{path}: missing")
    except (OSError, UnicodeDecodeError) as error:
        raise SwitchError(f"{path}: can't be read: {error}")
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def switch_gates(path, cell=CELL, supplies=None):
    """The net on the gates of the header's fingers and the net on the retention switch's gate, in the cell's
    subcircuit. The supplies (VDD, VRET, VDDA) are the nets named, or else pswitch's ports taken by position
    (SLEEP VDD VRET VDDA VSS), so any spelling of them serves.

    A net's name on the layout may outlive its wiring, so the gates are found from the devices that the
    simulation ran and not from the labels GH and GR.
    """
    lines = statements(path)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise SwitchError(f"{path}: no subcircuit {cell}")
    if supplies:
        vdd, vret, vdda = (net.lower() for net in supplies)
    else:
        ports = [port.lower() for port in lines[start].split()[2:]]
        if len(ports) != 5:
            raise SwitchError(f"{path}: {cell} has {len(ports)} ports, not SLEEP VDD VRET VDDA VSS")
        _, vdd, vret, vdda, _ = ports

    gates = {"header": set(), "retention": set()}
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        tokens = [token.lower() for token in line.split() if "=" not in token]
        if len(tokens) != 6 or tokens[0][0] not in "xm" or "pmos" not in tokens[-1]:
            continue
        drain, gate, source, _ = tokens[1:5]
        if {drain, source} == {vdd, vdda}:
            gates["header"].add(gate)
        elif {drain, source} == {vret, vdda}:
            gates["retention"].add(gate)
    else:
        raise SwitchError(f"{path}: {cell} has no .ends")

    found = {}
    for switch, nets in gates.items():
        if len(nets) != 1:
            raise SwitchError(f"{path}: the {switch} switch's gates are on {len(nets)} nets "
                              f"({', '.join(sorted(nets)) or 'none found'}), not one")
        found[switch] = nets.pop()
    return found


def gate_waves(data, gates):
    """The header's and the retention switch's gate voltage, from the recorded net that each is wired to."""
    waves = []
    for switch in ("header", "retention"):
        if gates[switch] not in PROBED:
            raise SwitchError(f"the {switch} switch's gate is on net {gates[switch]}, which the deck does not "
                              f"record ({', '.join(PROBED)})")
        waves.append(data[gates[switch]])
    return waves


# THRESHOLD

def threshold(gate, source, current, width_um, length_um):
    """The source-to-gate voltage at which |current| first reaches CURRENT_PER_SQUARE * W/L, interpolated on
    log |current| between the samples either side."""
    level = CURRENT_PER_SQUARE * width_um / length_um
    magnitude = np.abs(np.asarray(current, dtype=float))
    reached = np.flatnonzero(magnitude >= level)
    if not reached.size:
        raise SwitchError(f"the drain current never reaches {level * 1e9:.4g} nA")
    index = reached[0]
    if index == 0:
        raise SwitchError(f"the drain current is already at {level * 1e9:.4g} nA or above at the first sample")
    drive = np.asarray(source, dtype=float) - np.asarray(gate, dtype=float)
    low, high = magnitude[index - 1], magnitude[index]
    if low > 0:
        fraction = (math.log(level) - math.log(low)) / (math.log(high) - math.log(low))
    else:
        fraction = (level - low) / (high - low)
    return float(drive[index - 1] + fraction * (drive[index] - drive[index - 1]))


# EDGES AND INTERVALS

def sleep_edges(time, sleep, supply):
    """(time, rising) of every SLEEP crossing of half the supply, linearly interpolated."""
    level = supply / 2
    above = sleep > level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        t0, t1, v0, v1 = time[index], time[index + 1], sleep[index], sleep[index + 1]
        found.append((float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)), bool(above[index + 1])))
    return found


def windows(time, edges):
    """(start, end) owned by each edge: from the midpoint to the edge before, or the first sample, to the
    midpoint to the edge after, or the last sample."""
    moments = [moment for moment, _ in edges]
    starts = [float(time[0])] + [(a + b) / 2 for a, b in zip(moments, moments[1:])]
    ends = starts[1:] + [float(time[-1])]
    return list(zip(starts, ends))


def beyond(time, margin, start, end):
    """Intervals within [start, end] in which margin is above 0, with its crossings linearly interpolated."""
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    values = np.interp(moments, time, margin)
    above = values > 0
    found = []
    opened = start if above[0] else None
    for index in np.flatnonzero(above[:-1] != above[1:]):
        t0, t1, v0, v1 = moments[index], moments[index + 1], values[index], values[index + 1]
        moment = float(t0 + v0 * (t1 - t0) / (v0 - v1))
        if above[index + 1]:
            opened = moment
        else:
            found.append((opened, moment))
            opened = None
    if opened is not None:
        found.append((opened, end))
    return found


def shared(first, second):
    return sum(max(0.0, min(end_a, end_b) - max(start_a, start_b))
               for start_a, end_a in first for start_b, end_b in second)


def margins(gh, gr, vdd, vdda, vret, vth_header, vth_retention):
    """How far each switch's gate lies beyond its threshold; positive while the switch is on."""
    return vdd - gh - vth_header, np.maximum(vdda, vret) - gr - vth_retention


def overlap(time, sleep, gh, gr, vdd, vdda, vret, vth_header, vth_retention, supply):
    """(edge time, 'rising' or 'falling', seconds in its window with both switches beyond their thresholds)
    for every SLEEP edge."""
    edges = sleep_edges(time, sleep, supply)
    if not edges:
        raise SwitchError("SLEEP has no edge")
    header, retention = margins(gh, gr, vdd, vdda, vret, vth_header, vth_retention)
    found = []
    for (moment, rising), (start, end) in zip(edges, windows(time, edges)):
        both = shared(beyond(time, header, start, end), beyond(time, retention, start, end))
        found.append((moment, "rising" if rising else "falling", both))
    return found


def gaps(time, sleep, gh, gr, vdd, vdda, vret, vth_header, vth_retention, supply):
    """(edge time, 'rising' or 'falling', gap) for every SLEEP edge: from the last turn-off of the switch that
    opens to the first turn-on of the one that closes, within the edge's window. The gap is None where either
    does not happen there."""
    edges = sleep_edges(time, sleep, supply)
    if not edges:
        raise SwitchError("SLEEP has no edge")
    header, retention = margins(gh, gr, vdd, vdda, vret, vth_header, vth_retention)
    found = []
    for (moment, rising), (start, end) in zip(edges, windows(time, edges)):
        opening, closing = (header, retention) if rising else (retention, header)
        offs = [last for _, last in beyond(time, opening, start, end) if last < end]
        ons = [first for first, _ in beyond(time, closing, start, end) if first > start]
        gap = ons[0] - offs[-1] if offs and ons else None
        found.append((moment, "rising" if rising else "falling", gap))
    return found


# FIGURES

def figures(data, gates, supply):
    time = data["time"]
    vth_header = threshold(data["gate_header"], data["vdd"], data["drain_header"], *HEADER_FINGER)
    vth_retention = threshold(data["gate_retention"], data["vdd"], data["drain_retention"], *RETENTION)
    gh, gr = gate_waves(data, gates)
    waves = (time, data["sleep"], gh, gr, data["vdd"], data["vdda"], data["vret"], vth_header, vth_retention, supply)

    lines = {"switch_overlap_ps": max(both for _, _, both in overlap(*waves)) * 1e12,
             "vth_header_mv": vth_header * 1e3,
             "vth_retention_mv": vth_retention * 1e3}
    messages = []
    for sense, name in (("rising", "entry_gap_ps"), ("falling", "exit_gap_ps")):
        found = [gap for _, edge, gap in gaps(*waves) if edge == sense]
        if found and None not in found:
            lines[name] = min(found) * 1e12
        else:
            messages.append(f"switch: no {name[:-3]} on a {sense} SLEEP edge, where one switch must open and "
                            "then the other close")
    return lines, messages


def main():
    try:
        folder, supply = run_folder()
        data = read_table(os.path.join(folder, DATA_FILE), COLUMNS, MIN_POINTS)
        gates = switch_gates(os.path.join(folder, NETLIST_FILE))
        lines, messages = figures(data, gates, supply)
    except (WrdataError, SwitchError) as error:
        print(f"switch_post: {error}", file=sys.stderr)
        return 1
    print_figures(lines, messages)
    return 0


if __name__ == "__main__":
    sys.exit(main())
