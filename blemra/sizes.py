import json
import math
from pathlib import Path

GRID_UM = 0.01
MIN_WIDTH_UM = 0.15
MAX_WIDTH_UM = 2.0  # the sizing range, which the cell generator must draw clean
LENGTH_UM = 0.13

WIDTHS = {
    "cell11t": ("M1_M3", "M2_M4", "M5_M6", "M7", "M10", "M8", "M9", "M11"),
}

# THE PERIPHERY
# The column periphery and the supply switch take fixed sizes from a file of their own, since the sizing study
# sizes the bitcell alone. Each part's names are the placeholders of its schematic template.
PERIPHERY = {
    "colper": ("DRIVER_P", "DRIVER_N", "PRECHARGE", "SENSE_P", "SENSE_N", "KEEPER_W", "KEEPER_L", "OUT_P", "OUT_N"),
    "pswitch": ("INV_P", "INV_N", "NAND_H_P", "NAND_H_N", "NAND_R_P", "NAND_R_N", "DELAY_P", "DELAY_N", "HEADER",
                "RETENTION"),
}
LENGTHS = {"KEEPER_L"}  # gate lengths, the rest are widths
MAX_LENGTH_UM = 5.0


class SizesError(ValueError):
    pass


def on_grid(value, grid=GRID_UM):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def header(data, cell, where):
    """The checks that every sizes file shares: an object, for this cell, at this release's length."""
    if not isinstance(data, dict):
        raise SizesError(f"{where}: expected a JSON object, found {type(data).__name__}")
    if data.get("cell") != cell:
        raise SizesError(f"{where}: the file is for cell {data.get('cell')!r}, not {cell!r}")
    length = data.get("length_um")
    if not isinstance(length, (int, float)) or isinstance(length, bool) or not math.isclose(length, LENGTH_UM):
        raise SizesError(f"{where}: length_um must be {LENGTH_UM} for this release, found {length!r}")


def exactly(values, wanted, what, where):
    missing = [name for name in wanted if name not in values]
    unknown = [name for name in values if name not in wanted]
    if missing or unknown:
        raise SizesError(f"{where}: {what} must hold exactly {', '.join(wanted)}"
                         + (f"; missing {', '.join(missing)}" if missing else "")
                         + (f"; unknown {', '.join(unknown)}" if unknown else ""))


def check(data, cell, where="sizes"):
    """The widths and length of a parsed sizes file, or SizesError saying what is wrong."""
    if cell not in WIDTHS:
        raise SizesError(f"{where}: no cell {cell!r}; known cells are {', '.join(WIDTHS)}")
    header(data, cell, where)
    widths = data.get("width_um")
    if not isinstance(widths, dict):
        raise SizesError(f"{where}: width_um must be an object of widths in um")
    wanted = WIDTHS[cell]
    exactly(widths, wanted, "width_um", where)

    checked = {}
    for name in wanted:
        value = number(widths[name], f"width {name}", where)
        if not MIN_WIDTH_UM - 1e-9 <= value <= MAX_WIDTH_UM + 1e-9:
            raise SizesError(f"{where}: width {name} = {value} um lies outside the sizing range "
                             f"{MIN_WIDTH_UM} to {MAX_WIDTH_UM} um")
        if not on_grid(value):
            raise SizesError(f"{where}: width {name} = {value} um is not a multiple of {GRID_UM * 1000:.0f} nm "
                             "(the kit's PCell drops contacts on other widths under 0.3 um)")
        checked[name] = round(value, 3)
    return {"length_um": LENGTH_UM, "width_um": checked}


def number(value, name, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise SizesError(f"{where}: {name} is {value!r}, not a number of um")
    return value


def read(path, what):
    """The parsed JSON of a sizes file, or SizesError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: can't read the {what} ({error.strerror or error})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None


def load(path, cell):
    return check(read(path, "sizes file"), cell, str(path))


def check_periphery(data, parts, where="periphery sizes"):
    """The lengths and widths of the named parts of a parsed periphery sizes file, or SizesError."""
    header(data, "periphery", where)
    checked = {"length_um": LENGTH_UM}
    for part in parts:
        if part not in PERIPHERY:
            raise SizesError(f"{where}: no periphery part {part!r}; the parts are {', '.join(PERIPHERY)}")
        values = data.get(part)
        if not isinstance(values, dict):
            raise SizesError(f"{where}: the periphery's sizes hold no {part} object")
        wanted = PERIPHERY[part]
        exactly(values, wanted, part, where)
        sizes = {}
        for name in wanted:
            value = number(values[name], f"{part} {name}", where)
            low, high = (LENGTH_UM, MAX_LENGTH_UM) if name in LENGTHS else (MIN_WIDTH_UM, MAX_WIDTH_UM)
            if not low - 1e-9 <= value <= high + 1e-9:
                raise SizesError(f"{where}: {part} {name} = {value} um lies outside {low} to {high} um")
            if not on_grid(value):
                raise SizesError(f"{where}: {part} {name} = {value} um is not a multiple of {GRID_UM * 1000:.0f} nm")
            sizes[name] = round(value, 3)
        checked[part] = sizes
    return checked


def load_periphery(path, parts=tuple(PERIPHERY)):
    return check_periphery(read(path, "periphery's sizes file"), parts, str(path))
