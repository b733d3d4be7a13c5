# Nothing here is shared with the layout generators, so that LVS compares two independent descriptions.

import re
from pathlib import Path
from string import Template

from blemra import sizes

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "schematic"


def render(cell, checked):
    template = (TEMPLATES / f"{cell}.spice").read_text()
    values = {"LENGTH": f"{checked['length_um']:g}"}
    values.update({name: f"{width:g}" for name, width in checked["width_um"].items()})
    text = Template(template).substitute(values)
    left = re.findall(r"\$\{?\w+", text)
    if left:
        raise sizes.SizesError(f"schematic/{cell}.spice still holds {', '.join(left)} after substitution")
    return text


def write(cell, sizes_path, out):
    text = render(cell, sizes.load(sizes_path, cell))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    title, rest = text.split("\n", 1)
    partial.write_text(f"{title}\n* Written by blemra/netlist.py from schematic/{cell}.spice and {sizes_path}; do not edit.\n{rest}")
    partial.replace(out)
    return out


# ARRAYS
# The array netlist repeats the cell's template subcircuit once per place. Its bus names follow the port table
# of the tile, and the layout's labels are not read.
ROW_BUSES = ("WL", "RWL")
COLUMN_BUSES = ("BL", "BLB", "RBL")


def array_ports(rows, cols):
    ports = [f"{bus}[{index}]" for bus in ROW_BUSES for index in reversed(range(rows))]
    ports += [f"{bus}[{index}]" for bus in COLUMN_BUSES for index in reversed(range(cols))]
    return ports + ["VDDA", "VSS"]


def render_array(cell, checked, rows, cols, name):
    text = render(cell, checked)
    title, body = text.split("\n", 1)
    header = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", body, re.MULTILINE)
    if header is None:
        raise sizes.SizesError(f"schematic/{cell}.spice has no .subckt {cell} line")
    cell_ports = header.group(1).split()
    known = set(ROW_BUSES) | set(COLUMN_BUSES) | {"VDDA", "VSS"}
    if set(cell_ports) != known:
        raise sizes.SizesError(f"schematic/{cell}.spice has ports {' '.join(cell_ports)}, not {' '.join(sorted(known))}")

    lines = [f"* {name}: {rows} rows by {cols} columns of {cell}", body.strip(), "",
             f".subckt {name} {' '.join(array_ports(rows, cols))}"]
    for row in range(rows):
        for col in range(cols):
            nets = [f"{port}[{row}]" if port in ROW_BUSES else f"{port}[{col}]" if port in COLUMN_BUSES else port
                    for port in cell_ports]
            lines.append(f"Xr{row}c{col} {' '.join(nets)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_array(cell, sizes_path, rows, cols, name, out):
    text = render_array(cell, sizes.load(sizes_path, cell), rows, cols, name)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    title, rest = text.split("\n", 1)
    shown = Path(sizes_path).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else sizes_path
    partial.write_text(f"{title}\n* Typed out by blemra/netlist.py from schematic/{cell}.spice and {shown}; "
                       f"do not edit.\n{rest}")
    partial.replace(out)
    return out
