import math
import re
from statistics import NormalDist

from blemra import spice

# YIELD TARGET
# 99 % of 8x8 tiles read every cell correctly, so each cell may fail a read 0 after a rewrite with a probability
# of 1 - 0.99^(1/64), about 1.57e-4, which is 3.60 sigma on one side.
TILE_YIELD = 0.99
CELLS_PER_TILE = 64

MISMATCH_LIBRARY = "sg13g2_moslv_mismatch.lib"
DEVICES = {"nmos": "sg13g2_lv_nmos", "pmos": "sg13g2_lv_pmos"}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}  # the kit's subcircuits, by type


class MismatchError(ValueError):
    pass


def cell_failure_target(tile_yield=TILE_YIELD, cells=CELLS_PER_TILE):
    """The failure probability per cell that leaves `tile_yield` of the tiles free of any failing cell."""
    if not 0 < tile_yield < 1 or cells < 1:
        raise MismatchError(f"a tile yield of {tile_yield} over {cells} cells means nothing")
    return 1 - tile_yield ** (1 / cells)


def sigmas_for(probability):
    """The one-sided distance in sigma whose tail holds `probability`."""
    if not 0 < probability < 1:
        raise MismatchError(f"a failure probability of {probability} has no distance in sigma")
    return NormalDist().inv_cdf(1 - probability)


def failure_of(sigmas):
    """The one-sided tail beyond `sigmas`, the inverse of sigmas_for."""
    return 1 - NormalDist().cdf(sigmas)


def threshold_coefficients(models=None):
    """The kit's threshold mismatch per device type in V um: delvto sigma = coefficient / sqrt(W L in um2)."""
    folder = models if models is not None else spice.kit_models() / "models"
    path = folder / MISMATCH_LIBRARY
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MismatchError(f"{path} is missing") from None
    coefficients = {}
    for kind, device in DEVICES.items():
        found = re.findall(rf"^\s*\.param\s+{device}_delvto_mm\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MismatchError(f"{path}: {len(found)} values of {device}_delvto_mm, one expected")
        try:
            coefficients[kind] = float(found[0])
        except ValueError:
            raise MismatchError(f"{path}: {device}_delvto_mm is '{found[0]}', not a number") from None
        if not coefficients[kind] > 0:
            raise MismatchError(f"{path}: {device}_delvto_mm is {found[0]}")
    return coefficients


def threshold_sigma(coefficient, width_um, length_um):
    """One sigma of a device's threshold in V, as the kit's agauss gives it."""
    if width_um <= 0 or length_um <= 0:
        raise MismatchError(f"a device of {width_um} by {length_um} um has no mismatch")
    return coefficient / math.sqrt(width_um * length_um)


def read_shifts(widths, length_um, coefficient, sigmas):
    """Threshold shifts of M9 and M10 in V that slow a read 0 at the stated distance in sigma.

    The read 0 after a rewrite fails on the sum of the two shifts, so the most likely failing point of a
    distance `sigmas` puts a sum of sigmas x sqrt(s9^2 + s10^2) on them, shared in proportion to their variances.
    """
    spread = {name: threshold_sigma(coefficient, widths[name], length_um) for name in ("M9", "M10")}
    total = math.hypot(*spread.values())
    return {name: sigmas * value ** 2 / total for name, value in spread.items()}


def subckt_span(text, name):
    """The index of the .subckt line of `name` and of its .ends line, among the text's lines."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise MismatchError(f"{len(start)} subcircuits {name}, one expected")
    for index in range(start[0] + 1, len(lines)):
        if lines[index].split()[:1] == [".ends"]:
            return start[0], index
    raise MismatchError(f"subcircuit {name} has no .ends")


def subckt_lines(text, name):
    """The lines of subcircuit `name`, from its .subckt line to its .ends line."""
    first, last = subckt_span(text, name)
    return text.splitlines()[first:last + 1]


def offset_copy(text, name, copy, offsets):
    """A copy of subcircuit `name` called `copy`, with a source in series with the gate of each device in `offsets`.

    An offset in V weakens the device when positive: an nmos gate sits that much below its net and a pmos gate
    that much above, which is a threshold shift of that size. Returns the copy's text alone.
    """
    body, done = [], set()
    for line in subckt_lines(text, name):
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            line = " ".join([".subckt", copy, *fields[2:]])
        elif fields[:1] == [".ends"]:
            missing = sorted(set(offsets) - done)
            if missing:
                raise MismatchError(f"{name}: no {' or '.join(missing)} to offset")
            line = f".ends {copy}"
        elif fields[:1] and fields[0] in offsets:
            device = fields[0]
            if len(fields) < 6 or fields[5] not in KINDS:
                raise MismatchError(f"{name}: {device} is not a kit transistor: '{line}'")
            gate = fields[2]
            value = offsets[device] if KINDS[fields[5]] == "nmos" else -offsets[device]
            fields[2] = f"{gate}_{device}_offset"
            body.append(f"V{device}_offset {gate} {fields[2]} dc {value:.6f}")
            line = " ".join(fields)
            done.add(device)
        body.append(line)
    return "\n".join(body) + "\n"


def shift_read(text, shifts, name="cell11t"):
    """The cell netlist with M9 and M10 made slower by gate offsets equal to their threshold shifts.

    A source in series with the gate lowers the gate drive by its value, which for these devices is the same as
    raising the threshold. Every instance of the cell is shifted.
    """
    gates = {"XM9": "G9", "XM10": "RWL"}
    found = {}
    for line in subckt_lines(text, name):
        fields = line.split()
        if fields and fields[0] in gates:
            found[fields[0]] = line
    for device, gate in gates.items():
        if device not in found:
            raise MismatchError(f"{name}: no {device} to shift")
        if found[device].split()[2:3] != [gate]:
            raise MismatchError(f"{name}: {device} has no gate on {gate}: '{found[device]}'")
    first, last = subckt_span(text, name)
    lines = text.splitlines()
    moved = offset_copy(text, name, name, {"XM9": shifts["M9"], "XM10": shifts["M10"]}).splitlines()
    return "\n".join(lines[:first] + moved + lines[last + 1:]) + "\n"
