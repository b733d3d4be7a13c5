import math
import re

from blemra import mismatch

KINDS = mismatch.KINDS
SIZE = re.compile(r"^(w|l)=([0-9.]+)u$")


# A netlist that can't be offset is refused by blemra/mismatch.py with the same error.
YieldError = mismatch.MismatchError
subckt_lines = mismatch.subckt_lines
offset_copy = mismatch.offset_copy


# NETLISTS

def device_sizes(text, name):
    """Each transistor of subcircuit `name`: its type, width and length in um."""
    found = {}
    for line in subckt_lines(text, name)[1:-1]:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in KINDS:
            continue
        sizes = dict(match.groups() for match in map(SIZE.match, fields[6:]) if match)
        if set(sizes) != {"w", "l"}:
            raise YieldError(f"{name}: {fields[0]} has no w and l in um: '{line}'")
        found[fields[0]] = (KINDS[fields[5]], float(sizes["w"]), float(sizes["l"]))
    return found


# OUTCOME OF A RUN

def outcome(found, limit_ps):
    """Whether a read 0 failed: DOUT had not fallen `limit_ps` after RWL rose, or the deck counted an error.

    A run without dout_errors is broken and is refused, never read as a pass. Returns (failed, dout_ps or None).
    """
    if "dout_errors" not in found:
        raise YieldError("the run printed no dout_errors")
    dout_ps = found.get("dout_ps")
    failed = found["dout_errors"] > 0 or dout_ps is None or dout_ps > limit_ps
    return failed, dout_ps


# DIRECTION AND DISTANCE

def threshold_sigmas(devices, coefficients):
    """One sigma of each device's threshold in V, from its type, width and length."""
    return {device: mismatch.threshold_sigma(coefficients[kind], width, length)
            for device, (kind, width, length) in devices.items()}


def worst_direction(per_sigma):
    """The first-order most likely failing direction: each device's slope per sigma over their norm."""
    norm = math.hypot(*per_sigma.values())
    if not norm > 0:
        raise YieldError("every sensitivity is zero, so no direction slows the read")
    return {device: value / norm for device, value in per_sigma.items()}


def faster_steps(direction, step):
    """A step for each device against its component of `direction`, so that each step alone speeds the read."""
    return {device: (-step if value > 0 else step) for device, value in direction.items()}


def rule_direction(sigmas, devices=("XM9", "XM10")):
    """The direction that blemra size moves M9 and M10 in: each share in proportion to its variance, in sigma."""
    norm = math.hypot(*(sigmas[device] for device in devices))
    return {device: (sigmas[device] / norm if device in devices else 0.0) for device in sigmas}


def distance(fails, step=2.0, reach=8.0, tolerance=0.05):
    """The distance in sigma at which fails(distance) turns true, by bisection to `tolerance`.

    The nominal point must pass. The bracket doubles from `step` up to `reach`; if no point fails by then, the
    distance is None. Returns (passing, failing), the two ends of the last bracket.
    """
    if fails(0.0):
        raise YieldError("the nominal point already fails")
    low, high = 0.0, step
    while not fails(high):
        low, high = high, high * 2
        if high > reach:
            return None
    while high - low > tolerance:
        middle = (low + high) / 2
        if fails(middle):
            high = middle
        else:
            low = middle
    return low, high


def angle(one, other):
    """The angle in degrees between two directions over the same devices."""
    dot = sum(one[device] * other.get(device, 0.0) for device in one)
    norms = math.hypot(*one.values()) * math.hypot(*other.values())
    return math.degrees(math.acos(max(-1.0, min(1.0, dot / norms))))


# SAMPLED FRACTION

def binomial_tail(failures, samples, probability, upper):
    """P(K >= failures) if upper, else P(K <= failures), for K binomial over `samples` draws, 0 < probability < 1."""
    counts = range(failures, samples + 1) if upper else range(0, failures + 1)
    total = 0.0
    for count in counts:
        log_term = (math.lgamma(samples + 1) - math.lgamma(count + 1) - math.lgamma(samples - count + 1)
                    + count * math.log(probability) + (samples - count) * math.log(1 - probability))
        total += math.exp(log_term)
    return total


def binomial_interval(failures, samples, confidence=0.95):
    """The exact (Clopper-Pearson) interval of a failure fraction, each end found by bisection to 1e-9."""
    if samples < 1 or not 0 <= failures <= samples:
        raise YieldError(f"{failures} failures of {samples} samples")
    tail = (1 - confidence) / 2

    def solve(test):
        low, high = 0.0, 1.0
        while high - low > 1e-9:
            middle = (low + high) / 2
            if test(middle):
                high = middle
            else:
                low = middle
        return (low + high) / 2

    lower = 0.0 if failures == 0 else solve(lambda p: binomial_tail(failures, samples, p, True) > tail)
    upper = 1.0 if failures == samples else solve(lambda p: binomial_tail(failures, samples, p, False) < tail)
    return lower, upper
