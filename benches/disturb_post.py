import os
import sys

import numpy as np

from wrdata import WrdataError, read_columns

DATA_FILE = "disturb.dat"
TIME_COLUMN = "time"
SUPPLY_COLUMN = "v(vdda)"
RWL_COLUMN = "v(rwl)"
CELLS = {"xdut": 1, "xmir": 0}  # data written before the second read
READS = 2
RAISED = 0.05  # share of the supply above which RWL counts as raised
MIN_SETTLE_S = 1e-9  # time from the second RWL fall to the flip decision
MIN_POINTS = 10


class DisturbError(Exception):
    pass


# READING

def read_table(path, columns):
    """The named columns of a wrdata file, by name."""
    data = dict(zip(columns, read_columns(path, columns, MIN_POINTS)))
    if np.any(np.diff(data[TIME_COLUMN]) < 0):
        raise DisturbError(f"{path}: time runs backwards")
    return data


# READS

def second_read(time, rwl, supply):
    """Index of the first sample of the second read.

    The read starts at the last sample before RWL rises for the second time and
    runs to the end of the data, so that it takes in the fall of RWL.
    """
    raised = rwl > RAISED * supply
    if raised[0]:
        raise DisturbError("RWL is raised at the first sample")
    rises = np.flatnonzero(~raised[:-1] & raised[1:])
    falls = np.flatnonzero(raised[:-1] & ~raised[1:])
    if len(rises) > READS:
        raise DisturbError(f"{len(rises)} RWL pulses, {READS} expected")
    if len(rises) < READS or len(falls) < READS:
        raise DisturbError(f"cut short: {len(falls)} of {READS} RWL pulses are complete")
    settled = time[-1] - time[falls[-1] + 1]
    if settled < MIN_SETTLE_S:
        raise DisturbError(f"cut short: the data ends {settled * 1e9:.3f} ns after the second RWL fall, "
                           f"{MIN_SETTLE_S * 1e9:.3f} ns needed")
    return rises[-1]


def cell_margins(data, start):
    """Per cell, the smallest Q - QB in the sense of its data from start on, and that difference at the end."""
    result = {}
    for cell, written in CELLS.items():
        sense = 1 if written else -1
        difference = sense * (data[f"v({cell}.q)"] - data[f"v({cell}.qb)"])
        result[cell] = float(difference[start:].min()), float(difference[-1])
    return result


def figures(folder):
    """flips and disturb_margin_mv of one run folder."""
    columns = [TIME_COLUMN, SUPPLY_COLUMN, RWL_COLUMN]
    columns += [f"v({cell}.{node})" for cell in CELLS for node in ("q", "qb")]
    data = read_table(os.path.join(folder, DATA_FILE), columns)
    supply = float(data[SUPPLY_COLUMN][0])
    if supply <= 0:
        raise DisturbError(f"{DATA_FILE}: supply {supply} V")

    start = second_read(data[TIME_COLUMN], data[RWL_COLUMN], supply)
    margins = cell_margins(data, start)

    # a cell left without a difference has lost its data
    flips = sum(1 for _, end in margins.values() if end <= 0)
    return flips, 1e3 * min(margin for margin, _ in margins.values())


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise DisturbError("SIGNOFF_DIR must be set")
        flips, margin_mv = figures(folder)
    except (DisturbError, WrdataError, OSError) as error:
        print(f"disturb_post: {error}", file=sys.stderr)
        return 1

    print(f"flips = {flips}")
    print(f"disturb_margin_mv = {margin_mv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
