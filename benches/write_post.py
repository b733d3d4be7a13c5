import os
import sys

import numpy as np

from wrdata import WrdataError, read_columns, run_folder

SIDES = {
    # figure: (file, pulled bitline, held bitline, node holding the 1, node holding the 0)
    "write_bl_mv": ("write_bl.dat", "v(pulled_a)", "v(held_a)", "v(xdut.q)", "v(xdut.qb)"),
    "write_blb_mv": ("write_blb.dat", "v(pulled_b)", "v(held_b)", "v(xmirror.qb)", "v(xmirror.q)"),
}
MIN_POINTS = 10
RAIL_TOLERANCE = 0.01  # share of the supply left unswept at either end


class WriteError(Exception):
    pass


def check_sweep(pulled, held, supply, name):
    """The held bitline rises from 0 to the supply, then the pulled one falls from the supply to 0."""
    margin = RAIL_TOLERANCE * supply
    rising = held < supply - margin
    if not rising.any() or not (~rising).any():
        raise WriteError(f"{name}: the held bitline does not rise from 0 to {supply:.4f} V")
    first_pulled = np.argmax(~rising)
    if rising[first_pulled:].any():
        raise WriteError(f"{name}: the held bitline falls again after reaching the supply")
    if held[0] > margin or np.any(np.diff(held[:first_pulled + 1]) < 0):
        raise WriteError(f"{name}: the held bitline does not rise from 0")
    if np.any(np.abs(pulled[:first_pulled] - supply) > margin):
        raise WriteError(f"{name}: the pulled bitline leaves the supply before the held one arrives")
    falling = pulled[first_pulled:]
    if np.any(np.diff(falling) > 0) or falling[-1] > margin:
        raise WriteError(f"{name}: the pulled bitline does not fall to 0 after the held one arrives")
    return first_pulled


def side_margin(one, zero, pulled, first_pulled):
    """Highest pulled-bitline voltage at which the cell holds the opposite state, in volts.

    A cell that the held bitline could not write at 0 V has no 1 to lose, and a
    cell that never flips has no margin. Both read 0, which fails the row. A cell
    that loses its 1 before the pulled bitline moves reads the full supply.
    """
    if one[0] <= zero[0]:
        return 0.0
    flipped = one[first_pulled:] < zero[first_pulled:]
    if not flipped.any():
        return 0.0
    first = np.argmax(flipped)
    if not flipped[first:].all():
        # a lower bitline voltage cannot undo a write, so the sweep lost the cell's branch
        back = first_pulled + first + np.argmin(flipped[first:])
        raise WriteError(f"the cell flips at {pulled[first_pulled + first]:.4f} V and back at "
                         f"{pulled[back]:.4f} V of the pulled bitline")
    return float(pulled[first_pulled + first])


def margins(folder, supply):
    figures = {}
    for figure, (name, *columns) in SIDES.items():
        pulled, held, one, zero = read_columns(os.path.join(folder, name), columns, MIN_POINTS)
        first_pulled = check_sweep(pulled, held, supply, name)
        try:
            figures[figure] = side_margin(one, zero, pulled, first_pulled)
        except WriteError as error:
            raise WriteError(f"{name}: {error}")
    return figures


def main():
    try:
        folder, supply = run_folder()
        sides = margins(folder, supply)
    except (WriteError, WrdataError, OSError) as error:
        print(f"write_post: {error}", file=sys.stderr)
        return 1

    for figure, value in sides.items():
        print(f"{figure} = {value * 1e3:.1f}")
    print(f"write_margin_mv = {min(sides.values()) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
