import math
import os

import numpy as np


class WrdataError(Exception):
    pass


def read_columns(path, names, min_points):
    """Columns of an ngspice wrdata file (wr_singlescale and wr_vecnames set), by name, as arrays."""
    if not os.path.isfile(path):
        raise WrdataError(f"{path}: missing")
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except UnicodeDecodeError:
        raise WrdataError(f"{path}: not a text file")
    if not lines:
        raise WrdataError(f"{path}: empty")

    header = lines[0].split()
    for name in names:
        if name not in header:
            raise WrdataError(f"{path}: no column {name} in the header '{lines[0].strip()}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a row of numbers: '{line.strip()}'")
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: expected {len(header)} finite numbers: '{line.strip()}'")
        rows.append(values)
    if len(rows) < min_points:
        raise WrdataError(f"{path}: {len(rows)} points, at least {min_points} needed")

    table = np.array(rows)
    return [table[:, header.index(name)] for name in names]


def read_table(path, names, min_points):
    """read_columns as a dict by name, refused unless the column time rises at every sample."""
    data = dict(zip(names, read_columns(path, names, min_points)))
    if np.any(np.diff(data["time"]) <= 0):
        raise WrdataError(f"{path}: time does not rise")
    return data


def print_figures(lines, messages=()):
    """The messages, then each figure as 'name = value', the form that signoff reads from a post script."""
    for message in messages:
        print(message)
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def run_folder():
    """The run folder and supply that signoff gives a post script, from SIGNOFF_DIR and SIGNOFF_VDD."""
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        raise WrdataError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        return folder, float(supply)
    except ValueError:
        raise WrdataError(f"SIGNOFF_VDD is not a number: '{supply}'")
