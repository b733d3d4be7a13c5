import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import deck
from blemra import cli
from blemra.checks import pex_compare

ROOT = Path(__file__).resolve().parents[1]


# SYNTHETIC NETLISTS

def magic_netlist(folder, figures):
    """Magic's form as signoff writes it: lower-case nets, values in F, each net split over two capacitors."""
    lines = ["* arr8x8, extracted by Magic", ".subckt arr8x8 RWL[0] VDD VSS",
             "X0 xr0c0_n RWL[0] rbl[0] VSS sg13_lv_nmos ad=0.1075p pd=1.34u as=0.1075p ps=1.34u w=0.25u l=0.13u"]
    for index, (net, femtofarads) in enumerate(figures.items()):
        name = net.lower()
        lines += [f"Cw{2 * index} VSS {name} {0.75 * femtofarads * 1e-15:.6e}",
                  f"Cw{2 * index + 1} {name} xr0c0_q {0.25 * femtofarads * 1e-15:.6e}"]
    path = folder / "magic.spice"
    path.write_text("\n".join([*lines, ".ends arr8x8", ""]))
    return path


def kpex_netlist(folder, figures):
    """kpex's form: label case, escaped '$' names, values with an f suffix and a continued port list."""
    lines = ["*** Extraction Engine: KPEX/2.5D", ".SUBCKT arr8x8 RWL[0] VDD VSS", "+ \\$10.Q \\$1.SENSE",
             "X$1 \\$10.N RWL[0] RBL[0] VSS sg13_lv_nmos w=2.5e-07 l=1.3e-07"]
    for index, (net, femtofarads) in enumerate(figures.items()):
        lines += [f"Cext_{2 * index} {net} VSUBS {0.6 * femtofarads:.6g}f",
                  f"Cext_{2 * index + 1} \\$10.Q {net} {0.4 * femtofarads:.6g}f"]
    path = folder / "kpex.spice"
    path.write_text("\n".join([*lines, ".ENDS", ""]))
    return path


def run(folder, magic, kpex, nets):
    return pex_compare.compare(magic_netlist(folder, magic), kpex_netlist(folder, kpex), nets)


def refused(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    message = str(stop.value.code)
    assert message.startswith("error:")
    return message


# NAMES

@pytest.mark.parametrize("name, expected", [
    ("rbl[0]", "RBL[0]"), ("RBL[0]", "RBL[0]"), ("rbl<0>", "RBL[0]"), ("\\$10.Q", "$10_Q"),
    ("xr0c0/q", "XR0C0_Q"), ("xr0c0_q", "XR0C0_Q"),
])
def test_canonical(name, expected):
    assert pex_compare.canonical(name) == expected


def test_totals_take_coupling_and_skip_a_net_on_itself(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text("C1 rbl[0] VSS 1f\nC2 BL[0] rbl[0] 2f\nC3 RBL[0] VDD 5f\n")
    with pytest.raises(pex_compare.NetlistError, match="more than one way"):
        pex_compare.totals(path, ["RBL[0]"])
    path.write_text("C1 rbl[0] VSS 1f\nC2 bl[0] rbl[0] 2f\nC3 rbl[0] rbl[0] 5f\nC4 bl[0] VSS 4e-15\n")
    totals = pex_compare.totals(path, ["RBL[0]", "BL[0]"])
    assert totals["RBL[0]"] == pytest.approx(3e-15)
    assert totals["BL[0]"] == pytest.approx(6e-15)


# LIMIT

@pytest.mark.parametrize("ratio, within", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_limit_both_ways(tmp_path, ratio, within):
    [(net, magic, kpex, difference, verdict)] = run(tmp_path, {"RBL[0]": 10.0}, {"RBL[0]": 10.0 * ratio}, ["RBL[0]"])
    assert (net, magic, kpex) == ("RBL[0]", pytest.approx(10.0), pytest.approx(10.0 * ratio))
    assert difference == pytest.approx((ratio - 1) * 100)
    assert verdict is within


@pytest.mark.parametrize("nets", [["RBL[0]", "BL[0]"], ["BL[0]", "RBL[0]"]])
def test_worst_in_either_order(tmp_path, nets):
    rows = run(tmp_path, {"RBL[0]": 10.0, "BL[0]": 10.0}, {"RBL[0]": 10.5, "BL[0]": 7.5}, nets)
    assert pex_compare.worst(rows)[0] == "BL[0]"
    lines = pex_compare.report(rows)
    assert lines[-1] == "summary: 2 nets, 1 pass, 1 miss against 20 %; worst BL[0] at -25.0 %"
    assert all("Magic" in line and "kpex 2.5D" in line for line in lines[:-1])


def test_command_prints_a_miss_and_exits_0(tmp_path, capsys):
    magic = magic_netlist(tmp_path, {"RBL[0]": 10.0})
    kpex = kpex_netlist(tmp_path, {"RBL[0]": 13.0})
    assert cli.main(["pex", str(magic), str(kpex), "--nets", "RBL[0]"]) == 0
    first, summary = capsys.readouterr().out.splitlines()
    assert first.split() == ["RBL[0]", "Magic", "10.000", "fF", "kpex", "2.5D", "13.000", "fF", "+30.0", "%", "miss"]
    assert summary.startswith("summary: 1 nets, 0 pass, 1 miss")


# REFUSALS

def test_missing_file(tmp_path, capsys):
    kpex = kpex_netlist(tmp_path, {"RBL[0]": 10.0})
    assert "does not exist" in refused(["pex", str(tmp_path / "absent.spice"), str(kpex)], capsys)
    magic = magic_netlist(tmp_path, {"RBL[0]": 10.0})
    assert "does not exist" in refused(["pex", str(magic), str(tmp_path / "absent.spice")], capsys)


@pytest.mark.parametrize("magic_nets, kpex_nets", [(["RBL[0]"], ["RBL[0]", "BL[0]"]),
                                                    (["RBL[0]", "BL[0]"], ["RBL[0]"])])
def test_missing_net(tmp_path, capsys, magic_nets, kpex_nets):
    magic = magic_netlist(tmp_path, dict.fromkeys(magic_nets, 10.0))
    kpex = kpex_netlist(tmp_path, dict.fromkeys(kpex_nets, 10.0))
    assert "no capacitor on BL[0]" in refused(["pex", str(magic), str(kpex), "--nets", "RBL[0],BL[0]"], capsys)


@pytest.mark.parametrize("line", ["Cw9 rbl[0] VSS 1.2e-15x", "Cw9 rbl[0] VSS", "1e-15 rbl[0] VSS"])
def test_garbled_line(tmp_path, capsys, line):
    magic = magic_netlist(tmp_path, {"RBL[0]": 10.0})
    magic.write_text(magic.read_text().replace(".ends", f"{line}\n.ends"))
    kpex = kpex_netlist(tmp_path, {"RBL[0]": 10.0})
    assert "can't read" in refused(["pex", str(magic), str(kpex), "--nets", "RBL[0]"], capsys)


def test_error_line_and_exit_code(tmp_path):
    done = subprocess.run([sys.executable, "-m", "blemra", "pex", str(tmp_path / "a.spice"), str(tmp_path / "b.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("error:")


# HAND FIGURE
# RBL[0]'s wiring in build/arr8x8.gds (blemra.checks.wiring), and the kit's coefficients from
# libs.tech/magic/ihp-sg13g2-extract.tech, nominal variant, in aF/um2 and aF/um.
TILE = ROOT / "build" / "arr8x8.gds"
SHAPES = {"Metal1": (1.438, 19.42), "Metal2": (1.996, 21.68), "Metal3": (11.189, 112.29)}  # um2, um
SUBSTRATE = {"Metal1": (35.015, 39.585), "Metal2": (18.180, 34.798), "Metal3": (11.994, 31.352)}
SIDEWALL = (37.679, -0.045)  # Metal3 to Metal3, c * run / (spacing + offset)

# Metal3 of other nets beside RBL[0]'s line, as measured: (run, spacing) in um
BESIDE = sorted([(52.77, 2.105), (52.11, 1.375), (53.06, 1.885), (5.13, 0.31), (3.175, 0.37)] + [(9.57, 1.04)] * 4)

# Only the nearest line on each side couples. Left: the core's four VDDA pieces, a colper SENSE piece, and BL[0]
# where neither is in front of it. The SENSE piece starts 3.175 um below BL[0], so it hides only 1.955 um of BL[0].
# Right: a colper SENSE piece below BLB[0], and BLB[0]; BL[1] at 1.885 um lies behind BLB[0].
NEAREST = [(4 * 9.57, 1.04), (5.13, 0.31), (52.77 - 4 * 9.57 - 1.955, 2.105), (3.175, 0.37), (52.11, 1.375)]
HAND_WINDOW = 0.35


def hand_rbl_ff():
    substrate = sum(area * SUBSTRATE[layer][0] + perimeter * SUBSTRATE[layer][1]
                    for layer, (area, perimeter) in SHAPES.items())
    side, offset = SIDEWALL
    coupling = sum(side * run / (spacing + offset) for run, spacing in NEAREST)
    return (substrate + coupling) / 1e3


def test_hand_figure_catches_a_factor_of_2():
    hand = hand_rbl_ff()
    assert hand == pytest.approx(9.52, abs=0.01)
    for wrong in (2 * hand / (1 - HAND_WINDOW), hand / (1 + HAND_WINDOW) / 2):
        assert abs(hand - wrong) > HAND_WINDOW * wrong


# A missing tile or signoff fails these two rather than skipping them, so the hand figure can't go unchecked.
def test_hand_figure_geometry():
    from blemra.checks import wiring

    if not TILE.is_file():
        pytest.fail(f"{TILE} is not built, so RBL[0]'s geometry can't be measured: run make first")
    shapes, beside = wiring.net_wiring(TILE, "RBL[0]")
    for layer, (area, perimeter) in SHAPES.items():
        assert shapes[layer] == (pytest.approx(area, rel=0.01), pytest.approx(perimeter, rel=0.01))
    assert sorted((round(run, 3), round(spacing, 3)) for run, spacing in beside) == BESIDE


def test_hand_figure_against_magic(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so Magic's figure for RBL[0] can't be held to the hand figure")
    flat = deck.extracted(tmp_path, "arr8x8")[0]
    magic = pex_compare.totals(flat, ["RBL[0]"])["RBL[0]"] * 1e15
    assert abs(hand_rbl_ff() - magic) <= HAND_WINDOW * magic, f"hand {hand_rbl_ff():.2f} fF, Magic {magic:.2f} fF"
