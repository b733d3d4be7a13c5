import math
import os
import sys

CURRENTS_FILE = "leak_currents.txt"
STATES = ("q0", "q1", "read0")
POLARITIES = ("bl_high", "blb_high")
SOURCES = ("vdda", "vss", "wl", "rwl", "bl", "blb", "rbl")


class LeakError(Exception):
    pass


def read_currents(path):
    """Average source currents of every case, as {case: {source: amperes}} in ngspice's sign."""
    if not os.path.isfile(path):
        raise LeakError(f"{path}: missing")
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except UnicodeDecodeError:
        raise LeakError(f"{path}: not a text file")
    if not lines:
        raise LeakError(f"{path}: empty")

    header = lines[0].split()
    if header[0] != "case" or sorted(header[1:]) != sorted(SOURCES):
        raise LeakError(f"{path}: header '{lines[0].strip()}' does not name the case and the sources "
                        f"{' '.join(SOURCES)}")

    cases = {}
    for number, line in enumerate(lines[1:], start=2):
        name, *fields = line.split()
        if name in cases:
            raise LeakError(f"{path}:{number}: case {name} given twice")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LeakError(f"{path}:{number}: not a case and its currents: '{line.strip()}'")
        if len(values) != len(SOURCES) or not all(math.isfinite(value) for value in values):
            raise LeakError(f"{path}:{number}: expected {len(SOURCES)} finite currents: '{line.strip()}'")
        # ngspice gives 0 for a window outside the run, and no real cell leaks exactly nothing
        if not any(values):
            raise LeakError(f"{path}:{number}: every current of {name} is 0, so its window was not measured")
        cases[name] = dict(zip(header[1:], values))

    expected = {f"{state}_{polarity}" for state in STATES for polarity in POLARITIES}
    if set(cases) != expected:
        missing = sorted(expected - set(cases))
        unknown = sorted(set(cases) - expected)
        raise LeakError(f"{path}: missing cases {missing}, unknown cases {unknown}")
    return cases


def delivered(currents):
    """Current into the cell, in amperes: the sum over the sources that deliver current.

    ngspice gives a source's current into its positive terminal, so a source
    that delivers current reads negative.
    """
    return sum(-current for current in currents.values() if current < 0)


def worst_cases(cases):
    """Each case's current, each state's worse polarity and the worst state, in amperes."""
    totals = {name: delivered(currents) for name, currents in cases.items()}
    states = {state: max(totals[f"{state}_{polarity}"] for polarity in POLARITIES) for state in STATES}
    return totals, states, max(states.values())


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LeakError("SIGNOFF_DIR must be set")
        totals, states, worst = worst_cases(read_currents(os.path.join(folder, CURRENTS_FILE)))
    except (LeakError, OSError) as error:
        print(f"leak_post: {error}", file=sys.stderr)
        return 1

    for state in STATES:
        for polarity in POLARITIES:
            name = f"{state}_{polarity}"
            print(f"leak_{name}_na = {totals[name] * 1e9:.6f}")
    for state in STATES:
        print(f"leak_{state}_na = {states[state] * 1e9:.6f}")
    print(f"hold_leak_na = {worst * 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
