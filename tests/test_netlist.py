import json
import re

import pytest

from blemra import netlist, sizes

FIRST = "tests/cases/sizes_cell11t.json"
DEVICES = {"M1": "M1_M3", "M3": "M1_M3", "M2": "M2_M4", "M4": "M2_M4", "M5": "M5_M6", "M6": "M5_M6",
           "M7": "M7", "M10": "M10", "M8": "M8", "M9": "M9", "M11": "M11"}


def devices(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"X(M\d+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=(\S+)u l=(\S+)u ng=1$", line)
        if match:
            name, drain, gate, source, body, model, width, length = match.groups()
            found[name] = dict(pins=(drain, gate, source, body), model=model, width=float(width), length=float(length))
    return found


def test_every_device_takes_its_width(tmp_path):
    widths = {"M1_M3": 0.2, "M2_M4": 0.45, "M5_M6": 0.31, "M7": 0.17, "M10": 0.18, "M8": 0.36, "M9": 0.52, "M11": 0.61}
    data = json.loads(open(FIRST).read())
    data["width_um"] = widths
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    found = devices(netlist.render("cell11t", sizes.load(path, "cell11t")))
    assert set(found) == set(DEVICES)
    for name, key in DEVICES.items():
        assert found[name]["width"] == widths[key], name
        assert found[name]["length"] == 0.13


def test_connections_follow_the_architecture():
    found = devices(netlist.render("cell11t", sizes.load(FIRST, "cell11t")))
    assert found["M1"]["pins"] == ("Q", "QB", "VDDA", "VDDA") and found["M1"]["model"] == "sg13_lv_pmos"
    assert found["M3"]["pins"] == ("QB", "Q", "VDDA", "VDDA")
    assert found["M2"]["pins"] == ("Q", "QB", "VSS", "VSS")
    assert found["M5"]["pins"] == ("BL", "WL", "Q", "VSS")
    assert found["M7"]["pins"] == ("Q", "RWL", "G8", "VSS")
    assert found["M10"]["pins"] == ("QB", "RWL", "G9", "VSS")
    assert found["M8"]["pins"] == ("VDDA", "G8", "N", "VSS")
    assert found["M9"]["pins"] == ("N", "G9", "VSS", "VSS")
    assert found["M11"]["pins"] == ("RBL", "RWL", "N", "VSS")


def test_written_file_says_it_is_generated(tmp_path):
    out = netlist.write("cell11t", FIRST, tmp_path / "spice" / "cell11t.spice")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* cell11t")
    assert "Written by blemra/netlist.py" in lines[1]
    assert any(line.startswith(".subckt cell11t WL BL BLB RWL RBL VDDA VSS") for line in lines)


def test_bad_sizes_write_nothing(tmp_path):
    out = tmp_path / "cell11t.spice"
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    with pytest.raises(sizes.SizesError):
        netlist.write("cell11t", bad, out)
    assert not out.exists()


def test_leftover_placeholder_fails(tmp_path, monkeypatch):
    (tmp_path / "cell11t.spice").write_text("* t\nXM1 a b c d sg13_lv_nmos w=${M1_M3}u l=${LENGTH}u ng=1 $${EXTRA}\n")
    monkeypatch.setattr(netlist, "TEMPLATES", tmp_path)
    with pytest.raises(sizes.SizesError, match="still holds"):
        netlist.render("cell11t", sizes.load(FIRST, "cell11t"))


# ARRAYS
def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xr")]


def test_core_places_every_cell_on_its_row_and_column_buses(tmp_path):
    out = netlist.write_array("cell11t", FIRST, 8, 8, "core8x8", tmp_path / "core8x8.spice")
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* core8x8") and "Typed out by blemra/netlist.py" in lines[1]
    header = next(line for line in lines if line.startswith(".subckt core8x8")).split()[2:]
    assert header == netlist.array_ports(8, 8) and len(header) == 42
    assert header[:2] == ["WL[7]", "WL[6]"] and header[-2:] == ["VDDA", "VSS"]

    placed = instances(text)
    assert len(placed) == 64
    by_name = {fields[0]: fields[1:] for fields in placed}
    # cell11t's ports are WL BL BLB RWL RBL VDDA VSS
    assert by_name["Xr2c5"] == ["WL[2]", "BL[5]", "BLB[5]", "RWL[2]", "RBL[5]", "VDDA", "VSS", "cell11t"]
    assert by_name["Xr5c2"] == ["WL[5]", "BL[2]", "BLB[2]", "RWL[5]", "RBL[2]", "VDDA", "VSS", "cell11t"]
    # the cell subcircuit comes with the array, once, with its widths
    assert text.count(".subckt cell11t ") == 1 and len(devices(text)) == 11


def test_array_refuses_a_template_with_other_ports(tmp_path, monkeypatch):
    (tmp_path / "cell11t.spice").write_text("* t\n.subckt cell11t WL BL RWL RBL VDDA VSS\n.ends cell11t\n")
    monkeypatch.setattr(netlist, "TEMPLATES", tmp_path)
    with pytest.raises(sizes.SizesError, match="has ports"):
        netlist.render_array("cell11t", sizes.load(FIRST, "cell11t"), 8, 8, "core8x8")
