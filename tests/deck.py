import os
import re
import subprocess
import sys
from pathlib import Path

from blemra import spice

ROOT = Path(__file__).resolve().parents[1]
DeckError = spice.RunError


def compose(deck, cells, corner="tt", temp=27, vdd=1.2, params=None):
    """A runnable deck in the form signoff gives it, as blemra size composes it."""
    return spice.compose(deck, cells, corner, temp, vdd, params=params)


def figures(text):
    """Every 'name = number' line, the last value of a name winning; a value that is no number is an error."""
    return spice.figures(text, "the output")


def run(deck, cells, folder, corner="tt", temp=27, vdd=1.2, params=None):
    """Run a bench deck once in its own folder with one ngspice thread, and return its figures."""
    return spice.simulate(deck, cells, folder, corner, temp, vdd, params=params)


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


def flat_nodes(text):
    """xdut.xr0c0.q of the schematic is xdut.xr0c0_q in the flat extraction, as signoff renames it."""
    return re.sub(r"(?i)(?<![\w.])(xdut\.)((?:x[\w\[\]]*\.)+)", lambda match: match[1] + match[2].replace(".", "_"),
                  text)
