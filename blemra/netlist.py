# Nothing here is shared with the layout generators, so that LVS compares two independent descriptions.

import re
from pathlib import Path
from string import Template

from blemra import sizes

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "schematic"


def substitute(cell, length, values):
    """The template of cell with its length and sizes in um filled in."""
    template = (TEMPLATES / f"{cell}.spice").read_text()
    filled = {"LENGTH": f"{length:g}"}
    filled.update({name: f"{value:g}" for name, value in values.items()})
    try:
        text = Template(template).substitute(filled)
    except KeyError as error:
        raise sizes.SizesError(f"schematic/{cell}.spice needs {error.args[0]}, which the sizes do not give") from None
    left = re.findall(r"\$\{?\w+", text)
    if left:
        raise sizes.SizesError(f"schematic/{cell}.spice still holds {', '.join(left)} after substitution")
    return text


def render(cell, checked):
    """The bitcell's netlist from a checked sizes file, or a periphery cell's from checked periphery sizes."""
    if cell in sizes.PERIPHERY:
        return substitute(cell, checked["length_um"], checked[cell])
    return substitute(cell, checked["length_um"], checked["width_um"])


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write_text(text, out, origin):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    title, rest = text.split("\n", 1)
    partial.write_text(f"{title}\n* {origin}; do not edit.\n{rest}")
    partial.replace(out)
    return out


def write(cell, sizes_path, out, periphery_path=None):
    """The netlist of one cell: cell11t from its sizes file, colper and pswitch from the periphery's."""
    if cell in sizes.PERIPHERY:
        text = render(cell, sizes.load_periphery(periphery_path, (cell,)))
        source = periphery_path
    else:
        text = render(cell, sizes.load(sizes_path, cell))
        source = sizes_path
    return write_text(text, out, f"Written by blemra/netlist.py from schematic/{cell}.spice and {shown(source)}")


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
    return write_text(text, out, f"Typed out by blemra/netlist.py from schematic/{cell}.spice and {shown(sizes_path)}")


# THE TILE
# The core's cells, one colper under each column and the supply switch. VDDA, BL, BLB and RBL are inner nets.
def tile_ports(rows, cols):
    ports = [f"{bus}[{index}]" for bus in ROW_BUSES for index in reversed(range(rows))]
    ports += [f"DIN[{index}]" for index in reversed(range(cols))] + ["PRE_N"]
    ports += [f"DOUT[{index}]" for index in reversed(range(cols))]
    return ports + ["SLEEP", "VDD", "VRET", "VSS"]


def render_tile(cell, checked, periphery, rows, cols, name):
    core = render_array(cell, checked, rows, cols, "core")
    body = core.split("\n", 1)[1]
    cell_part, core_part = body.split("\n.subckt core ", 1)
    cells = [line for line in core_part.splitlines()[1:] if line.startswith("X")]
    parts = [render(part, periphery).split("\n", 1)[1].strip() for part in ("colper", "pswitch")]
    lines = [f"* {name}: {rows} rows by {cols} columns of {cell}, a colper under each column and the supply switch",
             cell_part.strip(), "", *[part + "\n" for part in parts],
             f".subckt {name} {' '.join(tile_ports(rows, cols))}", *cells]
    for col in range(cols):
        lines.append(f"Xp{col} DIN[{col}] DOUT[{col}] PRE_N BL[{col}] BLB[{col}] RBL[{col}] VDD VSS colper")
    lines += ["Xsw SLEEP VDD VRET VDDA VSS pswitch", f".ends {name}"]
    return "\n".join(lines) + "\n"


def write_tile(cell, sizes_path, periphery_path, rows, cols, name, out):
    text = render_tile(cell, sizes.load(sizes_path, cell), sizes.load_periphery(periphery_path), rows, cols, name)
    return write_text(text, out, f"Typed out by blemra/netlist.py from schematic/{cell}.spice, schematic/colper.spice, "
                                 f"schematic/pswitch.spice, {shown(sizes_path)} and {shown(periphery_path)}")
