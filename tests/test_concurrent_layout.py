import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNS = 8
SOURCES = ("blemra", "schematic", "tests/cases/sizes_cell11t.json")


def copy_tree(target):
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, target / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target / name)


def geometry(path):
    """Merged shapes of every layer and the labels of the flattened top cell, keyed by (layer, datatype)."""
    layout = db.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(top.begin_shapes_rec(index)).each())
        if not shapes.is_empty() or texts:
            found[(info.layer, info.datatype)] = (shapes, texts)
    return found


def same_geometry(first, second):
    if first.keys() != second.keys():
        return False
    return all((first[key][0] ^ second[key][0]).is_empty() and first[key][1] == second[key][1] for key in first)


COMMANDS = {
    "cell11t": ["cell", "cell11t", "--sizes", "tests/cases/sizes_cell11t.json", "-o", "build/cell11t.gds"],
    "core8x8": ["array", "cell11t", "--rows", "8", "--cols", "8", "--sizes", "tests/cases/sizes_cell11t.json",
                "-o", "build/core8x8.gds"],
}


@pytest.mark.parametrize("name", COMMANDS)
def test_eight_generator_runs_at_once(tmp_path, name):
    # The runs start together, so that the kit registers its PCell library in all of them at the same time.
    copies = [tmp_path / f"copy{index}" for index in range(RUNS)]
    runs = []
    for copy in copies:
        copy_tree(copy)
        command = [sys.executable, "-m", "blemra", *COMMANDS[name]]
        runs.append(subprocess.Popen(command, cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                                     stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
    results = [run.communicate(timeout=600) for run in runs]

    failed = [f"run {index}: {stderr.strip()[-300:]}" for index, (run, (_, stderr)) in enumerate(zip(runs, results))
              if run.returncode != 0]
    assert not failed, "\n".join(failed)

    layouts = [geometry(copy / "build" / f"{name}.gds") for copy in copies]
    assert layouts[0], "the first layout holds no shapes"
    differing = [index for index in range(1, RUNS) if not same_geometry(layouts[0], layouts[index])]
    assert not differing, f"runs {differing} drew other geometry than run 0"


def test_geometry_comparison_sees_a_moved_shape(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    metal = layout.layer(8, 0)
    top.shapes(metal).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "a.gds"))
    top.shapes(metal).clear()
    top.shapes(metal).insert(db.Box(5, 0, 105, 100))
    layout.write(str(tmp_path / "b.gds"))
    assert same_geometry(geometry(tmp_path / "a.gds"), geometry(tmp_path / "a.gds"))
    assert not same_geometry(geometry(tmp_path / "a.gds"), geometry(tmp_path / "b.gds"))
