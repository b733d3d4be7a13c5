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
