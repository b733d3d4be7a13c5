import argparse
import contextlib
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from blemra import array, netlist, sizes, tech
from blemra.cells import INPUTS, NAMES
from blemra.checks import coverage, pex_compare

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff", "sram11t.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SIZES = ROOT / "tests" / "cases" / "sizes_cell11t.json"
PERIPHERY = ROOT / "tests" / "cases" / "sizes_periphery.json"
STUDY = ROOT / "build" / "size"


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


class Parser(argparse.ArgumentParser):
    def error(self, message):
        """One line starting 'error:', as every other refusal of the command prints."""
        self.exit(2, f"error: {self.prog}: {message}\n")


def draw_cell(cell, sizes_path, out, rows=None, cols=None, periphery=None):
    """Run the layout generator under klayout, which alone registers the kit's PCell library."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise SystemExit("error: klayout is not on PATH")
    command = [klayout, "-zz", "-r", str(ROOT / "blemra" / "layout_main.py"), "-rd", f"root={ROOT}",
               "-rd", f"cell={cell}", "-rd", f"out={Path(out).resolve()}"]
    if sizes_path is not None:
        command += ["-rd", f"sizes={Path(sizes_path).resolve()}"]
    if rows is not None:
        command += ["-rd", f"rows={rows}", "-rd", f"cols={cols}"]
    if periphery is not None:
        command += ["-rd", f"periphery={Path(periphery).resolve()}"]
    with kit_environment() as environment:
        done = subprocess.run(command, env=environment, capture_output=True, text=True)
    if done.returncode != 0 or not Path(out).is_file():
        message = (done.stderr or done.stdout).strip() or f"klayout exited {done.returncode}"
        raise SystemExit(message if message.startswith("error:") else f"error: the layout generator failed:\n{message}")


def checked_inputs(output, sizes_path, cell, periphery_path=None, parts=()):
    """The output path, once it names a GDS file and the sizes files load; nothing is written before.

    sizes_path is the bitcell's sizes file, or None for a cell that does not follow the bitcell's pitch;
    parts names the periphery cells whose sizes periphery_path must hold.
    """
    out = Path(output)
    if out.suffix.lower() != ".gds":
        raise SystemExit(f"error: the output must be a .gds file, not {out}")
    try:
        if sizes_path is not None:
            sizes.load(sizes_path, cell)
        if parts:
            sizes.load_periphery(periphery_path, parts)
    except sizes.SizesError as error:
        raise SystemExit(f"error: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    return out


def command_cell(arguments):
    pitch, parts = INPUTS[arguments.cell]
    sizes_path = arguments.sizes if pitch else None
    out = checked_inputs(arguments.output, sizes_path, "cell11t", arguments.periphery, parts)
    spice = Path(arguments.netlist) if arguments.netlist else out.parent / "spice" / f"{arguments.cell}.spice"
    draw_cell(arguments.cell, sizes_path, out, periphery=arguments.periphery if parts else None)
    netlist.write(arguments.cell, arguments.sizes, spice, arguments.periphery)
    print(f"wrote {out} and {spice}")


def command_array(arguments):
    refused = array.supported(arguments.cell, arguments.rows, arguments.cols)
    if refused:
        raise SystemExit(f"error: {refused}")
    sizes_path = arguments.sizes or SIZES
    if arguments.periphery is not None and not arguments.header:
        raise SystemExit("error: --periphery sizes the column periphery and the supply switch, which only --header draws")
    parts = ("colper", "pswitch") if arguments.header else ()
    out = checked_inputs(arguments.output, sizes_path, arguments.cell, arguments.periphery or PERIPHERY, parts)

    name = array.name(arguments.rows, arguments.cols, arguments.header)
    spice = Path(arguments.netlist) if arguments.netlist else out.parent / "spice" / f"{name}.spice"
    if arguments.header:
        periphery = arguments.periphery or PERIPHERY
        draw_cell(arguments.cell, sizes_path, out, arguments.rows, arguments.cols, periphery)
        netlist.write_tile(arguments.cell, sizes_path, periphery, arguments.rows, arguments.cols, name, spice)
    else:
        draw_cell(arguments.cell, sizes_path, out, arguments.rows, arguments.cols)
        netlist.write_array(arguments.cell, sizes_path, arguments.rows, arguments.cols, name, spice)
    print(f"wrote {out} ({name}) and {spice}")


def read_config(path):
    """Benches, corners and rows of a sign-off configuration and the files it includes."""
    merged = {"bench": [], "corner": [], "spec": []}
    pending = [Path(path)]
    while pending:
        current = pending.pop()
        try:
            with open(ROOT / current, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise SystemExit(f"error: the configuration {current} does not exist")
        except tomllib.TOMLDecodeError as error:
            raise SystemExit(f"error: the configuration {current} can't be read: {error}")
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for key in merged:
            merged[key] += data.get(key, [])
    return merged


def bench_command(arguments):
    """The signoff sim command line for a bench at one corner, or exit 2 on a name the configuration lacks."""
    config = read_config(arguments.config)
    benches = [bench["name"] for bench in config["bench"]]
    if arguments.bench not in benches:
        print(f"error: no bench named '{arguments.bench}' in {arguments.config}; "
              f"the benches are {', '.join(benches)}", file=sys.stderr)
        raise SystemExit(2)

    corners = [corner for corner in config["corner"]
               if corner.get("process") == arguments.corner and corner.get("temp") == arguments.temp]
    if len(corners) != 1:
        known = sorted({corner.get("temp") for corner in config["corner"] if corner.get("process") == arguments.corner})
        print(f"error: no corner at {arguments.corner} and {arguments.temp} C in {arguments.config}; "
              f"the temperatures at {arguments.corner} are {', '.join(map(str, known))} C", file=sys.stderr)
        raise SystemExit(2)

    command = ["signoff", "sim", str(arguments.config), arguments.bench, "--corner", corners[0]["name"]]
    if not arguments.extracted:
        command.append("--schematic")

    # A bench whose rows all set one supply (the leakage row's 0.6 V) runs there unless told otherwise.
    supplies = {row.get("at", {}).get("vdd") for row in config["spec"]
                if row.get("figure", "").startswith(f"{arguments.bench}.")}
    vdd = arguments.vdd
    if vdd is not None and not 0 < vdd <= 2 * max(corner.get("vdd", 0) for corner in config["corner"]):
        print(f"error: --vdd {vdd} V is outside 0 to twice the highest corner supply", file=sys.stderr)
        raise SystemExit(2)
    if vdd is None and len(supplies) == 1 and None not in supplies:
        vdd = supplies.pop()
    if vdd is not None:
        command += ["--at", f"vdd={vdd}"]
    return command


def command_bench(arguments):
    command = bench_command(arguments)
    if shutil.which(command[0]) is None:
        raise SystemExit("error: signoff is not on PATH")
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


def command_size(arguments):
    try:
        from blemra.size import study
    except ImportError as error:
        raise SystemExit(f"error: blemra size needs {error.name}, which make installs into .venv; "
                         "run it as .venv/bin/python -m blemra size or make size")

    if arguments.cell != study.CELL:
        raise SystemExit(f"error: blemra size sizes {study.CELL} only, not {arguments.cell}")
    processes = [name.strip() for name in arguments.corners.split(",")]
    wrong = [name for name in processes if name not in PROCESSES]
    if wrong or len(set(processes)) != len(processes):
        raise SystemExit(f"error: --corners takes distinct process corners from {','.join(PROCESSES)}, "
                         f"not {arguments.corners}")
    try:
        temps = [int(value) for value in arguments.temps.split(",")]
    except ValueError:
        raise SystemExit(f"error: --temps takes whole degrees C separated by commas, not {arguments.temps}")
    if len(set(temps)) != len(temps):
        raise SystemExit(f"error: --temps names a temperature twice: {arguments.temps}")
    for name, value, least in (("--trials", arguments.trials, 1), ("--seed", arguments.seed, 0),
                               ("--jobs", arguments.jobs, 1)):
        if value < least:
            raise SystemExit(f"error: {name} must be at least {least}, not {value}")
    out = Path(arguments.out)
    if out.suffix != ".json":
        raise SystemExit(f"error: the sizes file must be a .json file, not {out}")

    folder = Path(arguments.study)
    if folder.exists() and not folder.is_dir():
        raise SystemExit(f"error: --study names a folder for the study, and {folder} is a file")

    command = (f"blemra size {arguments.cell} --corners {','.join(processes)} "
               f"--temps {','.join(map(str, temps))} --trials {arguments.trials} --seed {arguments.seed}")
    if out.resolve() != SIZES.resolve():
        command += f" --out {arguments.out}"
    settings = study.Settings(processes, temps, arguments.trials, arguments.seed, out, arguments.jobs, command,
                              folder)
    try:
        written = study.main(settings)
    except study.SizeError as error:
        raise SystemExit(f"error: {error}")
    print(f"wrote {written}")


def command_pex(arguments):
    nets = tuple(name.strip() for name in arguments.nets.split(",") if name.strip())
    if not 0 < arguments.limit < 100:
        raise SystemExit(f"error: --limit is a percentage between 0 and 100, not {arguments.limit}")
    try:
        rows = pex_compare.compare(arguments.magic, arguments.kpex, nets, arguments.limit)
    except pex_compare.NetlistError as error:
        raise SystemExit(f"error: {error}")
    print("\n".join(pex_compare.report(rows, arguments.limit)))


def command_coverage(arguments):
    try:
        lines, passed = coverage.main(arguments.gds, arguments.cell)
    except coverage.CoverageError as error:
        raise SystemExit(f"error: {error}")
    print("\n".join(lines))
    return 0 if passed else 1


def parser():
    top = Parser(prog="blemra", description="Layout primitives and a decoupled-read 11T SRAM on IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="draw a cell's layout and write its schematic netlist")
    cell.add_argument("cell", choices=NAMES)
    cell.add_argument("--sizes", default=str(SIZES.relative_to(ROOT)),
                      help="the bitcell's sizes file (JSON), which sets cell11t and the pitch of colper "
                           "(default tests/cases/sizes_cell11t.json)")
    cell.add_argument("--periphery", default=str(PERIPHERY.relative_to(ROOT)),
                      help="the periphery's sizes file (JSON) for colper and pswitch "
                           "(default tests/cases/sizes_periphery.json)")
    cell.add_argument("-o", "--output", required=True, help="GDS file to write")
    cell.add_argument("--netlist", help="schematic netlist to write (default: spice/CELL.spice beside the GDS)")
    cell.set_defaults(run=command_cell)

    tile = commands.add_parser("array", help="draw an array of a cell with strap columns and guard ring, and its netlist")
    tile.add_argument("cell", help="cell to tile (cell11t)")
    tile.add_argument("--rows", required=True, type=int, help="rows (8 in this release)")
    tile.add_argument("--cols", required=True, type=int, help="columns (8 in this release)")
    tile.add_argument("--sizes", help="sizes file (JSON; default tests/cases/sizes_cell11t.json)")
    tile.add_argument("--header", action="store_true",
                      help="draw the tile arr8x8: the core with a colper under each column and the supply switch")
    tile.add_argument("--periphery", help="the periphery's sizes file for --header "
                                          "(JSON; default tests/cases/sizes_periphery.json)")
    tile.add_argument("-o", "--output", required=True, help="GDS file to write")
    tile.add_argument("--netlist", help="schematic netlist to write (default: spice/coreRxC.spice, or "
                                        "spice/arrRxC.spice with --header, beside the GDS)")
    tile.set_defaults(run=command_array)

    bench = commands.add_parser("bench", help="run a signoff bench at one corner and print its figures")
    bench.add_argument("bench", help="bench name in the configuration (snm, write, drv, leak, disturb)")
    bench.add_argument("--corner", required=True, choices=PROCESSES, help="process corner")
    bench.add_argument("--temp", required=True, type=int, help="temperature in C")
    bench.add_argument("--extracted", action="store_true", help="simulate the extracted netlist, not the schematic")
    bench.add_argument("--vdd", type=float, help="supply in V (default: the corner's, or the one its rows set)")
    bench.add_argument("--config", type=Path, default=CONFIG, help=f"sign-off configuration (default {CONFIG})")
    bench.set_defaults(run=command_bench)

    size = commands.add_parser("size", help="size a cell by an Optuna study over batch ngspice")
    size.add_argument("cell", help="cell to size (cell11t)")
    size.add_argument("--corners", required=True, help="process corners, such as tt,ss,ff,sf,fs")
    size.add_argument("--temps", required=True, help="temperatures in C, such as -40,27,125")
    size.add_argument("--trials", required=True, type=int, help="complete trials to reach")
    size.add_argument("--seed", required=True, type=int, help="sampler seed")
    size.add_argument("--out", default=str(SIZES.relative_to(ROOT)), help="sizes file to write")
    size.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                      help="ngspice runs at a time (default nproc)")
    size.add_argument("--study", default=str(STUDY.relative_to(ROOT)),
                      help=f"folder that keeps the study and its runs (default {STUDY.relative_to(ROOT)})")
    size.set_defaults(run=command_size)

    check = commands.add_parser("coverage", help="check the guard rings and strap continuity of a built layout")
    check.add_argument("gds", help="the layout (build/CELL.gds)")
    check.add_argument("--cell", help="the cell to check (default: the file's one top cell)")
    check.set_defaults(run=command_coverage)

    pex = commands.add_parser("pex", help="compare each net's total capacitance in Magic's and kpex's extraction")
    pex.add_argument("magic", help="Magic's flat netlist (build/extracted/arr8x8.spice)")
    pex.add_argument("kpex", help="kpex's netlist of the same cell")
    pex.add_argument("--nets", default=",".join(pex_compare.NETS),
                     help="nets to compare, separated by commas (default RBL[0] to RBL[7] and BL[0])")
    pex.add_argument("--limit", type=float, default=pex_compare.LIMIT,
                     help="largest difference that passes, in %% of Magic's figure (default 20)")
    pex.set_defaults(run=command_pex)
    return top


def main(argv=None):
    # argparse reads "-40,27,125" as an option, so a value after --temps is joined to it
    argv = list(sys.argv[1:] if argv is None else argv)
    for index, value in enumerate(argv[:-1]):
        if value == "--temps":
            argv[index:index + 2] = [f"--temps={argv[index + 1]}"]
            break
    arguments = parser().parse_args(argv)
    return arguments.run(arguments) or 0


if __name__ == "__main__":
    sys.exit(main())
