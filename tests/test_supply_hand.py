"""The pattern and wake benches' supply figures at tt_27 against a hand estimate built on a second simulation."""
import json
import math
import re
import sys
from pathlib import Path

import pytest

import deck
from blemra.checks import pex_compare

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "studies"))
import wake_bisect  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "build" / "arr8x8.gds"
SLEEP = ROOT / "benches" / "sleep.sp"
FREQUENCY = 10e3
VRET = 0.6
SETTLED = 0.02  # the benches' entry and wake end 20 mV from the rail
# SLEEP falling to GH through 0.6 V in the extracted pswitch at tt_27 (benches/studies/pswitch_edges.md)
GATE_DELAY_NS = 0.323

pytestmark = pytest.mark.signoff_figures

AC_CONTROL = f""".control
set num_threads=1
optran 1 1 1 0 10u 0
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_vdda_ff = abs(imag(i(vvret))) / (2 * pi * {FREQUENCY:g}) * 1e15
echo "c_vdda_ff = $&c_vdda_ff"
.endc
.end
"""

FINGER = """finger: one header finger on, 0.3 V across it
Vs S 0 {vdd}
Vg G 0 0
Vd D 0 {vdd - 0.3}
Xfinger D G S S sg13_lv_pmos w=HEADERu l=LENGTHu ng=1
.control
set num_threads=1
op
let finger_ohm = 0.3 / abs(i(vd))
echo "finger_ohm = $&finger_ohm"
.endc
.end
"""


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply_hand")
    netlist, = deck.extracted(folder, "arr8x8")
    return folder, netlist


@pytest.fixture(scope="module")
def capacitance(tile):
    """VDDA's whole capacitance in F, devices and the storage nodes that follow it included, from a small-signal
    run of the sleeping tile driven from VRET at 10 kHz, far below the retention switch's RC corner."""
    folder, netlist = tile
    text = SLEEP.read_text()
    body = text[:text.index(".control")]
    if body.count("Vvret VRET 0 {vret}") != 1:
        raise deck.DeckError(f"{SLEEP}: no line 'Vvret VRET 0 {{vret}}' to drive")
    bench = folder / "vdda_ac.sp"
    bench.write_text(deck.flat_nodes(body.replace("Vvret VRET 0 {vret}", "Vvret VRET 0 {vret} ac 1") + AC_CONTROL))
    return deck.run(bench, netlist, folder / "ac")["c_vdda_ff"] * 1e-15


@pytest.fixture(scope="module")
def header_ohm(tile):
    folder, _ = tile
    sizes = json.loads((ROOT / "tests" / "cases" / "sizes_periphery.json").read_text())
    bench = folder / "finger.sp"
    bench.write_text(FINGER.replace("HEADER", str(sizes["pswitch"]["HEADER"])).replace("LENGTH",
                                                                                     str(sizes["length_um"])))
    empty = folder / "no_cells.spice"
    empty.write_text("")
    fingers = len(re.findall(r"(?m)^XMhead\d+ ", (ROOT / "schematic" / "pswitch.spice").read_text()))
    assert fingers == 8
    return deck.run(bench, empty, folder / "finger")["finger_ohm"] / fingers


def test_entry_charge(capacitance):
    """The charge into VRET on entry is the capacitance times VDDA's fall from where the retention switch
    closes to VRET + 20 mV."""
    figures = deck.signoff_figures("pattern", "tt_27", TILE, log="post.log")
    step = figures["vdda_close_mv"] * 1e-3 - VRET - SETTLED
    hand = capacitance * step * 1e15
    assert figures["vret_entry_fc"] / hand == pytest.approx(1, abs=0.2), (figures["vret_entry_fc"], hand)


def test_extracted_wire_capacitance_alone_falls_short(tile, capacitance):
    """The extraction's own VDDA capacitance leaves out the devices and the storage nodes, so it explains
    under half of the whole (the finding recorded in doc/arr8x8.md)."""
    _, netlist = tile
    wire = pex_compare.totals(netlist, ["vdda"])["vdda"]
    assert wire / capacitance < 0.5


def test_switch_bench_carries_the_tile_capacitance(tile):
    _, netlist = tile
    wire = pex_compare.totals(netlist, ["vdda"])["vdda"]
    match = re.search(r"(?m)^Cvdda VDDA 0 (\S+)f$", (ROOT / "benches" / "switch.sp").read_text())
    assert match, "benches/switch.sp has no Cvdda line in fF"
    assert float(match[1]) * 1e-15 == pytest.approx(wire, rel=0.01)


def test_vdda_returns_as_an_rc(capacitance, header_ohm):
    """SLEEP falling to VDDA within 20 mV of VDD: the gate delay, then the header's eight fingers charging the
    whole VDDA capacitance from VRET."""
    figures = deck.signoff_figures("wake", "tt_27", TILE, log="post.log")
    tau = header_ohm * capacitance
    hand = GATE_DELAY_NS + tau * math.log((1.2 - VRET) / SETTLED) * 1e9
    assert figures["vdda_up_ns"] / hand == pytest.approx(1, abs=0.25), (figures["vdda_up_ns"], hand)


def bisected_first_read(corner):
    """first_read_ns of one corner in the wake table that make wake committed to doc/arr8x8.md."""
    text = (ROOT / "doc" / "arr8x8.md").read_text()
    begin, end = text.find(wake_bisect.BEGIN), text.find(wake_bisect.END)
    assert 0 <= begin < end, "doc/arr8x8.md has no wake table"
    match = re.search(rf"(?m)^\| {corner} \| [\d.]+ \| ([\d.]+) \|", text[begin:end])
    assert match, f"doc/arr8x8.md has no wake table row for {corner}"
    return float(match[1])


def test_first_read_against_hand(capacitance, header_ohm):
    """make wake's first read at tt_27 is VDDA's return, then the 0.9 ns precharge and the 5 ns read window
    (the read bench's read time), and the figure signoff judges at the datasheet's wake time is no sooner."""
    tau = header_ohm * capacitance
    hand = GATE_DELAY_NS + tau * math.log((1.2 - VRET) / SETTLED) * 1e9 + 0.9 + 5.0
    bisected = bisected_first_read("tt_27")
    assert bisected / hand == pytest.approx(1, abs=0.1), (bisected, hand)
    figures = deck.signoff_figures("wake", "tt_27", TILE, log="post.log")
    assert figures["first_read_ns"] >= bisected
