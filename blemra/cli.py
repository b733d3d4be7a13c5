import argparse
import contextlib
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from blemra import netlist, sizes, tech
from blemra.cells import NAMES

ROOT = Path(__file__).resolve().parent.parent


def kit_klayout():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("error: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(root, tech.KIT, "libs.tech", "klayout")
    if not folder.is_dir():
        raise SystemExit(f"error: {folder} does not exist, so the kit's PCells can't be loaded")
    return folder


@contextlib.contextmanager
def kit_environment():
    """The environment of a klayout run that loads the kit's PCells, with a temporary folder of its own.

    While it registers SG13_dev, the kit writes each preprocessed device module to a fixed name in the
    temporary folder and imports it from there, so klayout runs that share the folder overwrite each other's
    modules and lose the library. The folder is removed when the run ends.
    """
    with tempfile.TemporaryDirectory(prefix="blemra-klayout-") as private:
        yield dict(os.environ, KLAYOUT_PATH=str(kit_klayout()), TMPDIR=private)


def draw_cell(cell, sizes_path, out):
    """Run the layout generator under klayout, which alone registers the kit's PCell library."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("error: klayout is not on PATH")
    command = [klayout, "-zz", "-r", str(ROOT / "blemra" / "layout_main.py"), "-rd", f"root={ROOT}",
               "-rd", f"cell={cell}", "-rd", f"sizes={Path(sizes_path).resolve()}", "-rd", f"out={Path(out).resolve()}"]
    with kit_environment() as environment:
        done = subprocess.run(command, env=environment, capture_output=True, text=True)
    if done.returncode != 0 or not Path(out).is_file():
        message = (done.stderr or done.stdout).strip() or f"klayout exited {done.returncode}"
        raise SystemExit(message if message.startswith("error:") else f"error: the layout generator failed:\n{message}")


def command_cell(arguments):
    out = Path(arguments.output)
    if out.suffix.lower() != ".gds":
        raise SystemExit(f"error: the output must be a .gds file, not {out}")
    try:
        sizes.load(arguments.sizes, arguments.cell)
    except sizes.SizesError as error:
        raise SystemExit(f"error: {error}")

    out.parent.mkdir(parents=True, exist_ok=True)
    spice = Path(arguments.netlist) if arguments.netlist else out.parent / "spice" / f"{arguments.cell}.spice"
    draw_cell(arguments.cell, arguments.sizes, out)
    netlist.write(arguments.cell, arguments.sizes, spice)
    print(f"wrote {out} and {spice}")


def parser():
    top = argparse.ArgumentParser(prog="blemra", description="Layout primitives and a decoupled-read 11T SRAM on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="draw a cell's layout and write its schematic netlist")
    cell.add_argument("cell", choices=NAMES)
    cell.add_argument("--sizes", required=True, help="sizes file (JSON)")
    cell.add_argument("-o", "--output", required=True, help="GDS file to write")
    cell.add_argument("--netlist", help="schematic netlist to write (default: spice/CELL.spice beside the GDS)")
    cell.set_defaults(run=command_cell)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    arguments.run(arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main())
