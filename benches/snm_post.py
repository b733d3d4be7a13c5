import math
import os
import sys

import numpy as np

CURVE_FILES = {
    "hold": ("hold_force_q.dat", "hold_force_qb.dat"),
    "read": ("read_force_q.dat", "read_force_qb.dat"),
}
Q_COLUMN = "v(xdut.q)"
QB_COLUMN = "v(xdut.qb)"
MIN_POINTS = 10
MIN_LOBE_V = 0.001
RAIL_TOLERANCE = 0.01  # share of the supply left unswept at either end


class SnmError(Exception):
    pass


# READING

def read_curve(path, forced, measured):
    """Node voltages from a wrdata file, as (forced, measured) arrays."""
    if not os.path.isfile(path):
        raise SnmError(f"{path}: missing")
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except UnicodeDecodeError:
        raise SnmError(f"{path}: not a text file")
    if not lines:
        raise SnmError(f"{path}: empty")

    header = lines[0].split()
    for name in (forced, measured):
        if name not in header:
            raise SnmError(f"{path}: no column {name} in the header '{lines[0].strip()}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SnmError(f"{path}:{number}: not a row of numbers: '{line.strip()}'")
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise SnmError(f"{path}:{number}: expected {len(header)} finite numbers: '{line.strip()}'")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise SnmError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    table = np.array(rows)
    return table[:, header.index(forced)], table[:, header.index(measured)]


def check_curve(forced, measured, supply, name):
    """Reject a sweep that does not cover the supply or is not a falling inverter curve."""
    if np.any(np.diff(forced) <= 0):
        raise SnmError(f"{name}: the forced node does not rise at every step")
    margin = RAIL_TOLERANCE * supply
    if forced[0] > margin or forced[-1] < supply - margin:
        raise SnmError(f"{name}: the forced node spans {forced[0]:.4f} V to {forced[-1]:.4f} V, "
                       f"not 0 to {supply:.4f} V")
    if measured[0] - measured[-1] < 0.5 * supply:
        raise SnmError(f"{name}: the other node falls by {measured[0] - measured[-1]:.4f} V only, "
                       "so the curve is not an inverter's")

    # A rise in the response larger than the sweep step folds the curve back
    # across the diagonal, and a lobe is no longer one region.
    rotated = forced - measured
    steps = np.diff(rotated)
    if np.any(steps <= 0):
        worst = int(np.argmin(steps))
        raise SnmError(f"{name}: the other node rises by {measured[worst + 1] - measured[worst]:.4f} V "
                       f"at {forced[worst]:.4f} V, too far from monotone to split into two lobes")


# LARGEST SQUARE

def largest_square(curve_a, curve_b):
    """Sides of the largest squares in the two lobes of a butterfly.

    Both curves are (q, qb) arrays of node voltages in volts: curve_a from
    sweeping Q, curve_b from sweeping QB. Returns (lobe where Q is low, lobe
    where Q is high).
    """
    q_a, qb_a = (np.asarray(values, dtype=float) for values in curve_a)
    q_b, qb_b = (np.asarray(values, dtype=float) for values in curve_b)
    order_a = np.argsort(q_a, kind="stable")
    order_b = np.argsort(qb_b, kind="stable")[::-1]
    q_a, qb_a = q_a[order_a], qb_a[order_a]
    q_b, qb_b = q_b[order_b], qb_b[order_b]

    # Along a 45 degree line q - qb = c, the square's side is the q distance
    # between the curves. Curve A gives the upper right corner of the Q-low
    # square and curve B its lower left corner, and the other way round in
    # the Q-high lobe. Both curves are polylines, so the difference is linear
    # between their vertices and its extremes lie on a vertex.
    offset_a = q_a - qb_a
    offset_b = q_b - qb_b
    if np.any(np.diff(offset_a) <= 0) or np.any(np.diff(offset_b) <= 0):
        raise SnmError("a curve crosses a 45 degree line twice, so the lobes are not defined")

    start = max(offset_a[0], offset_b[0])
    stop = min(offset_a[-1], offset_b[-1])
    if start >= stop:
        raise SnmError("the two curves do not overlap along the diagonal")
    offsets = np.union1d(offset_a, offset_b)
    offsets = offsets[(offsets >= start) & (offsets <= stop)]
    distance = np.interp(offsets, offset_a, q_a) - np.interp(offsets, offset_b, q_b)

    low_lobe = distance.max()
    high_lobe = -distance.min()
    if low_lobe < MIN_LOBE_V or high_lobe < MIN_LOBE_V:
        raise SnmError(f"only one lobe (Q low {low_lobe * 1e3:.3f} mV, Q high {high_lobe * 1e3:.3f} mV), "
                       "the cell is not bistable")
    if offsets[distance.argmax()] > offsets[distance.argmin()]:
        raise SnmError("the lobes lie on the wrong sides of the diagonal, so the curves are swapped")
    return float(low_lobe), float(high_lobe)


def butterfly_snm(folder, mode, supply):
    """Smaller lobe of the hold or read butterfly, in volts."""
    name_q, name_qb = CURVE_FILES[mode]
    q_a, qb_a = read_curve(os.path.join(folder, name_q), Q_COLUMN, QB_COLUMN)
    qb_b, q_b = read_curve(os.path.join(folder, name_qb), QB_COLUMN, Q_COLUMN)
    check_curve(q_a, qb_a, supply, name_q)
    check_curve(qb_b, q_b, supply, name_qb)
    return min(largest_square((q_a, qb_a), (q_b, qb_b)))


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        supply = os.environ.get("SIGNOFF_VDD")
        if not folder or not supply:
            raise SnmError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        try:
            supply = float(supply)
        except ValueError:
            raise SnmError(f"SIGNOFF_VDD is not a number: '{supply}'")
        hold = butterfly_snm(folder, "hold", supply)
        read = butterfly_snm(folder, "read", supply)
    except (SnmError, OSError) as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1

    print(f"hold_snm_mv = {hold * 1e3:.3f}")
    print(f"read_snm_mv = {read * 1e3:.3f}")
    print(f"read_hold_ratio_pct = {100 * read / hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
