import re
import tomllib
from pathlib import Path

import pytest

import deck
from blemra import netlist, sizes

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sleep.sp"
PIECES = ROOT / "tests" / "cases" / "sleep" / "pieces.sp"
CASES = ROOT / "tests" / "cases" / "sleep"
CONFIG = ROOT / "signoff" / "sram11t.toml"
PERIPHERY = ROOT / "tests" / "cases" / "sizes_periphery.json"
TILE = ROOT / "build" / "arr8x8.gds"
FIGURES = {"vdda_mv", "vdda_offset_mv", "sleep_current_na", "vdd_sleep_na", "vret_sleep_na", "data_errors",
           "rbl_lost"}
ROWS = COLUMNS = 8
DIN = 0xAA  # the word on DIN[7:0] in the bench
VRET = 0.6

# The schematic agrees with the sum of its pieces within 0.5 % at tt_27. The extracted tile may differ from its
# extracted pieces where neighbours share diffusion, and the VRET share is the cells' draw less the header's, which
# magnifies an error in either, so 15 % is allowed. A factor of 2, the two shares swapped (3.15 against 2.15 nA on
# the present sizes) or a VRET share of the wrong sign lies far outside it.
AGREEMENT = 0.15

STAND_IN = {"gap": 0, "r_load": "600meg", "r_vdd": "1.2g", "r_header": "1e15", "i_back": 0,
            "odd_row": -1, "odd_col": -1, "odd_level": 0, "dout_level": 1}


# PATTERN

def stored(row, column):
    return (row + column) % 2


def din(column):
    return DIN >> column & 1


def statements(path):
    """The deck's lines with continuations joined."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def test_deck_holds_the_stated_pattern():
    lines = statements(BENCH)
    starts = dict(re.findall(r"v\((xdut\.xr\d+c\d+\.qb?)\)=(\S+)", " ".join(line for line in lines
                                                                             if line.startswith(".nodeset"))))
    lists = [line.split()[2:] for line in lines if line.strip().startswith("foreach node xdut.")]
    assert len(lists) == 2
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell = f"xdut.xr{row}c{column}"
            high, low = ("{vret}", "0") if stored(row, column) else ("0", "{vret}")
            assert (starts[f"{cell}.q"], starts[f"{cell}.qb"]) == (high, low)
            assert f"{cell}.q" in lists[stored(row, column)]
    assert len(starts) == 2 * ROWS * COLUMNS
    assert len(lists[0]) + len(lists[1]) == ROWS * COLUMNS

    # the tile's DIN[7:0] in port order
    instance = next(line for line in lines if line.startswith("Xdut ")).split()
    ports = netlist.tile_ports(ROWS, COLUMNS)
    wired = dict(zip(ports, instance[1:-1]))
    assert len(instance) == len(ports) + 2
    for column in range(COLUMNS):
        assert wired[f"DIN[{column}]"] == ("ONE" if din(column) else "ZERO")


# STAND-IN TILES

def run_stand_in(folder, cells="rails.spice", **params):
    return deck.run(BENCH, CASES / cells, folder, params={**STAND_IN, **params})


def assert_refused(folder, message, cells="rails.spice", **params):
    with pytest.raises(deck.DeckError):
        run_stand_in(folder, cells, **params)
    assert message in (Path(folder) / "run.log").read_text()


def row_max(name, figure):
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == name]
    assert len(rows) == 1 and rows[0]["figure"] == figure
    return rows[0]["max"]


def offset_row():
    return row_max("sleep_offset", "sleep.vdda_offset_mv")


def data_row():
    return row_max("sleep_data", "sleep.data_errors")


@pytest.mark.parametrize("gap, offset_mv, within", [
    (0.019, 19, True), (-0.019, 19, True),
    (0.021, 21, False), (-0.021, 21, False),
])
def test_offset_either_side(tmp_path, gap, offset_mv, within):
    figures = run_stand_in(tmp_path, gap=gap)
    assert set(figures) == FIGURES
    assert figures["vdda_mv"] == pytest.approx((VRET + gap) * 1e3, abs=1e-3)
    assert figures["vdda_offset_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert (figures["vdda_offset_mv"] <= offset_row()) == within


@pytest.mark.parametrize("r_vdd, r_load, vdd_na, vret_na", [
    ("1.2g", "200meg", 1, 3),
    ("400meg", "600meg", 3, 1),
])
def test_each_supply_share(tmp_path, r_vdd, r_load, vdd_na, vret_na):
    # 1.2 V across r_vdd and 0.6 V across r_load
    figures = run_stand_in(tmp_path, r_vdd=r_vdd, r_load=r_load)
    assert figures["vdd_sleep_na"] == pytest.approx(vdd_na, abs=1e-4)
    assert figures["vret_sleep_na"] == pytest.approx(vret_na, abs=1e-4)
    assert figures["sleep_current_na"] == pytest.approx(vdd_na + vret_na, abs=1e-4)


def vret_row():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == "sleep_vret"]
    assert len(rows) == 1 and rows[0]["figure"] == "sleep.vret_sleep_na" and "max" not in rows[0]
    return rows[0]["min"]


def test_header_leak_makes_vret_sink(tmp_path):
    # 3 nA leaks from VDD into VDDA through 200 Mohm and the load takes 1 nA, so VRET takes back 2 nA; the
    # sleep current is what VDD delivers, not the 2 nA that the signed sum gives
    figures = run_stand_in(tmp_path, r_header="200meg")
    assert figures["vdd_sleep_na"] == pytest.approx(4, abs=1e-4)
    assert figures["vret_sleep_na"] == pytest.approx(-2, abs=1e-4)
    assert figures["sleep_current_na"] == pytest.approx(4, abs=1e-4)
    assert figures["vret_sleep_na"] < vret_row()


def test_current_pushed_into_vdd_makes_vdd_sink(tmp_path):
    # 3 nA pushed into VDD against the 1 nA of its load, so VDD takes back 2 nA and only VRET's 1 nA counts
    figures = run_stand_in(tmp_path, i_back="3n")
    assert figures["vdd_sleep_na"] == pytest.approx(-2, abs=1e-4)
    assert figures["vret_sleep_na"] == pytest.approx(1, abs=1e-4)
    assert figures["sleep_current_na"] == pytest.approx(1, abs=1e-4)
    assert figures["vret_sleep_na"] >= vret_row()


@pytest.mark.parametrize("r_header, vret_na, sources", [
    ("600.6006meg", 0.001, True),   # the header brings 0.999 nA of the load's 1 nA
    ("599.4006meg", -0.001, False),  # the header brings 1.001 nA
])
def test_vret_either_side_of_zero(tmp_path, r_header, vret_na, sources):
    figures = run_stand_in(tmp_path, r_header=r_header)
    assert figures["vret_sleep_na"] == pytest.approx(vret_na, abs=2e-5)
    assert figures["sleep_current_na"] == pytest.approx(figures["vdd_sleep_na"] + max(vret_na, 0), abs=2e-5)
    assert (figures["vret_sleep_na"] >= vret_row()) == sources


@pytest.mark.parametrize("row, column, level, held", [
    (3, 5, 0.09, True), (3, 5, 0.11, False),  # a stored 0
    (3, 4, 0.91, True), (3, 4, 0.89, False),  # a stored 1
])
def test_latch_off_its_rail(tmp_path, row, column, level, held):
    figures = run_stand_in(tmp_path, odd_row=row, odd_col=column, odd_level=level)
    assert set(figures) == FIGURES
    assert figures["data_errors"] == (0 if held else 1)
    assert (figures["data_errors"] <= data_row()) == held


@pytest.mark.parametrize("level, high", [(0.91, True), (0.89, False)])
def test_dout_off_its_rail(tmp_path, level, high):
    figures = run_stand_in(tmp_path, dout_level=level)
    assert set(figures) == FIGURES
    assert figures["rbl_lost"] == (0 if high else 1)
    assert (figures["rbl_lost"] <= row_max("sleep_rbl", "sleep.rbl_lost")) == high


# BAD INPUT

def test_no_operating_point(tmp_path):
    # VDDA has no DC path, so Newton, gmin and source stepping fail, and the transient fallback is off
    assert_refused(tmp_path, "sleep: no operating point", cells="floating.spice")
    assert not FIGURES & set(deck.figures((tmp_path / "run.log").read_text()))


def test_garbled_netlist(tmp_path):
    assert_refused(tmp_path, "Mismatch of .subckt ... .ends", cells="garbled.spice")
    assert not FIGURES & set(deck.figures((tmp_path / "run.log").read_text()))


def test_missing_netlist(tmp_path):
    assert_refused(tmp_path, "Could not find include file", cells="absent.spice")
    assert not FIGURES & set(deck.figures((tmp_path / "run.log").read_text()))


def test_missing_supply_current(tmp_path):
    # VRET fed by a source of another name, so the bench finds no current for it
    bench = tmp_path / "sleep_renamed.sp"
    text = BENCH.read_text()
    assert text.count("\nVvret VRET 0 {vret}\n") == 1
    bench.write_text(text.replace("\nVvret VRET 0 {vret}\n", "\nVretention VRET 0 {vret}\n"))
    with pytest.raises(deck.DeckError):
        deck.run(bench, CASES / "rails.spice", tmp_path / "run", params=STAND_IN)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "sleep: a supply current is missing" in log
    assert not {"sleep_current_na", "vdd_sleep_na", "vret_sleep_na"} & set(deck.figures(log))


# SECOND METHOD

def test_flat_nodes():
    assert deck.flat_nodes("v(xdut.xr7c0.qb) v(xdut.xsw.gh) v(xdut.vdda) v(xdut.rbl[3])") == \
        "v(xdut.xr7c0_qb) v(xdut.xsw_gh) v(xdut.vdda) v(xdut.rbl[3])"


def header_size():
    """One header finger's width and length in um, and the number of fingers."""
    periphery = sizes.load_periphery(PERIPHERY)
    fingers = len(re.findall(r"(?m)^XMhead\d+ VDDA GH VDD VDD ", (ROOT / "schematic" / "pswitch.spice").read_text()))
    return periphery["pswitch"]["HEADER"], periphery["length_um"], fingers


def sums(pieces):
    """What the tile's supplies deliver, in nA, from its pieces, by the pattern of the bench.

    Each cell draws from VDDA, from its RBL (which the keeper feeds from VDD) and from whichever bitline its
    driver holds at VDD. The header's off current flows from VDD into VDDA and is spent in the cells, so it
    moves current from VRET to VDD and leaves the total alone. The switch alone, with VRET tied to VDDA,
    draws its header's current and its gates' from VDD.
    """
    _, _, fingers = header_size()
    vdd = vret = 0.0
    for row in range(ROWS):
        for column in range(COLUMNS):
            case = f"cell_q{stored(row, column)}_din{din(column)}"
            high = "bl" if din(column) else "blb"
            vdd += pieces[f"{case}_{high}_na"] + pieces[f"{case}_rbl_na"]
            vret += pieces[f"{case}_vdda_na"]
    vdd += sum(pieces[f"colper_din{din(column)}_vdd_na"] for column in range(COLUMNS))
    vdd += pieces["switch_vdd_na"]
    vret -= fingers * pieces["finger_na"]
    return {"vdd_sleep_na": vdd, "vret_sleep_na": vret, "sleep_current_na": max(vdd, 0) + max(vret, 0)}


# The tile's figures are those of signoff run's sleep bench at tt_27, so make test runs these after it; the
# pieces are simulated here, from the same extraction.
@pytest.fixture(scope="module")
def tile_at_tt_27(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    figures = deck.signoff_figures("sleep", "tt_27", TILE)
    needed = deck.extracted(folder / "extracted", "cell11t", "colper", "pswitch")
    pieces_netlist = folder / "pieces.spice"
    pieces_netlist.write_text("\n".join(path.read_text() for path in needed))
    width, length, _ = header_size()
    params = {"vdda_level": figures["vdda_mv"] / 1e3, "w_header": f"{width}u", "l_header": f"{length}u"}
    pieces = deck.run(PIECES, pieces_netlist, folder / "pieces", params=params)
    return figures, pieces


@pytest.mark.signoff_figures
def test_tile_at_tt_27(tile_at_tt_27):
    figures, _ = tile_at_tt_27
    assert set(figures) == FIGURES
    assert figures["vdda_offset_mv"] <= offset_row()
    assert figures["data_errors"] == 0 and figures["rbl_lost"] == 0


@pytest.mark.signoff_figures
def test_pieces_hold_their_data(tile_at_tt_27):
    figures, pieces = tile_at_tt_27
    for din_level in (0, 1):
        assert pieces[f"cell_q0_din{din_level}_q_mv"] < 0.1 * figures["vdda_mv"]
        assert pieces[f"cell_q1_din{din_level}_q_mv"] > 0.9 * figures["vdda_mv"]


@pytest.mark.signoff_figures
@pytest.mark.parametrize("figure", ["vdd_sleep_na", "vret_sleep_na", "sleep_current_na"])
def test_tile_against_its_pieces(tile_at_tt_27, figure):
    figures, pieces = tile_at_tt_27
    expected = sums(pieces)[figure]
    assert expected > 0
    assert figures[figure] == pytest.approx(expected, rel=AGREEMENT)
