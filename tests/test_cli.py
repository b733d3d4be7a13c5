import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
FIRST = ROOT / "tests" / "cases" / "sizes_cell11t.json"
PERIPHERY = ROOT / "tests" / "cases" / "sizes_periphery.json"
PORTS = {"WL", "BL", "BLB", "RWL", "RBL", "VDDA", "VSS"}
INNER = {"Q", "QB", "N", "G8", "G9"}


def blemra(*arguments):
    return subprocess.run([sys.executable, "-m", "blemra", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300, env={**__import__("os").environ, "PYTHONPATH": str(ROOT)})


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    found = set()
    for index in layout.layer_indexes():
        found |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    return top.name, found


@pytest.fixture
def sizes(tmp_path):
    def make(change):
        data = json.loads(FIRST.read_text())
        change(data)
        path = tmp_path / "sizes.json"
        path.write_text(json.dumps(data))
        return path
    return make


def test_cell_draws_a_labelled_gds_and_its_netlist(tmp_path):
    out = tmp_path / "cell11t.gds"
    done = blemra("cell", "cell11t", "--sizes", FIRST, "-o", out)
    assert done.returncode == 0, done.stderr
    name, found = labels(out)
    assert name == "cell11t"
    assert PORTS | INNER <= found
    assert (tmp_path / "spice" / "cell11t.spice").read_text().count("sg13_lv_") == 11


@pytest.mark.parametrize("change, message", [
    (lambda data: data["width_um"].update(M9=0.505), "not a multiple of 10 nm"),
    (lambda data: data["width_um"].pop("M5_M6"), "missing M5_M6"),
])
def test_bad_sizes_stop_before_anything_is_written(tmp_path, sizes, change, message):
    out = tmp_path / "cell11t.gds"
    out.write_bytes(b"earlier layout")
    done = blemra("cell", "cell11t", "--sizes", sizes(change), "-o", out)
    assert done.returncode != 0
    assert message in done.stderr and done.stderr.startswith("error:")
    assert out.read_bytes() == b"earlier layout"
    assert not (tmp_path / "spice").exists()


def test_garbled_and_missing_sizes(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "cell11t", "width_um": ')
    for path, message in ((garbled, "not valid JSON"), (tmp_path / "none.json", "can't read")):
        done = blemra("cell", "cell11t", "--sizes", path, "-o", tmp_path / "x.gds")
        assert done.returncode != 0 and message in done.stderr
        assert not (tmp_path / "x.gds").exists()


def test_unknown_cell_and_bad_output(tmp_path):
    assert blemra("cell", "nocell", "--sizes", FIRST, "-o", tmp_path / "x.gds").returncode == 2
    done = blemra("cell", "cell11t", "--sizes", FIRST, "-o", tmp_path / "x.oas")
    assert done.returncode != 0 and ".gds" in done.stderr


# ARRAY
ARRAY_PORTS = {f"{bus}[{index}]" for bus in ("WL", "RWL", "BL", "BLB", "RBL") for index in range(8)} | {"VDDA", "VSS"}


def one_error_line(done):
    return done.returncode != 0 and done.stderr.startswith("error:") and done.stderr.strip().count("\n") == 0


def test_array_draws_the_core_and_its_netlist(tmp_path):
    out = tmp_path / "core8x8.gds"
    done = blemra("array", "cell11t", "--rows", 8, "--cols", 8, "-o", out)
    assert done.returncode == 0, done.stderr
    name, found = labels(out)
    assert name == "core8x8" and found == ARRAY_PORTS
    layout = db.Layout()
    layout.read(str(out))
    assert sum(1 for inst in layout.cell("core8x8").each_inst() if inst.cell.name == "cell11t") == 64
    text = (tmp_path / "spice" / "core8x8.spice").read_text()
    assert sum(line.startswith("Xr") and line.endswith(" cell11t") for line in text.splitlines()) == 64
    assert "from schematic/cell11t.spice and tests/cases/sizes_cell11t.json;" in text


@pytest.mark.parametrize("arguments, message", [
    (["nocell", "--rows", 8, "--cols", 8], "no array of 'nocell'"),
    (["cell11t", "--rows", 16, "--cols", 8], "16 rows by 8 columns is not built"),
    (["cell11t", "--rows", 8, "--cols", 4], "8 rows by 4 columns is not built"),
    (["cell11t", "--rows", "eight", "--cols", 8], "invalid int value"),
    (["cell11t", "--rows", 8, "--cols", 8, "--footer"], "unrecognized arguments: --footer"),
    (["cell11t", "--rows", 8, "--cols", 8, "--header", "--ports", "all"], "unrecognized arguments: --ports all"),
    (["cell11t", "--rows", 8, "--cols", 8, "--periphery", PERIPHERY], "only --header draws"),
])
def test_array_refusals_leave_the_gds_alone(tmp_path, arguments, message):
    out = tmp_path / "core8x8.gds"
    out.write_bytes(b"earlier layout")
    done = blemra("array", *arguments, "-o", out)
    assert one_error_line(done) and message in done.stderr, done.stderr
    assert out.read_bytes() == b"earlier layout"
    assert not (tmp_path / "spice").exists()


@pytest.mark.parametrize("change, message", [
    (lambda data: data["width_um"].update(M9=0.505), "not a multiple of 10 nm"),
    (lambda data: data.update(cell="nocell"), "not 'cell11t'"),
])
def test_array_bad_sizes_leave_the_gds_alone(tmp_path, sizes, change, message):
    out = tmp_path / "core8x8.gds"
    out.write_bytes(b"earlier layout")
    done = blemra("array", "cell11t", "--rows", 8, "--cols", 8, "--sizes", sizes(change), "-o", out)
    assert one_error_line(done) and message in done.stderr, done.stderr
    assert out.read_bytes() == b"earlier layout"


def test_array_garbled_sizes(tmp_path):
    out = tmp_path / "core8x8.gds"
    out.write_bytes(b"earlier layout")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "cell11t", "width_um": ')
    done = blemra("array", "cell11t", "--rows", 8, "--cols", 8, "--sizes", garbled, "-o", out)
    assert one_error_line(done) and "not valid JSON" in done.stderr
    assert out.read_bytes() == b"earlier layout"


def test_array_output_must_be_gds(tmp_path):
    done = blemra("array", "cell11t", "--rows", 8, "--cols", 8, "-o", tmp_path / "core8x8.oas")
    assert one_error_line(done) and ".gds" in done.stderr
    assert not list(tmp_path.iterdir())


# THE TILE'S PERIPHERY SIZES
def periphery_file(tmp_path, change):
    data = json.loads(PERIPHERY.read_text())
    change(data)
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("pswitch"), "hold no pswitch object"),
    (lambda data: data.pop("colper"), "hold no colper object"),
    (lambda data: data["colper"].pop("KEEPER_L"), "missing KEEPER_L"),
    (lambda data: data["pswitch"].update(HEADER=1.005), "not a multiple of 10 nm"),
    (lambda data: data["colper"].update(PRECHARGE=2.5), "outside 0.15 to 2.0 um"),
    (lambda data: data.update(cell="cell11t"), "not 'periphery'"),
])
def test_header_without_the_periphery_sizes_leaves_the_gds_alone(tmp_path, change, message):
    out = tmp_path / "arr8x8.gds"
    out.write_bytes(b"earlier layout")
    done = blemra("array", "cell11t", "--rows", 8, "--cols", 8, "--header", "--periphery",
                  periphery_file(tmp_path, change), "-o", out)
    assert one_error_line(done) and message in done.stderr, done.stderr
    assert out.read_bytes() == b"earlier layout"
    assert not (tmp_path / "spice").exists()


def test_header_with_a_missing_or_garbled_periphery_file(tmp_path):
    out = tmp_path / "arr8x8.gds"
    out.write_bytes(b"earlier layout")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "periphery", "colper": ')
    for path, message in ((garbled, "not valid JSON"), (tmp_path / "none.json", "can't read")):
        done = blemra("array", "cell11t", "--rows", 8, "--cols", 8, "--header", "--periphery", path, "-o", out)
        assert one_error_line(done) and message in done.stderr, done.stderr
        assert out.read_bytes() == b"earlier layout"


@pytest.mark.parametrize("cell, change, message", [
    ("colper", lambda data: data.pop("colper"), "hold no colper object"),
    ("pswitch", lambda data: data["pswitch"].update(RETENTION="wide"), "not a number of um"),
])
def test_periphery_cells_refuse_bad_sizes(tmp_path, cell, change, message):
    out = tmp_path / f"{cell}.gds"
    out.write_bytes(b"earlier layout")
    done = blemra("cell", cell, "--periphery", periphery_file(tmp_path, change), "-o", out)
    assert one_error_line(done) and message in done.stderr, done.stderr
    assert out.read_bytes() == b"earlier layout"
