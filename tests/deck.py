import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class DeckError(Exception):
    pass


def compose(deck, cells, corner="tt", temp=27, vdd=1.2, params=None):
    """A runnable deck in the form signoff gives it: models, temperature, vdd and cells ahead of the body.

    The bench's own title line stays first, as ngspice takes the first line as the title.
    """
    lines = Path(deck).read_text().splitlines()
    header = [
        f".lib {MODELS / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    header += [f".param {name}={value}" for name, value in (params or {}).items()]
    header.append(f".include {Path(cells).resolve()}")
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def figures(text):
    """Every 'name = number' line, the last value of a name winning."""
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def run(deck, cells, folder, **corner):
    """Run a bench deck once in its own folder with one ngspice thread, and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, cells, **corner))
    spiceinit = (MODELS / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited {result.returncode} in {folder}")
    return figures(result.stdout)


def post(script, folder, vdd=1.2):
    """Run a bench's post script on a run folder, as signoff does, and return its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(Path(folder).resolve()), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result, figures(result.stdout)


def schematic_cells():
    """The schematic netlist of the committed sizes, which `make layouts` writes."""
    path = ROOT / "build" / "spice" / "cell11t.spice"
    if not path.is_file():
        raise DeckError(f"{path} is missing: run make layouts first")
    return path
