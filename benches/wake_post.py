import os
import sys

import numpy as np

from read_post import ReadError, at, crossings, din, dout, pulses
from wrdata import WrdataError, print_figures, read_table, run_folder

RUNS = {"dc_row0": "wake_1_0.dat", "dc_row7": "wake_1_1.dat", "history_row0": "wake_0_0.dat",
        "history_row7": "wake_0_1.dat"}
COLUMNS = 8
TESTED = (0, 7)
MIN_POINTS = 10
SETTLED_V = 0.02  # VDDA within this of VRET counts as asleep
RANGE_END_NS = 26.0  # a first read starting 20 ns after SLEEP falls, the end of make wake's search, ends here


class WakeError(Exception):
    pass


def stored(row, column):
    return f"q{row}c{column}"


def names():
    found = ["time", "v(sleep)", "v(pre_n)", "v(vdd)", "v(vret)", "vdda"]
    found += [f"v(wl{row})" for row in TESTED] + [f"v(rwl{row})" for row in TESTED]
    found += [din(column) for column in range(COLUMNS)] + [dout(column) for column in range(COLUMNS)]
    found += [stored(row, column) for row in TESTED for column in range(COLUMNS)]
    return found


def highs(data, name, supply):
    """(start, end) of every high pulse; one already high at the first sample starts there."""
    try:
        return pulses(data["time"], data[name], supply / 2)
    except ReadError as error:
        raise WakeError(f"{name}: {error}")


# ONE RUN

def sleep_edges(data, supply):
    """SLEEP's last rise (None when it is high from the start) and its last fall, at half swing."""
    found = highs(data, "v(sleep)", supply)
    if not found:
        raise WakeError("SLEEP never falls: the run has no wake")
    start, end = found[-1]
    return (None if start <= data["time"][0] else start), end


def first_read(data, supply, wake):
    """The tested row and (start, end) of the first read after the wake; it must be the only one."""
    found = [(row, pulse) for row in TESTED for pulse in highs(data, f"v(rwl{row})", supply) if pulse[0] > wake]
    if len(found) != 1:
        raise WakeError(f"{len(found)} reads follow the wake, not one")
    return found[0]


def expected(data, supply, row, before):
    """The word the row holds: DIN of its last write before the read, or where the operating point put it."""
    time, half = data["time"], supply / 2
    writes = [pulse for pulse in highs(data, f"v(wl{row})", supply) if pulse[0] > time[0] and pulse[1] < before]
    if not writes:
        level = data["vdda"][0] / 2
        return [int(data[stored(row, column)][0] > level) for column in range(COLUMNS)]
    start, end = writes[-1]
    word = []
    for column in range(COLUMNS):
        levels = {at(time, data[din(column)], moment) > half for moment in (start, end)}
        if len(levels) != 1:
            raise WakeError(f"DIN{column} changes during the write of row {row} at {start * 1e9:.3f} ns")
        word.append(int(levels.pop()))
    return word


def entry(data, supply, rise, fall):
    """SLEEP rising to VDDA within SETTLED_V of VRET; VDDA must get there before SLEEP falls."""
    time = data["time"]
    offset = np.abs(data["vdda"] - data["v(vret)"])
    arrivals = [moment for moment in crossings(time, offset, SETTLED_V, False) if rise <= moment <= fall]
    if not arrivals:
        raise WakeError(f"VDDA is not within {SETTLED_V * 1e3:.0f} mV of VRET when SLEEP falls, so the sleep is "
                        "shorter than the least sleep time")
    return arrivals[0] - rise


def returned(data, fall):
    """SLEEP falling to VDDA within SETTLED_V of VDD."""
    time = data["time"]
    arrivals = [moment for moment in crossings(time, data["v(vdd)"] - data["vdda"], SETTLED_V, False)
                if moment >= fall]
    if not arrivals:
        raise WakeError(f"VDDA does not come within {SETTLED_V * 1e3:.0f} mV of VDD after SLEEP falls")
    return arrivals[0] - fall


def judge(data, supply):
    """One run's first read after the wake: its bits, SLEEP to the end of its window, RWL to the slowest DOUT
    fall, and the entry time when the run enters the sleep itself."""
    time, half = data["time"], supply / 2
    rise, fall = sleep_edges(data, supply)
    row, (start, end) = first_read(data, supply, fall)
    if rise is not None:
        for column, bit in enumerate(expected(data, supply, row, rise)):
            if (at(time, data[stored(row, column)], rise) > half) != bit:
                raise WakeError(f"row {row} column {column} does not hold its written {bit} when SLEEP rises: the "
                                "tested history did not happen")
    accesses = [moment for moment in crossings(time, data["v(pre_n)"], half, False) if moment > fall]
    if not accesses or accesses[0] > start:
        raise WakeError("no precharge comes between the wake and the first read")
    early = at(time, data["v(vdd)"] - data["vdda"], accesses[0]) > SETTLED_V
    word = expected(data, supply, row, start)
    errors, delays = [], []
    for column, bit in enumerate(word):
        wave = data[dout(column)]
        if at(time, wave, start) <= half or int(at(time, wave, end) > half) != bit:
            errors.append(column)
        elif not bit:
            delays.append(min(moment for moment in crossings(time, wave, half, False) if moment > start) - start)
    return {"row": row, "errors": errors, "first_read": end - fall, "dout": max(delays, default=None),
            "entry": None if rise is None else entry(data, supply, rise, fall), "up": returned(data, fall),
            "early": early}


# FIGURES

def figures(results):
    """first_read_ns is the end of the read window when every read is right and comes after VDDA is back,
    else the end of the range."""
    errors = sum(len(result["errors"]) for result in results.values())
    early = sum(result["early"] for result in results.values())
    entries = [result["entry"] for result in results.values() if result["entry"] is not None]
    if not entries:
        raise WakeError("no run enters the sleep from an access, so the entry time is not measured")
    lines = {"wake_errors": errors,
             "early_accesses": early,
             "first_read_ns": max(result["first_read"] for result in results.values()) * 1e9
             if not errors and not early else RANGE_END_NS,
             "entry_ns": max(entries) * 1e9,
             "vdda_up_ns": max(result["up"] for result in results.values()) * 1e9}
    for start in ("dc", "history"):
        delays = [result["dout"] for name, result in results.items() if name.startswith(start)]
        if all(delay is not None for delay in delays):
            lines[f"dout_{start}_ns"] = max(delays) * 1e9
    messages = [f"wake: {name} reads row {result['row']} wrong in columns {result['errors']}"
                for name, result in results.items() if result["errors"]]
    messages += [f"wake: {name} precharges before VDDA is within {SETTLED_V * 1e3:.0f} mV of VDD"
                 for name, result in results.items() if result["early"]]
    return lines, messages


def main():
    try:
        folder, supply = run_folder()
        results = {}
        for name, file in RUNS.items():
            try:
                results[name] = judge(read_table(os.path.join(folder, file), names(), MIN_POINTS), supply)
            except WakeError as error:
                raise WakeError(f"{file}: {error}")
        lines, messages = figures(results)
    except (WrdataError, WakeError, ReadError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    print_figures(lines, messages)
    return 0


if __name__ == "__main__":
    sys.exit(main())
