#!/usr/bin/env python3
"""Types out benches/pattern.sp, the arr8x8 pattern test, from the schedule below."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pattern.sp"
PERIPHERY = ROOT / "tests" / "cases" / "sizes_periphery.json"

ROWS = 8
COLUMNS = 8
EDGE = 50e-12

# DATASHEET TIMING
# A write holds DIN for its whole slot and raises WL in the middle of it. A read releases the precharge
# LEAD before RWL rises and applies it again LEAD after RWL falls.
WRITE_SLOT = 2e-9
WL_DELAY = 0.5e-9
WL_WIDTH = 1e-9
READ_WINDOW = 5e-9
PRECHARGE = 0.9e-9
LEAD = 0.1e-9
SETTLE = 1.5e-9
READ_SLOT = PRECHARGE + READ_WINDOW + SETTLE
WAKE_TIME = 2e-9
LEAST_SLEEP = 15e-9

# SCHEDULE
# Each row's background word differs from every other row's, and the operating point starts every latch on
# the inverse, so the background write flips all 64 bits through the header.
BACKGROUND = [0x0F, 0x3C, 0x5A, 0x96, 0xC3, 0x69, 0xA5, 0xF0]
CYCLE_WORDS = {0: [0x55, 0xAA, 0x33, 0xCC, 0x0F, 0xF0, 0x96, 0xFF],
               7: [0xA5, 0x5A, 0xC3, 0x3C, 0x99, 0x66, 0x69, 0x00]}
RETENTION = 1e-6
START = 1.5e-9  # every RWL is high until 1 ns, as after a finished read


class ScheduleError(Exception):
    pass


def bits(word):
    return [(word >> column) & 1 for column in range(COLUMNS)]


def schedule():
    """The operations in order: (kind, row, word), kind one of write, read, sleep."""
    steps = [("write", row, word) for row, word in enumerate(BACKGROUND)]
    for first, second in zip(CYCLE_WORDS[0], CYCLE_WORDS[7]):
        steps += [("write", 0, first), ("read", 0, None), ("write", 7, second), ("read", 7, None)]
    steps += [("write", 0, 0x00), ("sleep", None, None)]
    steps += [("read", row, None) for row in range(ROWS)]
    return steps


def check(steps):
    """The schedule does what the pattern test needs; an error names what it misses."""
    words = {0: [], 7: []}
    for kind, row, word in steps:
        if kind == "sleep":
            break
        if kind == "write" and row in words:
            words[row].append(word)
    for row, written in words.items():
        cycles = written[1:]
        if len(set(cycles)) != len(cycles):
            raise ScheduleError(f"row {row} is written twice with one word")
        for column in range(COLUMNS):
            column_bits = [bits(word)[column] for word in cycles]
            if column_bits.count(0) < 2 or column_bits.count(1) < 2:
                raise ScheduleError(f"bit {column} of row {row} is not written to 0 and to 1 twice")
    before = steps[:[kind for kind, _, _ in steps].index("sleep")]
    if before[-1] != ("write", 0, 0x00) or before[-3:-1] != [("write", 7, 0x00), ("read", 7, None)]:
        raise ScheduleError("the sleep must follow a read 0 of row 7 and a rewrite of row 0 to 0 after a read 1")
    if before[-5:-3] != [("write", 0, 0xFF), ("read", 0, None)]:
        raise ScheduleError("row 0 must be read as 1 before its rewrite to 0")
    after = steps[len(before) + 1:]
    if [row for _, row, _ in after] != list(range(ROWS)) or any(kind != "read" for kind, _, _ in after):
        raise ScheduleError("every row must be read back after the wake, row 0 first")


# WAVEFORMS

def nanoseconds(moment):
    return f"{moment * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


class Wave:
    """A logic waveform as pwl corners: level 0 or 1 at each time, every change taking EDGE."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, moment, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if moment < last_time:
            raise ScheduleError(f"a change at {moment * 1e9:.3f} ns comes before one at {last_time * 1e9:.3f} ns")
        self.points += [(moment, last_level), (moment + EDGE, level)]

    def pulse(self, start, width, level=1):
        self.set(start, level)
        self.set(start + width, 1 - level)

    def pwl(self):
        corners = " ".join(f"{nanoseconds(time)} {'{vdd}' if level else '0'}" for time, level in self.points)
        return f"pwl({corners})"


def waves(steps):
    """Every input's waveform, the moments of the sleep and the run's end."""
    wl = [Wave(0) for _ in range(ROWS)]
    rwl = [Wave(1) for _ in range(ROWS)]
    din = [Wave(bits(BACKGROUND[0])[column]) for column in range(COLUMNS)]
    pre_n = Wave(0)
    sleep = Wave(0)
    for line in rwl:
        line.set(1e-9, 0)

    moment, moments = START, {}
    for kind, row, word in steps:
        if kind == "write":
            for column, bit in enumerate(bits(word)):
                din[column].set(moment, bit)
            wl[row].pulse(moment + WL_DELAY, WL_WIDTH)
            moment += WRITE_SLOT
        elif kind == "read":
            pre_n.pulse(moment + PRECHARGE - LEAD, READ_WINDOW + 2 * LEAD)
            rwl[row].pulse(moment + PRECHARGE, READ_WINDOW)
            moment += READ_SLOT
        else:
            pre_n.set(moment, 1)
            moments["sleep_rise"] = moment + 0.5e-9
            moments["sleep_fall"] = moments["sleep_rise"] + LEAST_SLEEP + RETENTION
            sleep.pulse(moments["sleep_rise"], moments["sleep_fall"] - moments["sleep_rise"])
            moment = moments["sleep_fall"] + EDGE / 2 + WAKE_TIME
            pre_n.set(moment, 0)
    moments["stop"] = moment
    return wl, rwl, din, pre_n, sleep, moments


# DECK

def nodesets():
    """Every latch on the inverse of its row's background word."""
    lines = []
    for row, word in enumerate(BACKGROUND):
        settings = []
        for column, bit in enumerate(bits(word)):
            high, low = ("qb", "q") if bit else ("q", "qb")
            settings += [f"v(xdut.xr{row}c{column}.{high})={{vdd}}", f"v(xdut.xr{row}c{column}.{low})=0"]
        lines.append(".nodeset " + " ".join(settings[:8]))
        lines.append("+ " + " ".join(settings[8:]))
    return lines


def deck(periphery):
    steps = schedule()
    check(steps)
    wl, rwl, din, pre_n, sleep, moments = waves(steps)
    sizes = periphery["pswitch"]
    length = periphery["length_um"]
    header, retention = sizes["HEADER"], sizes["RETENTION"]
    stop = moments["stop"]

    lines = [
        "pattern: background write, 16 write and read cycles on rows 0 and 7, a 0.6 V retention interval and "
        "every row read back",
        "",
        "* Typed out by benches/pattern_deck.py from its schedule; edit that script, not this deck.",
        "",
        "* SUPPLIES",
        "Vvdd VDD 0 {vdd}",
        "Vvret VRET 0 0.6",
        "Vvss VSS 0 0",
        "",
        "* THRESHOLD PROBES",
        f"* One header finger (HEADER = {header} um) and the retention switch (RETENTION = {retention} um) of",
        "* tests/cases/sizes_periphery.json, each alone with its source and well on VDD and 0.6 V across it, as",
        "* when both switches conduct. Their gates fall from VDD to 0 before the sleep, while the step is short.",
        f"Xprobe_h PROBE_HD PROBE_G VDD VDD sg13_lv_pmos w={header}u l={length}u ng=1",
        f"Xprobe_r PROBE_RD PROBE_G VDD VDD sg13_lv_pmos w={retention}u l={length}u ng=1",
        f"Vprobe_g PROBE_G 0 pwl(0 {{vdd}} {nanoseconds(moments['sleep_rise'])} 0)",
        "Vprobe_hd PROBE_HD 0 {vdd - 0.6}",
        "Vprobe_rd PROBE_RD 0 0.6",
        "",
        "* INPUTS",
        f"Vsleep SLEEP 0 {sleep.pwl()}",
        f"Vpre_n PRE_N 0 {pre_n.pwl()}",
    ]
    lines += [f"Vwl{row} WL{row} 0 {wave.pwl()}" for row, wave in enumerate(wl)]
    lines += [f"Vrwl{row} RWL{row} 0 {wave.pwl()}" for row, wave in enumerate(rwl)]
    lines += [f"Vdin{column} DIN{column} 0 {wave.pwl()}" for column, wave in enumerate(din)]
    lines += [
        "",
        "* TILE",
        "* 5 fF on each DOUT stands for the user's input.",
        "Xdut " + " ".join(f"WL{row}" for row in reversed(range(ROWS))),
        "+ " + " ".join(f"RWL{row}" for row in reversed(range(ROWS))),
        "+ " + " ".join(f"DIN{column}" for column in reversed(range(COLUMNS))) + " PRE_N",
        "+ " + " ".join(f"DOUT{column}" for column in reversed(range(COLUMNS))) + " SLEEP VDD VRET VSS arr8x8",
    ]
    lines += [f"Cdout{column} DOUT{column} 0 5f" for column in range(COLUMNS)]
    lines += ["", "* STARTING POINT"] + nodesets()
    lines += [
        "",
        f".tran 10p {nanoseconds(stop)} 0 {{max_step}}",
        ".param max_step=10n",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "",
        "* WAVEFORMS",
        "* ngspice gives a source's current into its positive terminal, so current that VRET sinks reads",
        "* positive in ivret, and a probe's drain current reads positive.",
        "let vdda = v(xdut.vdda)",
        "let gh = v(xdut.xsw.gh)",
        "let gr = v(xdut.xsw.gr)",
        "let ivret = i(vvret)",
        "let probe_h = i(vprobe_hd)",
        "let probe_r = i(vprobe_rd)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pattern.dat v(sleep) v(pre_n) v(vdd) v(vret) v(probe_g) vdda gh gr ivret probe_h probe_r",
        "+ " + " ".join(f"v(wl{row})" for row in range(ROWS)),
        "+ " + " ".join(f"v(rwl{row})" for row in range(ROWS)),
        "+ " + " ".join(f"v(din{column})" for column in range(COLUMNS)),
        "+ " + " ".join(f"v(dout{column})" for column in range(COLUMNS)),
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="type out benches/pattern.sp")
    parser.add_argument("--check", action="store_true", help="exit 1 if the committed deck differs")
    arguments = parser.parse_args()
    try:
        text = deck(json.loads(PERIPHERY.read_text()))
    except ScheduleError as error:
        print(f"pattern_deck: {error}", file=sys.stderr)
        return 1
    if arguments.check:
        if not DECK.is_file() or DECK.read_text() != text:
            print(f"pattern_deck: {DECK} is not what the schedule types out", file=sys.stderr)
            return 1
        return 0
    DECK.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
