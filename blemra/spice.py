import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class RunError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise RunError(f"{folder / 'models' / 'cornerMOSlv.lib'} does not exist")
    return folder


def compose(deck, cells, process, temp, vdd, seed=None, params=None):
    """The deck with models, temperature, supply, parameters and cells ahead of its body, as signoff composes it.

    A seed selects the kit's mismatch library and that sample. The deck's title line stays first.
    """
    lines = Path(deck).read_text().splitlines()
    library = f"mos_{process}" if seed is None else f"mos_{process}_mismatch"
    header = [f".lib {kit_models() / 'models' / 'cornerMOSlv.lib'} {library}"]
    if seed is not None:
        header.append(f".option seed={seed}")
    header += [f".temp {temp}", f".param vdd={vdd}"]
    header += [f".param {name}={value}" for name, value in (params or {}).items()]
    header.append(f".include {Path(cells).resolve()}")
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def figures(text, where):
    """Every 'name = number' line of a run's output. A value that is not a finite number is an error."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise RunError(f"{where}: figure {name} is not a number: '{line.strip()}'") from None
        if not math.isfinite(number):
            raise RunError(f"{where}: figure {name} is {value}")
        values[name] = number
    return values


def simulate(deck, cells, folder, process, temp, vdd, seed=None, params=None, post=None):
    """Run a deck once in its own folder with one ngspice thread, then its post script; return every figure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(deck, cells, process, temp, vdd, seed, params))
    init = (kit_models() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"ngspice exited {done.returncode} in {folder}")
    found = figures(done.stdout, folder / "run.log")

    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_VDD=str(vdd))
        done = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunError(f"{post} exited {done.returncode} in {folder}: {done.stderr.strip()}")
        found.update(figures(done.stdout, folder / "post.log"))
    return found
