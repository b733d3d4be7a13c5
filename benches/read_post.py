import os
import sys

import numpy as np

from wrdata import WrdataError, print_figures, read_table, run_folder

DATA_FILE = "read.dat"
COLUMNS = 8
ROWS = {0: ("v(rwl0)", "v(wl0)"), 7: ("v(rwl7)", "v(wl7)")}  # tested row: its RWL and WL
PRECHARGE = "v(pre_n)"
SUPPLY_CURRENT = "idd"
SWING_V = 0.1
SETTLE_S = 1e-9  # after the precharge returns, for RBL to be restored before a read's energy is closed
MIN_POINTS = 10


class ReadError(Exception):
    pass


def din(column):
    return f"v(din{column})"


def dout(column):
    return f"v(dout{column})"


def rbl(column):
    return f"rbl{column}"


def stored(row, column):
    return f"q{row}c{column}"


def names():
    found = ["time", PRECHARGE, SUPPLY_CURRENT]
    for rwl, wl in ROWS.values():
        found += [rwl, wl]
    for column in range(COLUMNS):
        found += [din(column), dout(column), rbl(column)]
        found += [stored(row, column) for row in ROWS]
    return found


# READING

def crossings(time, wave, level, rising):
    """Times at which wave crosses level in the given sense, linearly interpolated."""
    above = wave > level
    edges = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return [time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]) for i in edges]


def pulses(time, wave, level):
    """(start, end) of every interval in which wave is above level. One high at the first sample starts there;
    one still high at the last sample is cut short, which is an error."""
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    if wave[0] > level:
        rises = [time[0]] + rises
    if len(falls) != len(rises) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise ReadError("a pulse is cut short by the end of the data")
    return list(zip(rises, falls))


def at(time, wave, moment):
    return float(np.interp(moment, time, wave))


# READS

def reads(data, supply):
    """Every read of a tested row: (row, RWL at half supply rising, falling). The high RWL of the operating
    point, which starts at the first sample, sets up the rows and is not a read."""
    time, half = data["time"], supply / 2
    found = []
    for row, (rwl, _) in ROWS.items():
        found += [(row, start, end) for start, end in pulses(time, data[rwl], half) if start > time[0]]
    found.sort(key=lambda read: read[1])
    for (row, start, end), (other, next_start, _) in zip(found, found[1:]):
        if next_start < end:
            raise ReadError(f"RWL of rows {row} and {other} are high together at {next_start * 1e9:.3f} ns")
    if not found:
        raise ReadError("no read in the data")
    if time[-1] - found[-1][2] < SETTLE_S:
        raise ReadError("the data end less than 1 ns after the last read")
    return found


def written(data, supply, row, start):
    """The word held by a row when a read starts: DIN during the last WL pulse of that row before it.

    DIN must not change during that pulse.
    """
    time, half = data["time"], supply / 2
    _, wl = ROWS[row]
    writes = [pulse for pulse in pulses(time, data[wl], half) if pulse[1] < start]
    if not writes:
        raise ReadError(f"row {row} is read at {start * 1e9:.3f} ns before it is written")
    first, last = writes[-1]
    word = []
    for column in range(COLUMNS):
        levels = {at(time, data[din(column)], moment) > half for moment in (first, last)}
        if len(levels) != 1:
            raise ReadError(f"DIN{column} changes during the write of row {row} at {first * 1e9:.3f} ns")
        word.append(levels.pop())
    return word


def check_history(data, supply):
    """Every tested cell holds the word of its last write when it is written again and when it is read.

    A cell that does not was never taken through the history the bench claims, so its read proves nothing.
    """
    time, half = data["time"], supply / 2
    moments = [(row, start, "read") for row, start, _ in reads(data, supply)]
    for row, (_, wl) in ROWS.items():
        moments += [(row, start, "write") for start, _ in pulses(time, data[wl], half)[1:]]
    for row, moment, what in moments:
        word = written(data, supply, row, moment)
        for column, bit in enumerate(word):
            held = at(time, data[stored(row, column)], moment) > half
            if held != bit:
                raise ReadError(f"row {row} column {column} holds Q = {int(held)} at the {what} at "
                                f"{moment * 1e9:.3f} ns, not the {int(bit)} written before: the tested history did "
                                "not happen")


def judge(data, supply):
    """Per read and column: the stored bit, the DOUT verdict, the RBL swing time for a 0 and the dip for a 1."""
    time, half = data["time"], supply / 2
    results = []
    for row, start, end in reads(data, supply):
        word = written(data, supply, row, start)
        inside = (time >= start) & (time <= end)
        for column, bit in enumerate(word):
            wave = data[rbl(column)]
            level = min(supply, at(time, wave, start))
            before = at(time, data[dout(column)], start) > half
            after = at(time, data[dout(column)], end) > half
            entry = {"row": row, "start": start, "column": column, "bit": int(bit), "level": level,
                     "error": not before or after != bit}
            if bit:
                entry["dip_v"] = max(0.0, level - float(np.min(wave[inside])))
            else:
                falls = [moment for moment in crossings(time, wave, level - SWING_V, False) if start <= moment <= end]
                entry["swing_s"] = falls[0] - start if falls and level >= supply - SWING_V else None
            results.append(entry)
    return results


# ENERGY

def energies(data, supply):
    """Per read, the energy drawn from VDD over its precharge and read cycle, per bit.

    The cycle runs from the precharge's release before RWL rises to SETTLE_S after it returns; no write may
    fall inside it.
    """
    time, half = data["time"], supply / 2
    released = pulses(time, data[PRECHARGE], half)
    writes = [pulse for _, wl in ROWS.values() for pulse in pulses(time, data[wl], half)]
    found = []
    for row, start, end in reads(data, supply):
        cycle = [pulse for pulse in released if pulse[0] < start and pulse[1] > end]
        if len(cycle) != 1:
            raise ReadError(f"the read of row {row} at {start * 1e9:.3f} ns has no precharge release around it")
        first, last = cycle[0][0], cycle[0][1] + SETTLE_S
        if last > time[-1]:
            raise ReadError(f"the data end before the read of row {row} at {start * 1e9:.3f} ns is restored")
        if any(write[1] > first and write[0] < last for write in writes):
            raise ReadError(f"a write falls inside the read of row {row} at {start * 1e9:.3f} ns")
        inside = (time >= first) & (time <= last)
        moments = np.concatenate(([first], time[inside], [last]))
        current = np.interp(moments, time, data[SUPPLY_CURRENT])
        charge = -float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(moments)))
        found.append(charge * supply / COLUMNS)
    return found


# FIGURES

def figures(data, supply):
    check_history(data, supply)
    results = judge(data, supply)
    lines = {"dout_errors": sum(entry["error"] for entry in results),
             "reads": len(results)}
    zeros = [entry for entry in results if not entry["bit"]]
    ones = [entry for entry in results if entry["bit"]]
    slow = [entry for entry in zeros if entry["swing_s"] is None]
    messages = [f"read: RBL{entry['column']} of row {entry['row']} did not fall {SWING_V * 1e3:.0f} mV from a "
                f"precharged level within the read at {entry['start'] * 1e9:.3f} ns" for entry in slow]
    if zeros and not slow:
        worst = max(zeros, key=lambda entry: entry["swing_s"])
        lines["rbl_100mv_ps"] = worst["swing_s"] * 1e12
        lines["rbl_100mv_row"] = worst["row"]
        lines["rbl_100mv_column"] = worst["column"]
    if ones:
        lines["rbl_dip_mv"] = max(entry["dip_v"] for entry in ones) * 1e3
    lines["energy_fj"] = max(energies(data, supply)) * 1e15
    return lines, messages


def main():
    try:
        folder, supply = run_folder()
        data = read_table(os.path.join(folder, DATA_FILE), names(), MIN_POINTS)
        lines, messages = figures(data, supply)
    except (WrdataError, ReadError) as error:
        print(f"read_post: {error}", file=sys.stderr)
        return 1
    print_figures(lines, messages)
    return 0


if __name__ == "__main__":
    sys.exit(main())
