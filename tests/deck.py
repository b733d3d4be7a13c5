import csv
import fcntl
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from blemra import spice

ROOT = Path(__file__).resolve().parents[1]
DeckError = spice.RunError
SIGNOFF_RUN = ROOT / "build" / "signoff" / "sram11t"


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


def extracted(folder, *cells):
    """signoff's flat extraction of each cell, copied into folder; the paths in the order asked.

    Tests run in parallel, and signoff extract rewrites build/extracted/CELL.spice and its own run folder, so one
    extraction runs at a time under a lock and every test simulates its own copy.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (ROOT / "build").mkdir(exist_ok=True)
    with open(ROOT / "build" / "extract.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["signoff", "extract", "signoff/sram11t.toml", *cells], cwd=ROOT, capture_output=True,
                              text=True, timeout=600)
        if done.returncode != 0:
            raise DeckError(f"signoff extract {' '.join(cells)} failed:\n{done.stdout}{done.stderr}")
        copies = []
        for cell in cells:
            source = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not source.is_file():
                raise DeckError(f"signoff extract has not written {source}")
            copies.append(Path(shutil.copy2(source, folder / f"{cell}.spice")))
    return copies


# FIGURES OF THE LAST SIGNOFF RUN
# Tests marked signoff_figures compare with what signoff run simulated on the built layouts, so that one CI does
# not simulate the same bench twice. make test runs them after signoff.

def signoff_output(path, layout):
    """A file that the last signoff run wrote, refused if missing or older than the layout it judged."""
    if not path.is_file():
        raise DeckError(f"{path} is missing: run make signoff first")
    if not layout.is_file() or path.stat().st_mtime < layout.stat().st_mtime:
        raise DeckError(f"{path} is older than {layout}, or {layout} is missing: run make signoff again")
    return path


def signoff_value(row, where, layout):
    """A row's figure at one corner on the extracted layout, from the last signoff run's spec/values.csv."""
    path = signoff_output(SIGNOFF_RUN / "spec" / "values.csv", layout)
    with open(path, newline="") as handle:
        found = [line for line in csv.DictReader(handle) if line["row"] == row and line["where"] == where]
    if len(found) != 1 or found[0]["netlist"] != "layout":
        raise DeckError(f"{path} holds {len(found)} figures of {row} at {where}, not one of the extracted layout")
    return float(found[0]["value"])


def signoff_figures(bench, corner, layout, log="run.log"):
    """Every figure that the last signoff run's bench printed at one corner, from its run's log, or from
    post.log for what its post script printed."""
    return figures(signoff_output(SIGNOFF_RUN / "spec" / bench / corner / log, layout).read_text())
