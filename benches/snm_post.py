import os
import sys

import numpy as np

from wrdata import WrdataError, read_columns, run_folder

CURVE_FILES = {
    "hold": ("hold_force_q.dat", "hold_force_qb.dat"),
    "read": ("read_force_q.dat", "read_force_qb.dat"),
}
Q_COLUMN = "v(xdut.q)"
QB_COLUMN = "v(xdut.qb)"
MIN_POINTS = 10
MIN_LOBE_V = 0.001  # a smaller lobe counts as missing, margin 0
RESOLUTION_V = 1e-12  # voltages closer than this are taken as equal
RAIL_TOLERANCE = 0.01  # share of the supply left unswept at either end


class SnmError(Exception):
    pass


# READING

def read_curve(path, forced, measured):
    """Node voltages from a wrdata file, as (forced, measured) arrays."""
    return tuple(read_columns(path, (forced, measured), MIN_POINTS))


def check_sweep(forced, supply, name):
    """Reject a sweep that does not rise at every step from 0 to the supply."""
    if np.any(np.diff(forced) <= 0):
        raise SnmError(f"{name}: the forced node does not rise at every step")
    margin = RAIL_TOLERANCE * supply
    if forced[0] > margin or forced[-1] < supply - margin:
        raise SnmError(f"{name}: the forced node spans {forced[0]:.4f} V to {forced[-1]:.4f} V, "
                       f"not 0 to {supply:.4f} V")


# NOISE MARGINS

def noise_margins(curve_a, curve_b):
    """Static noise margins of the two states of a butterfly, in volts.

    Both curves are (q, qb) arrays of node voltages: curve_a from sweeping Q
    and curve_b from sweeping QB, each swept node rising at every step.
    Returns (margin of the Q-low state, margin of the Q-high state).

    We use Seevinck's definition: the margin is the smallest noise voltage,
    in series with both inputs and pushing towards the other state, at which
    the cell is left with a single stable state. For curves that cross every
    45 degree line once it equals the side of the largest square in the lobe,
    and it stays defined for folded and flat curves. A cell that has a single
    stable state without noise has a margin of 0.
    """
    curve_a = tuple(np.asarray(values, dtype=float) for values in curve_a)
    curve_b = tuple(np.asarray(values, dtype=float) for values in curve_b)
    events = turning_noises(curve_a, curve_b)

    # the count of stable states is constant between events, so each interval is tried once
    margins = []
    for direction in (-1, 1):
        edges = np.unique(np.concatenate([[0.0], direction * events]))
        edges = edges[edges >= 0]
        edges = edges[np.diff(edges, prepend=-1.0) > RESOLUTION_V]
        trials = np.append((edges[:-1] + edges[1:]) / 2, edges[-1] + 1)
        margin = next(edge for edge, noise in zip(edges, trials)
                      if stable_states(curve_a, curve_b, direction * noise) < 2)
        margins.append(float(margin) if margin >= MIN_LOBE_V else 0.0)
    return tuple(margins)


def stable_states(curve_a, curve_b, noise):
    """Number of stable states of the cell with a noise voltage at both inputs.

    Curve A is qb = f(q) and curve B is q = g(qb), each held at its end value
    outside its sweep. With noise v the loop is qb = f(q - v), q = g(qb + v),
    so a positive v pushes towards Q low. With x = q - v the states are the
    zeros of k(x) = g(f(x) + v) - x - v, and a state is stable where k falls
    through zero, which is where the loop gain f'g' is below 1.
    """
    q_a, qb_a = curve_a
    q_b, qb_b = curve_b
    level = qb_a + noise

    # k is linear between the knots of A and the places where f(x) + v meets a knot of B
    segment, knot = spanned(qb_b, level[:-1], level[1:], closed=False)
    share = (qb_b[knot] - level[segment]) / (level[segment + 1] - level[segment])
    crossing = q_a[segment] + share * (q_a[segment + 1] - q_a[segment])
    places = np.concatenate([q_a, crossing])
    values = np.concatenate([np.interp(level, qb_b, q_b) - q_a, q_b[knot] - crossing]) - noise

    # A state on a corner of k within the resolution counts as a touch, so
    # rounding cannot split it into two.
    values = values[np.argsort(places, kind="stable")]
    signs = np.where(np.abs(values) > RESOLUTION_V, np.sign(values), 0)

    # k has slope -1 outside the sweep of A, so it starts positive and ends negative
    signs = np.concatenate([[1], signs[signs != 0], [-1]])
    return int(np.count_nonzero((signs[:-1] > 0) & (signs[1:] < 0)))


def turning_noises(curve_a, curve_b):
    """Noise values at which the number of stable states can change.

    States appear or vanish in pairs only where a knot of one curve meets the
    other curve moved along the diagonal, and the loop gain there is below 1
    on one side of the knot but not on the other. A knot that meets a knot
    of the other curve is kept without the test.
    """
    slope_a = np.concatenate([[0.0], np.diff(curve_a[1]) / np.diff(curve_a[0]), [0.0]])
    slope_b = np.concatenate([[0.0], np.diff(curve_b[0]) / np.diff(curve_b[1]), [0.0]])
    return np.concatenate([turning_gaps(curve_a, curve_b, slope_a, slope_b),
                           -turning_gaps(curve_b, curve_a, slope_b, slope_a)])


def turning_gaps(own, other, own_slope, other_slope):
    """Distances in q from knots of own, along the diagonal to other, where the loop gain turns.

    The slopes are per segment of each curve, with 0 for the held values
    beyond either end.
    """
    knot, segment, share, corner = diagonal_meetings(own, other)
    gain = other_slope[segment + 1]
    before = own_slope[knot] * gain
    after = own_slope[knot + 1] * gain
    smooth = ((before < 1) & (after < 1)) | ((before > 1) & (after > 1))
    meeting = other[0][segment] + share * (other[0][segment + 1] - other[0][segment])
    return (meeting - own[0][knot])[corner | ~smooth]


def diagonal_meetings(own, other):
    """Every point where a 45 degree line through a knot of own crosses other.

    Returns the knot, the segment of other, the share along that segment and
    whether the line passes within the resolution of a knot of other. A
    segment along the diagonal gives its first end.
    """
    own_offset = own[0] - own[1]
    other_offset = other[0] - other[1]
    segment, knot = spanned(own_offset, other_offset[:-1], other_offset[1:], closed=True)
    start = own_offset[knot] - other_offset[segment]
    stop = own_offset[knot] - other_offset[segment + 1]
    share = np.divide(start, start - stop, out=np.zeros_like(start), where=start != stop)
    corner = (np.abs(start) <= RESOLUTION_V) | (np.abs(stop) <= RESOLUTION_V)
    return knot, segment, share, corner


def spanned(values, start, stop, closed):
    """Pairs (row, index) with values[index] between start[row] and stop[row].

    The ends count when closed is set. Returns two index arrays, one entry per pair.
    """
    low = np.minimum(start, stop)
    high = np.maximum(start, stop)
    order = np.argsort(values, kind="stable")
    first = np.searchsorted(values[order], low, side="left" if closed else "right")
    count = np.searchsorted(values[order], high, side="right" if closed else "left") - first
    count = np.maximum(count, 0)
    rows = np.repeat(np.arange(len(low)), count)
    rank = np.arange(count.sum()) - np.repeat(np.cumsum(count) - count, count)
    return rows, order[first[rows] + rank]


def butterfly_snm(folder, mode, supply):
    """Smaller noise margin of the hold or read butterfly, in volts."""
    name_q, name_qb = CURVE_FILES[mode]
    q_a, qb_a = read_curve(os.path.join(folder, name_q), Q_COLUMN, QB_COLUMN)
    qb_b, q_b = read_curve(os.path.join(folder, name_qb), QB_COLUMN, Q_COLUMN)
    check_sweep(q_a, supply, name_q)
    check_sweep(qb_b, supply, name_qb)
    return min(noise_margins((q_a, qb_a), (q_b, qb_b)))


def main():
    try:
        folder, supply = run_folder()
        hold = butterfly_snm(folder, "hold", supply)
        read = butterfly_snm(folder, "read", supply)
    except (SnmError, WrdataError, OSError) as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1

    print(f"hold_snm_mv = {hold * 1e3:.3f}")
    print(f"read_snm_mv = {read * 1e3:.3f}")
    # With no hold margin the ratio is taken as 0 %, so it fails its row instead of dividing by zero.
    ratio = 100 * read / hold if hold > 0 else 0.0
    print(f"read_hold_ratio_pct = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
