import json
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blemra import netlist, sizes
from blemra.cli import read_config

ROOT = Path(__file__).resolve().parents[1]
CELL = "cell11t"
CONFIG = "signoff/sram11t.toml"
SIZES = ROOT / "tests" / "cases" / "sizes_cell11t.json"
SCHEMATIC = ROOT / "build" / "spice" / "cell11t.spice"
BENCHES = ("snm", "write", "drv", "disturb")
CORNERS = ("tt_27", "ss_m40", "ff_125", "fs_125")
LEAK_CORNER = "tt_27"
MISMATCH_CORNER = "tt_27"
PARALLEL = 3  # signoff calls at once

# The two column benches are the optimiser's own stand-ins for the tile's read bench, so signoff cannot re-simulate
# them. tests/test_read_tile.py compares the column's RBL time with the tile's at ss_m40, and
# benches/studies/read_yield.md the shifted column's distance in sigma with sampled mismatch.
UNCHECKED_BENCHES = {"column", "column_hs"}

# The leak bench also prints each state, each bitline polarity and the node levels of the read-0 state. Only
# the row's figure must be in the sizes file, and any of the others that it holds is compared.
REQUIRED = {"leak": {"hold_leak_na"}}

COUNTS = {"flips", "dout_errors"}
RELATIVE = ("_pct", "_na")
SHARE = 0.05
MILLIVOLTS = 10.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BENCH_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<conditions>(?: \w+=\S+)*)(?P<mismatch> mismatch)?: "
                        r"(?P<values>.+)$")
FIGURE = re.compile(rf"^(?P<name>\w+)=(?P<value>none|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma {NUMBER}\))?)?)$")
ROW_LINE = re.compile(rf"^row (?P<row>\w+), (?P<status>(?:met|missed|measured)(?: on the schematic)?): "
                      rf"(?P<value>{NUMBER})(?: (?P<unit>[^\s(]+))? \([^)]*\) at (?P<where>[^;]+)"
                      rf"(?:; \d+ values from {NUMBER} to {NUMBER}(?:, \d+ outside)?)?$")
UNMEASURED_ROW = re.compile(r"^row \w+, not measured")
SAMPLED = re.compile(r"^(?P<corner>\w+)(?P<conditions>(?: \w+=\S+)*), (?P<statistic>\S+) of (?P<samples>\d+) samples$")
CLOSING = re.compile(r"^Not a sign-off\. (?P<netlists>[^;]+); runs in (?P<folder>\S+)$")


# COMPARISON

def rule(figure):
    name = figure.rpartition(".")[2]
    if name in COUNTS:
        return "count"
    if name.endswith("_mv"):
        return "mV"
    if name.endswith(RELATIVE):
        return "relative"
    return None


def allowance(figure, printed):
    """How far the optimiser's value may lie from signoff's, which is the reference for the 5 %."""
    kind = rule(figure)
    if kind == "mV":
        return max(SHARE * abs(printed), MILLIVOLTS)
    if kind == "relative":
        return SHARE * abs(printed)
    return 0.0


def describe(key):
    corner, figure, sampling = key
    return f"{figure} at {corner}" + (f" ({sampling[0]} of {sampling[1]} samples)" if sampling else "")


def mismatches(claimed, printed):
    """Every disagreement of the sizes file's figures with signoff's, keyed by (corner, figure, sampling)."""
    found = []
    for key in sorted(claimed.keys() | printed.keys(), key=str):
        where = describe(key)
        if key not in printed:
            found.append(f"{where}: the sizes file holds {claimed[key]:g}, and signoff printed no such figure")
            continue
        if key not in claimed:
            found.append(f"{where}: signoff printed {printed[key]}, and the sizes file holds no such figure")
            continue

        mine, theirs = claimed[key], printed[key]
        if isinstance(theirs, str):
            found.append(f"{where}: the sizes file holds {mine:g}, and signoff printed {theirs}, not one number")
        elif rule(key[1]) is None:
            found.append(f"{where}: no rule compares this figure (sizes file {mine:g}, signoff {theirs:g})")
        elif rule(key[1]) == "count" and mine != theirs:
            found.append(f"{where}: the sizes file holds {mine:g}, and signoff printed {theirs:g}")
        elif abs(mine - theirs) > allowance(key[1], theirs):
            found.append(f"{where}: the sizes file holds {mine:g}, and signoff printed {theirs:g} "
                         f"(off by {abs(mine - theirs):.4g}, {allowance(key[1], theirs):.4g} allowed)")
    return found


# SIZES FILE

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def required(figure):
    bench, _, name = figure.partition(".")
    return name in REQUIRED.get(bench, {name})


def simulated(bench, corner):
    return bench in BENCHES and corner in CORNERS or bench == "leak" and corner == LEAK_CORNER


def claims(data, corners):
    """The optimiser's figures that signoff re-simulates, and what is wrong with the file's figures.

    Corners outside the re-simulated four are not read. corners holds the configuration's corner names.
    """
    figures = data.get("figures")
    if not isinstance(figures, dict) or not figures:
        return {}, ["the sizes file holds no optimiser figures (no 'figures' object), so there is nothing to re-simulate; "
                    "it must be written by blemra size"]

    found, problems = {}, []
    sampled = data.get("mismatch", {})
    if not isinstance(sampled, dict):
        problems.append("'mismatch' is not an object of corners")
        sampled = {}
    for section, entries in (("figures", figures), ("mismatch", sampled)):
        for corner, values in entries.items():
            if corner not in corners:
                problems.append(f"{section}: {corner} is no corner of {CONFIG}")
                continue
            if corner not in CORNERS:
                continue
            if not isinstance(values, dict):
                problems.append(f"{section}.{corner} is not an object of figures")
                continue
            for figure, value in values.items():
                bench = figure.partition(".")[0]
                if bench in UNCHECKED_BENCHES:
                    continue
                sampling = None
                if section == "mismatch":
                    if not isinstance(value, dict) or not number(value.get("samples")) or "statistic" not in value:
                        problems.append(f"mismatch.{corner}.{figure} needs samples, statistic and value")
                        continue
                    sampling, value = (value["statistic"], int(value["samples"])), value.get("value")
                if not number(value):
                    problems.append(f"{section}.{corner}.{figure} is {value!r}, not a number")
                elif not simulated(bench, corner) or sampling and corner != MISMATCH_CORNER:
                    problems.append(f"{section}.{corner}.{figure} is not re-simulated by signoff at {corner}")
                else:
                    found[(corner, figure, sampling)] = float(value)
    return found, problems


def netlist_problem(path):
    """Why build/spice/cell11t.spice, which signoff simulates, is not the netlist of these sizes, or ""."""
    wanted = netlist.render(CELL, sizes.load(path, CELL))
    if not SCHEMATIC.is_file():
        return f"{SCHEMATIC.relative_to(ROOT)} is missing: run make layouts"

    def body(text):
        lines = text.splitlines()
        start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
        return None if start is None else lines[start:]

    built = body(SCHEMATIC.read_text())
    if built is None or built != body(wanted):
        return (f"{SCHEMATIC.relative_to(ROOT)} does not hold the subcircuit of {path}, so signoff would simulate "
                "other sizes: run make layouts")
    return ""


# SIGNOFF OUTPUT

def value_of(text):
    return float(text) if re.fullmatch(NUMBER, text) else text


def parse(text, rows, vdd=None):
    """Figures that signoff sim printed, keyed as the sizes file's, and every line that could not be read.

    rows maps a row name to its figure; vdd is the supply that every bench line must state, if any.
    """
    printed, problems, closed = {}, [], False

    def keep(key, value, line):
        if key in printed:
            problems.append(f"signoff printed {describe(key)} twice: {line!r}")
        printed[key] = value

    def conditions_wrong(conditions):
        stated = dict(word.split("=", 1) for word in conditions.split())
        wanted = {} if vdd is None else {"vdd": vdd}
        return {name: value_of(value) for name, value in stated.items()} != wanted

    for line in text.splitlines():
        if not line.strip():
            continue
        if match := CLOSING.match(line):
            closed = True
            if match["netlists"] != f"Schematic of {CELL}":
                problems.append(f"signoff did not simulate the schematic of {CELL} alone: {line!r}")
            continue
        if UNMEASURED_ROW.match(line):
            problems.append(f"signoff measured no value for a row: {line!r}")
            continue
        if line.startswith("row "):
            match = ROW_LINE.match(line)
            if match is None:
                problems.append(f"signoff printed a row line this test can't read: {line!r}")
                continue
            where = SAMPLED.match(match["where"])
            if where is None:
                continue
            if match["row"] not in rows:
                problems.append(f"signoff printed a row that {CONFIG} does not hold: {line!r}")
            elif conditions_wrong(where["conditions"]):
                problems.append(f"signoff ran the row at other conditions: {line!r}")
            else:
                sampling = (where["statistic"], int(where["samples"]))
                keep((where["corner"], rows[match["row"]], sampling), float(match["value"]), line)
            continue

        match = BENCH_LINE.match(line)
        if match is None:
            problems.append(f"signoff printed a line this test can't read: {line!r}")
            continue
        figures = [FIGURE.match(word) for word in match["values"].split(", ")]
        if not all(figures):
            problems.append(f"signoff printed a bench line this test can't read: {line!r}")
        elif conditions_wrong(match["conditions"]):
            problems.append(f"signoff ran the bench at other conditions: {line!r}")
        elif not match["mismatch"]:
            for figure in figures:
                keep((match["corner"], f"{match['bench']}.{figure['name']}", None), value_of(figure["value"]), line)
    if not closed:
        problems.append("signoff did not print its closing line ('Not a sign-off. ...')")
    return printed, problems


# RE-SIMULATION
# Two signoff sim runs of one bench share build/signoff/sram11t.sim.BENCH, and the second is refused while the
# first holds it. Each call below therefore has its own --out, and every bench runs its corners in one call. The
# read_snm_mc row would take its 40 samples at every corner given to --corner, so snm runs twice: the other
# corners without samples, and tt_27 with them.

def calls(vdd):
    others = [corner for corner in CORNERS if corner != MISMATCH_CORNER]
    chosen = {
        "leak": (["leak", "--corner", LEAK_CORNER, "--at", f"vdd={vdd:g}"], vdd),
        "snm_mc": (["snm", "--corner", MISMATCH_CORNER], None),
        "snm": (["snm", "--corner", ",".join(others), "--samples", "0"], None),
    }
    chosen |= {bench: ([bench, "--corner", ",".join(CORNERS)], None) for bench in BENCHES if bench != "snm"}
    return chosen


def run(name, arguments):
    out = Path("build", "signoff", f"sram11t.resim.{name}")
    # One core a call, so that PARALLEL calls never run more ngspice processes than PARALLEL.
    command = ["signoff", "sim", CONFIG, *arguments, "--schematic", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, done


def resimulate():
    """Every figure that signoff prints for the re-simulated benches and corners, and every problem seen."""
    if shutil.which("signoff") is None:
        return {}, ["signoff is not on PATH"]
    config = read_config(CONFIG)
    rows = {row["name"]: row["figure"] for row in config["spec"] if "name" in row and "figure" in row}
    supplies = {row.get("at", {}).get("vdd") for row in config["spec"] if row.get("figure", "").startswith("leak.")}
    if len(supplies) != 1 or None in supplies:
        return {}, [f"the leak rows of {CONFIG} do not set one supply (found {supplies})"]
    chosen = calls(supplies.pop())
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(run, name, arguments) for name, (arguments, _) in chosen.items()}

    printed, problems = {}, []
    for name, future in futures.items():
        command, done = future.result()
        shown = " ".join(command)
        if done.returncode not in (0, 1):
            problems.append(f"{shown} exited {done.returncode}: {(done.stdout + done.stderr).strip()}")
            continue
        figures, wrong = parse(done.stdout, rows, chosen[name][1])
        problems += [f"{shown}: {problem}" for problem in wrong]
        for key, value in figures.items():
            if key in printed:
                problems.append(f"{describe(key)} was printed by two calls")
            printed[key] = value

    wanted = [(corner, bench) for bench in BENCHES for corner in CORNERS] + [(LEAK_CORNER, "leak")]
    for corner, bench in wanted:
        if not any(key[0] == corner and key[1].startswith(f"{bench}.") and key[2] is None for key in printed):
            problems.append(f"signoff printed no figures of {bench} at {corner}")
    for row in config["spec"]:
        if row.get("samples") and row.get("figure", "").startswith("snm.") and not any(
                key[0] == MISMATCH_CORNER and key[1] == row["figure"] and key[2] for key in printed):
            problems.append(f"signoff printed no {row['name']} row at {MISMATCH_CORNER}")
    return printed, problems


@pytest.fixture(scope="module")
def resimulation():
    return resimulate()


def corner_names():
    return {corner["name"] for corner in read_config(CONFIG)["corner"]}


def compared(printed, claimed):
    """signoff's figures that the sizes file must hold, with any other that it holds."""
    return {key: value for key, value in printed.items() if required(key[1]) or key in claimed}


# THE COMMITTED SIZES

# The sizes file is checked before the fixture is asked for, so that a file without figures fails at once.
def test_optimiser_figures_agree_with_signoff(request):
    problem = netlist_problem(SIZES)
    assert not problem, problem
    claimed, problems = claims(json.loads(SIZES.read_text()), corner_names())
    assert not problems, f"{SIZES.relative_to(ROOT)}:\n" + "\n".join(problems)

    printed, problems = request.getfixturevalue("resimulation")
    problems = problems + mismatches(claimed, compared(printed, claimed))
    assert not problems, f"{len(problems)} disagreements with signoff:\n" + "\n".join(problems)


# ONE SIGNOFF RUN AS THE OPTIMISER

def sizes_from(printed, folder, scale=None):
    """The committed sizes with signoff's own figures as the optimiser's; scale multiplies one figure."""
    data = json.loads(SIZES.read_text())
    data["figures"], data["mismatch"] = {}, {}
    for key, value in printed.items():
        corner, figure, sampling = key
        if isinstance(value, str) or not required(figure):
            continue
        value *= scale[1] if scale and scale[0] == key else 1
        if sampling:
            data["mismatch"].setdefault(corner, {})[figure] = dict(statistic=sampling[0], samples=sampling[1], value=value)
        else:
            data["figures"].setdefault(corner, {})[figure] = value
    path = folder / "sizes_cell11t.json"
    path.write_text(json.dumps(data, indent=2))
    return path


def disagreements(path, resimulation):
    printed, problems = resimulation
    assert not problems, "\n".join(problems)
    assert not netlist_problem(path)
    claimed, problems = claims(json.loads(path.read_text()), corner_names())
    assert not problems, "\n".join(problems)
    return mismatches(claimed, compared(printed, claimed))


def test_figures_of_one_run_agree(tmp_path, resimulation):
    assert disagreements(sizes_from(resimulation[0], tmp_path), resimulation) == []


def test_figure_off_by_a_fifth_fails(tmp_path, resimulation):
    key = ("ss_m40", "write.write_margin_mv", None)
    found = disagreements(sizes_from(resimulation[0], tmp_path, (key, 1.2)), resimulation)
    assert len(found) == 1 and found[0].startswith("write.write_margin_mv at ss_m40:"), found


# COMPARISON WITHOUT SIMULATION

def one(figure, mine, theirs, corner="tt_27"):
    return mismatches({(corner, figure, None): mine}, {(corner, figure, None): theirs})


@pytest.mark.parametrize("mine, agrees", [(419.0, True), (381.0, True), (421.0, False), (379.0, False)])
def test_millivolts_within_five_percent(mine, agrees):
    assert (one("write.write_margin_mv", mine, 400.0) == []) == agrees


@pytest.mark.parametrize("mine, agrees", [(109.5, True), (90.5, True), (110.5, False), (89.5, False)])
def test_millivolts_within_ten(mine, agrees):
    assert (one("drv.drv_mv", mine, 100.0) == []) == agrees


@pytest.mark.parametrize("mine, agrees", [(0.0314, True), (0.0286, True), (0.0316, False), (0.0284, False)])
def test_nanoamps_within_five_percent(mine, agrees):
    assert (one("leak.hold_leak_na", mine, 0.03) == []) == agrees


def test_counts_must_be_equal():
    assert one("disturb.flips", 0, 0) == []
    found = one("disturb.flips", 0, 1)
    assert len(found) == 1 and "disturb.flips at tt_27" in found[0] and "holds 0" in found[0] and "printed 1" in found[0]


def test_mismatch_names_bench_corner_and_both_values():
    found = one("snm.read_snm_mv", 400.0, 481.55, corner="ss_m40")
    assert found == ["snm.read_snm_mv at ss_m40: the sizes file holds 400, and signoff printed 481.55 "
                     "(off by 81.55, 24.08 allowed)"]


def test_every_mismatch_is_reported():
    claimed = {("tt_27", "drv.drv_mv", None): 150.0, ("ss_m40", "disturb.flips", None): 1.0}
    printed = {("tt_27", "drv.drv_mv", None): 100.0, ("ss_m40", "disturb.flips", None): 0.0}
    assert len(mismatches(claimed, printed)) == 2


def test_figure_missing_from_signoff():
    found = mismatches({("tt_27", "drv.drv_mv", None): 100.0}, {})
    assert found == ["drv.drv_mv at tt_27: the sizes file holds 100, and signoff printed no such figure"]


def test_figure_missing_from_sizes_file():
    found = mismatches({}, {("tt_27", "snm.read_snm_mv", ("3sigma", 40)): 453.7})
    assert found == ["snm.read_snm_mv at tt_27 (3sigma of 40 samples): signoff printed 453.7, "
                     "and the sizes file holds no such figure"]


def test_range_or_none_never_agrees():
    assert len(one("leak.hold_leak_na", 0.03, "0.029..0.031")) == 1
    assert len(one("leak.hold_leak_na", 0.03, "none")) == 1


def test_figure_without_a_rule_fails():
    assert "no rule" in one("leak.q_level", 1e-7, 1e-7)[0]


# SIGNOFF OUTPUT WITHOUT SIMULATION

ROWS = {"read_snm": "snm.read_snm_mv", "read_snm_mc": "snm.read_snm_mv", "hold_leakage": "leak.hold_leak_na"}
CLOSE = "Not a sign-off. Schematic of cell11t; runs in build/signoff/sram11t.resim.snm/spec"


def test_reads_bench_mismatch_and_row_lines():
    text = "\n".join([
        "snm tt_27: hold_snm_mv=481.55, read_snm_mv=481.55, read_hold_ratio_pct=100",
        "snm tt_27 mismatch: hold_snm_mv=458.43..485.1(sigma 6.41), read_snm_mv=458.43..485.1(sigma 6.41)",
        "row read_snm, met on the schematic: 481.551 mV (at least 200) at tt_27",
        "row read_snm_mc, met on the schematic: 453.7335 mV (at least 120) at tt_27, 3sigma of 40 samples; "
        "2 values from 453.73 to 492.18",
        CLOSE])
    printed, problems = parse(text, ROWS)
    assert problems == []
    assert printed == {("tt_27", "snm.hold_snm_mv", None): 481.55, ("tt_27", "snm.read_snm_mv", None): 481.55,
                       ("tt_27", "snm.read_hold_ratio_pct", None): 100.0,
                       ("tt_27", "snm.read_snm_mv", ("3sigma", 40)): 453.7335}


def test_reads_the_supply_of_the_leak_bench():
    text = "\n".join([
        "leak tt_27 vdd=0.6: current=-1.3603e-11..2.565e-11, leak_q0_na=0.029861, hold_leak_na=0.030122",
        "row hold_leakage, met on the schematic: 0.030122 nA (at most 1) at tt_27 vdd=0.6",
        CLOSE])
    printed, problems = parse(text, ROWS, vdd=0.6)
    assert problems == []
    assert printed[("tt_27", "leak.hold_leak_na", None)] == 0.030122
    assert printed[("tt_27", "leak.current", None)] == "-1.3603e-11..2.565e-11"
    assert parse(text, ROWS, vdd=1.2)[1] != []


@pytest.mark.parametrize("line", [
    "snm tt_27: hold_snm_mv=481.55, read_snm_mv=48x1",
    "snm tt_27: ngspice exited with 1: error; see build/signoff/x/run.log",
    "write ss_m40: write_bl_mv=360 and 3 more",
    "row read_snm_mc, met on the schematic: about 450 mV at tt_27",
    "Traceback (most recent call last):",
])
def test_garbled_line_fails_with_the_line(line):
    printed, problems = parse(f"{line}\n{CLOSE}", ROWS)
    assert len(problems) == 1 and repr(line) in problems[0]


def test_unmeasured_row_fails():
    line = "row read_snm_mc, not measured: 3 of 40 runs gave no value"
    assert repr(line) in parse(f"{line}\n{CLOSE}", ROWS)[1][0]


def test_missing_closing_line_fails():
    assert parse("snm tt_27: read_snm_mv=481.55", ROWS)[1] == [
        "signoff did not print its closing line ('Not a sign-off. ...')"]


def test_extracted_run_fails():
    text = "snm tt_27: read_snm_mv=481.55\nNot a sign-off. Extracted netlists; runs in build/x/spec"
    assert "schematic" in parse(text, ROWS)[1][0]


# SIZES FILE WITHOUT SIMULATION

def test_sizes_without_figures_fail():
    claimed, problems = claims(json.loads(SIZES.read_text()) | {"figures": {}}, corner_names())
    assert claimed == {} and "holds no optimiser figures" in problems[0]


def test_sizes_figures_are_read_and_column_is_left_out():
    data = {"figures": {"tt_27": {"snm.read_snm_mv": 481.5, "column.rbl_100mv_ps": 500.0, "leak.hold_leak_na": 0.03},
                        "ss_m40": {"drv.drv_mv": 120, "leak.hold_leak_na": 0.2},
                        "sf_m40": {"write.write_margin_mv": 380.0}},
            "mismatch": {"tt_27": {"snm.read_snm_mv": {"samples": 40, "statistic": "3sigma", "value": 452.3}}}}
    claimed, problems = claims(data, corner_names())
    assert claimed == {("tt_27", "snm.read_snm_mv", None): 481.5, ("tt_27", "leak.hold_leak_na", None): 0.03,
                       ("ss_m40", "drv.drv_mv", None): 120.0,
                       ("tt_27", "snm.read_snm_mv", ("3sigma", 40)): 452.3}
    assert problems == ["figures.ss_m40.leak.hold_leak_na is not re-simulated by signoff at ss_m40"]


@pytest.mark.parametrize("figures, message", [
    ({"tt27": {"drv.drv_mv": 120}}, "tt27 is no corner"),
    ({"tt_27": {"drv.drv_mv": "120"}}, "not a number"),
    ({"tt_27": {"drv.drv_mv": True}}, "not a number"),
    ({"tt_27": {"pattern.bit_errors": 0}}, "not re-simulated"),
])
def test_bad_sizes_figures_fail(figures, message):
    claimed, problems = claims({"figures": figures}, corner_names())
    assert len(problems) == 1 and message in problems[0]


def test_netlist_of_other_sizes_is_refused(tmp_path):
    data = json.loads(SIZES.read_text())
    data["width_um"]["M9"] = round(data["width_um"]["M9"] + 0.1, 2)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    assert "run make layouts" in netlist_problem(path)
