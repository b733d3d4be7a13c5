import json

import pytest

from blemra import sizes

FIRST = "tests/cases/sizes_cell11t.json"


def write(tmp_path, data, name="sizes.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


@pytest.fixture
def good():
    return json.loads((sizes.Path(__file__).parent / "cases" / "sizes_cell11t.json").read_text())


def test_first_sizes_load():
    checked = sizes.load(FIRST, "cell11t")
    assert checked["width_um"]["M2_M4"] == 0.40
    assert checked["length_um"] == 0.13


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="can't read"):
        sizes.load(tmp_path / "none.json", "cell11t")


def test_garbled_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="not valid JSON"):
        sizes.load(write(tmp_path, '{"cell": "cell11t", "width_um": {'), "cell11t")


@pytest.mark.parametrize("width, fails", [(0.155, True), (0.151, True), (0.16, False), (1.995, True)])
def test_grid(tmp_path, good, width, fails):
    good["width_um"]["M9"] = width
    path = write(tmp_path, good)
    if fails:
        with pytest.raises(sizes.SizesError, match="M9 = .* not a multiple of 10 nm"):
            sizes.load(path, "cell11t")
    else:
        assert sizes.load(path, "cell11t")["width_um"]["M9"] == width


@pytest.mark.parametrize("width", [0.15, 2.0])
def test_range_limits_load(tmp_path, good, width):
    for name in good["width_um"]:
        good["width_um"][name] = width
    assert set(sizes.load(write(tmp_path, good), "cell11t")["width_um"].values()) == {width}


@pytest.mark.parametrize("width", [0.14, 2.01])
def test_just_past_the_range_is_refused(tmp_path, good, width):
    good["width_um"]["M11"] = width
    with pytest.raises(sizes.SizesError, match=rf"M11 = {width} um lies outside the sizing range 0.15 to 2.0 um"):
        sizes.load(write(tmp_path, good), "cell11t")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["width_um"].pop("M11"), "missing M11"),
    (lambda data: data["width_um"].update(M12=0.3), "unknown M12"),
    (lambda data: data["width_um"].update(M7="0.15"), "not a number"),
    (lambda data: data["width_um"].update(M7=True), "not a number"),
    (lambda data: data.update(cell="cell6t"), "not 'cell11t'"),
    (lambda data: data.update(length_um=0.15), "length_um"),
    (lambda data: data.update(width_um=[0.15]), "object of widths"),
])
def test_bad_fields(tmp_path, good, change, message):
    change(good)
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(write(tmp_path, good), "cell11t")


def test_not_an_object(tmp_path):
    with pytest.raises(sizes.SizesError, match="JSON object"):
        sizes.load(write(tmp_path, "[1, 2]"), "cell11t")


def test_unknown_cell():
    with pytest.raises(sizes.SizesError, match="no cell"):
        sizes.load(FIRST, "nocell")
