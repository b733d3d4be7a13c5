import json
import os
import statistics
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

import deck
from blemra import netlist, sizes, tech
from blemra.checks import pex_compare
from blemra.size import evaluate as evaluation
from blemra.size import rows as specification
from blemra import spice
from blemra.size import study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "size"
FIRST = dict(study.FIRST_SIZES)


def row(name, minimum=None, maximum=None, unit="mV", corners=None, figure="snm.read_snm_mv", samples=0):
    return specification.Row(name, figure, minimum, maximum, unit, corners, None, samples,
                             "3sigma" if samples else "")


def blemra(*arguments):
    return subprocess.run([sys.executable, "-m", "blemra", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))


# GUARD BAND

@pytest.mark.parametrize("limit, unit, value, met", [
    (200, "mV", 230.0, True),
    (200, "mV", 229.9, False),
    (90, "%", 91.5, True),
    (90, "%", 91.4, False),
])
def test_lower_bound_just_either_side(limit, unit, value, met):
    assert (row("r", minimum=limit, unit=unit).violation(value) <= 0) is met


@pytest.mark.parametrize("limit, value, met", [
    (1000, 850.0, True),
    (1000, 850.1, False),
    (0, 0, True),
    (0, 1, False),
])
def test_upper_bound_just_either_side(limit, value, met):
    assert (row("r", maximum=limit, unit="ps").violation(value) <= 0) is met


def test_missing_figure_violates_far_beyond_any_figure():
    assert row("r", minimum=200).violation(None) == specification.MISSING
    assert row("r", maximum=0).violation(None) == specification.MISSING


def test_violation_is_relative_to_the_guarded_bound():
    assert row("r", minimum=200).violation(115.0) == pytest.approx(0.5)
    assert row("r", maximum=1000, unit="ps").violation(1275.0) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [(300.0, 250.0), (250.0, 300.0)])
def test_worst_in_both_orders(values):
    assert row("r", minimum=200).worst(values) == 250.0
    assert row("r", maximum=1000).worst(values) == 300.0


def test_three_sigma_by_hand():
    samples = [440.0, 450.0, 460.0]
    low = row("r", minimum=120, samples=3).statistic_of(samples)
    assert low == pytest.approx(450.0 - 3 * 10.0)
    assert row("r", maximum=500, samples=3).statistic_of(samples) == pytest.approx(480.0)
    assert statistics.stdev(samples) == pytest.approx(10.0)
    with pytest.raises(specification.RowError):
        row("r", minimum=120, samples=1).statistic_of([450.0])


# ROWS OF THE LIMITS FILE

def test_the_locked_rows():
    rows, left_out, corners = specification.load()
    names = {each.name: each for each in rows}
    assert len(corners) == 15
    assert names["rbl_swing"].figure == "column.rbl_100mv_ps"
    assert names["read_correct"].figure == "column.dout_errors_guard"
    assert names["hold_leakage"].vdd == 0.6 and names["hold_leakage"].corners == ("tt_27",)
    assert names["read_snm_mc"].samples == 40
    assert names["read_snm_ratio"].guarded() == pytest.approx(91.5)
    assert names["read_correct_hs"].figure == "column_hs.dout_errors_guard"
    assert names["read_correct_hs"].corners == ("ss_m40", "sf_m40")
    assert set(left_out) == {"pattern_errors", "pattern_bits", "cell_area", "wake_read", "read_energy"}


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 'x'", "can't be read"),
    ("[[corner]]\nname='tt_27'\nprocess='tt'\nvdd=1.2\ntemp=27\n[[spec]]\nname='x'\nfigure='snm.read_snm_mv'\n"
     "min=1\nmax=2\n", "exactly one of min and max"),
    ("[[corner]]\nname='tt_27'\nprocess='tt'\nvdd=1.2\ntemp=27\n[[spec]]\nname='x'\nfigure='noise.out_uv'\n"
     "max=2\n", "optimiser does not run"),
    ("[[corner]]\nname='tt_27'\nprocess='tt'\nvdd=1.2\ntemp=27\n[[spec]]\nname='x'\nfigure='snm.read_snm_mv'\n"
     "min=1\nsamples=40\nstatistic='mean'\n", "3sigma only"),
    ("[[corner]]\nname='tt_27'\nprocess='tt'\nvdd=1.2\ntemp=27\n[[spec]]\nname='x'\nfigure='leak.hold_leak_na'\n"
     "max=1\nat={vdd=[0.6, 0.7]}\n", "single vdd"),
    ("", "no rows or no corners"),
])
def test_garbled_limits_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(specification.RowError, match=message):
        specification.load(path)


def test_missing_limits_file(tmp_path):
    with pytest.raises(specification.RowError, match="missing"):
        specification.load(tmp_path / "none.toml")


# RUNS AND FIGURES

def test_figures_are_read_and_a_bad_value_is_an_error():
    assert spice.figures("a_mv = 1.5\nnoise line\nb_ps = 2e2\n", "log") == {"a_mv": 1.5, "b_ps": 200.0}
    with pytest.raises(spice.RunError, match="not a number"):
        spice.figures("a_mv = 1.5.3\n", "log")
    with pytest.raises(spice.RunError, match="nan"):
        spice.figures("a_mv = nan\n", "log")


def test_jobs_of_the_locked_rows():
    rows, _, corners = specification.load()
    planned = evaluation.jobs(rows, corners, ["tt_27", "ss_m40"])
    folders = [job.folder for job in planned]
    assert len(folders) == len(set(folders))
    leak = [job for job in planned if job.bench == "leak"]
    assert [(job.corner, job.vdd) for job in leak] == [("tt_27", 0.6)]
    seeds = sorted(job.seed for job in planned if job.seed is not None)
    assert seeds == list(range(1, 41))
    assert {job.bench for job in planned if job.corner == "ss_m40"} == {"snm", "write", "drv", "disturb", "column",
                                                                       "column_hs"}
    assert {job.bench for job in planned if job.corner == "tt_27"} == {"snm", "write", "drv", "disturb", "column",
                                                                      "leak"}


def test_one_bench_at_two_supplies_is_refused():
    rows = [row("a", minimum=1, figure="leak.x_na"), dataclass_replace(row("b", minimum=1, figure="leak.y_na"), 0.6)]
    corners = {"tt_27": {"process": "tt", "temp": 27, "vdd": 1.2}}
    with pytest.raises(ValueError, match="at 1.2 V and at 0.6 V"):
        evaluation.jobs(rows, corners, ["tt_27"])


def dataclass_replace(each, vdd):
    import dataclasses
    return dataclasses.replace(each, vdd=vdd)


@pytest.mark.parametrize("order", [("tt_27", "ss_m40"), ("ss_m40", "tt_27")])
def test_judge_picks_the_worst_corner_in_both_orders(order):
    values = dict(zip(order, (300.0, 250.0)))
    judged = evaluation.judge(row("r", minimum=200), values, [])
    assert judged["worst"] == 250.0 and judged["corner"] == order[1]
    assert judged["violation"] == pytest.approx((230 - 250) / 230)


def test_judge_counts_a_missing_corner_as_a_violation():
    judged = evaluation.judge(row("r", minimum=200), {"tt_27": 400.0}, ["ss_m40"])
    assert judged["violation"] == specification.MISSING and judged["missing"] == ["ss_m40"]


def test_short_joins_n_to_q_in_the_read_stack_only():
    plain = netlist.render("cell11t", {"length_um": 0.13, "width_um": FIRST})
    shorted = evaluation.short_q_to_n(plain)
    changed = [(a, b) for a, b in zip(plain.splitlines(), shorted.splitlines()) if a != b]
    assert [a.split()[0] for a, _ in changed] == ["XM8", "XM9", "XM11"]
    assert all(" N " not in b and " Q " in b for _, b in changed)


def test_the_column_cell_carries_the_read_paths_wiring():
    text = netlist.render("cell11t", {"length_um": 0.13, "width_um": FIRST})
    wired = evaluation.wired_cell(text)
    body = wired[wired.index(".subckt cell11t"):wired.index(".ends")]
    added = [line.split() for line in body.splitlines() if line.startswith("Cw_")]
    assert len(added) == len(tech.CELL_WIRING_AF)
    # 3.943 fF in all, of which 0.375 fF on G9
    assert sum(float(fields[3][:-1]) for fields in added) == pytest.approx(3943)
    assert sum(float(fields[3][:-1]) for fields in added if "G9" in fields[1:3]) == pytest.approx(375)
    with pytest.raises(ValueError, match="no subcircuit cell11t"):
        evaluation.wired_cell(text.replace(".subckt cell11t", ".subckt other"))


def test_rbl_wire_scales_with_the_cell_height():
    # 81 aF/um over 8 x 4.265 + 1.8 um, 8 x (315 + 192 x 0.5) aF and 3080 aF
    assert evaluation.rbl_wire(FIRST) == pytest.approx((81 * 35.92 + 8 * 411 + 3080) * 1e-18, rel=1e-6)
    assert evaluation.rbl_wire(dict(FIRST, M11=1.0)) - evaluation.rbl_wire(FIRST) == pytest.approx(8 * 96e-18)


def test_a_bench_that_prints_no_figure_leaves_the_row_missing(tmp_path, monkeypatch):
    # ngspice exits 0 after a failed measure and prints nothing for it (DR6)
    monkeypatch.setitem(evaluation.BENCHES, "snm", (str(CASES / "failed_measure.sp"), None))
    rows = [row("read_snm", minimum=200)]
    corners = {"tt_27": {"process": "tt", "temp": 27, "vdd": 1.2}}
    result = evaluation.evaluate(FIRST, rows, corners, ["tt_27"], tmp_path, 1)
    assert result["errors"] == []
    assert result["rows"]["read_snm"]["violation"] == specification.MISSING


def test_a_bench_that_fails_is_an_error_and_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setitem(evaluation.BENCHES, "snm", (str(CASES / "syntax_error.sp"), None))
    rows = [row("read_snm", minimum=200)]
    corners = {"tt_27": {"process": "tt", "temp": 27, "vdd": 1.2}}
    result = evaluation.evaluate(FIRST, rows, corners, ["tt_27"], tmp_path, 1)
    assert len(result["errors"]) == 1 and "snm_tt_27" in result["errors"][0]
    assert result["rows"]["read_snm"]["violation"] == specification.MISSING


# THE STUDY, WITH A STAND-IN FOR NGSPICE

STAND_IN = textwrap.dedent("""
    import json, os, signal, sys
    from pathlib import Path
    sys.path.insert(0, {root!r})
    from blemra.size import rows as specification, study

    rows, left_out, _ = specification.load()
    count = Path({count!r})

    def evaluate(widths, folder):
        # a read path that must be wide enough, and a latch whose write margin falls with the pull-up
        calls = int(count.read_text()) + 1 if count.exists() else 1
        count.write_text(str(calls))
        if calls == {kill_at}:
            os.kill(os.getpid(), signal.SIGKILL)
        figures = {{"column.rbl_100mv_ps": 300.0 / (widths["M9"] + widths["M10"]),
                    "write.write_margin_mv": 400.0 - 500.0 * widths["M1_M3"]}}
        judged = {{}}
        for each in rows:
            value = figures.get(each.figure)
            judged[each.name] = {{"figure": each.figure, "judged": True,
                                  "violation": each.violation(value) if value is not None else -1.0}}
        return {{"rows": judged, "figures": {{"tt_27": figures}}, "mismatch": {{}}, "errors": []}}

    def faults(widths, folder):
        return {{"q_short_n": {{"figures": {{"tt_27": {{"snm.read_snm_mv": 150.0, "snm.read_hold_ratio_pct": 50.0}}}},
                               "errors": []}},
                "pullup_wide": {{"figures": {{"tt_27": {{"write.write_margin_mv": 210.0}}}}, "errors": [],
                                 "M1_M3": 4 * widths["M1_M3"]}}}}

    settings = study.Settings(["tt"], [27], {trials}, 7, Path({out!r}), 1, "stand-in", Path({folder!r}))
    study.run(settings, evaluate, faults, rows, left_out)
""")


def stand_in(tmp_path, name, trials=8, kill_at=0, folder=None):
    script = STAND_IN.format(root=str(ROOT), count=str(tmp_path / f"{name}.count"), kill_at=kill_at, trials=trials,
                             out=str(tmp_path / f"{name}.json"), folder=str(folder or tmp_path / name))
    return subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)


def test_two_runs_and_a_killed_and_resumed_run_write_one_file(tmp_path):
    first = stand_in(tmp_path, "first")
    second = stand_in(tmp_path, "second")
    assert first.returncode == 0, first.stderr
    assert second.returncode == 0, second.stderr

    # killed in the fifth evaluation, then resumed in the same study folder
    killed = stand_in(tmp_path, "resumed", kill_at=5)
    assert killed.returncode != 0 and not (tmp_path / "resumed.json").exists()
    resumed = stand_in(tmp_path, "resumed")
    assert resumed.returncode == 0, resumed.stderr

    text = (tmp_path / "first.json").read_text()
    assert (tmp_path / "second.json").read_text() == text
    assert (tmp_path / "resumed.json").read_text() == text
    data = json.loads(text)
    assert data["study"]["complete_trials"] == 8
    assert sizes.check(data, "cell11t")

    import optuna
    stored = optuna.load_study(study_name="cell11t_tt_27_seed7",
                               storage=f"sqlite:///{tmp_path / 'resumed' / 'cell11t_tt_27_seed7.db'}")
    states = [trial.state.name for trial in stored.trials]
    assert states.count("COMPLETE") == 8 and states.count("FAIL") == 1


def test_the_first_trials_are_the_starting_sizes(tmp_path):
    done = stand_in(tmp_path, "starts", trials=2)
    assert done.returncode == 0, done.stderr
    import optuna
    stored = optuna.load_study(study_name="cell11t_tt_27_seed7",
                               storage=f"sqlite:///{tmp_path / 'starts' / 'cell11t_tt_27_seed7.db'}")
    assert [trial.user_attrs["widths"] for trial in stored.trials] == [dict(start) for start in study.STARTS]
    assert "trial 2 of 2" in done.stderr and "best feasible" in done.stderr


def test_no_feasible_trial_writes_nothing(tmp_path):
    out = tmp_path / "sizes.json"
    out.write_text("earlier")
    rows, left_out, _ = specification.load()

    def evaluate(widths, folder):
        judged = {each.name: {"violation": 0.5} for each in rows}
        return {"rows": judged, "figures": {}, "mismatch": {}, "errors": []}

    settings = study.Settings(["tt"], [27], 2, 7, out, 1, "stand-in", tmp_path / "study")
    with pytest.raises(study.SizeError, match="no trial of 2 meets every row"):
        study.run(settings, evaluate, lambda widths, folder: {}, rows, left_out)
    assert out.read_text() == "earlier"


def test_a_study_run_on_other_terms_is_not_resumed(tmp_path):
    rows, left_out, _ = specification.load()

    def evaluate(widths, folder):
        return {"rows": {each.name: {"violation": -0.1} for each in rows}, "figures": {}, "mismatch": {},
                "errors": []}

    def faults(widths, folder):
        return {"q_short_n": {"figures": {}, "errors": []}, "pullup_wide": {"figures": {}, "errors": [], "M1_M3": 1}}

    settings = study.Settings(["tt"], [27], 1, 7, tmp_path / "sizes.json", 1, "stand-in", tmp_path / "study")
    study.run(settings, evaluate, faults, rows, left_out)
    first = (tmp_path / "sizes.json").read_text()

    # the same terms resume; a changed bound or RBL load refuses and leaves the sizes file alone
    settings.trials = 2
    study.run(settings, evaluate, faults, rows, left_out)
    changed = [specification.Row(row.name, row.figure, row.minimum, row.maximum + 1, row.unit, row.corners, row.vdd)
               if row.name == "read_correct_hs" else row for row in rows]
    written = (tmp_path / "sizes.json").read_text()
    with pytest.raises(study.SizeError, match="other rows, wiring or yield target"):
        study.run(settings, evaluate, faults, changed, left_out)
    original = tech.RBL_PERIPHERY_AF
    try:
        tech.RBL_PERIPHERY_AF = original + 1
        with pytest.raises(study.SizeError, match="remove .*cell11t_tt_27_seed7.db"):
            study.run(settings, evaluate, faults, rows, left_out)
    finally:
        tech.RBL_PERIPHERY_AF = original
    assert (tmp_path / "sizes.json").read_text() == written and first


def test_a_second_run_of_a_running_study_is_refused(tmp_path):
    import fcntl
    rows, left_out, _ = specification.load()
    settings = study.Settings(["tt"], [27], 2, 7, tmp_path / "sizes.json", 1, "stand-in", tmp_path / "study")
    settings.folder.mkdir()
    with open(settings.folder / f"{settings.name}.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        with pytest.raises(study.SizeError, match="another blemra size is running the study cell11t_tt_27_seed7"):
            study.run(settings, None, None, rows, left_out)
    assert not (tmp_path / "sizes.json").exists()
    assert not (settings.folder / f"{settings.name}.db").exists()


def test_fault_summary_says_which_rows_fail():
    rows, _, _ = specification.load()
    report = {"q_short_n": {"figures": {"tt_27": {"snm.read_snm_mv": 203.0, "snm.read_hold_ratio_pct": 51.0},
                                        "fs_125": {"snm.read_snm_mv": 250.0, "snm.read_hold_ratio_pct": 60.0}},
                            "errors": []},
              "pullup_wide": {"figures": {"tt_27": {"write.write_margin_mv": 199.0}}, "errors": [], "M1_M3": 0.6}}
    summary = study.fault_summary(report, rows)
    assert summary["q_short_n"]["rows"]["read_snm"] == {"worst": 203.0, "corner": "tt_27", "fails_row": False}
    assert summary["q_short_n"]["rows"]["read_snm_ratio"]["fails_row"] is True
    assert summary["pullup_wide"]["rows"]["write_margin"]["fails_row"] is True


# THE COMMAND

@pytest.mark.parametrize("arguments, message", [
    (["cell6t", "--corners", "tt", "--temps", "27"], "sizes cell11t only"),
    (["cell11t", "--corners", "tt,xx", "--temps", "27"], "--corners takes"),
    (["cell11t", "--corners", "tt,tt", "--temps", "27"], "--corners takes"),
    (["cell11t", "--corners", "tt", "--temps", "27,warm"], "--temps takes"),
    (["cell11t", "--corners", "tt", "--temps", "27,27"], "names a temperature twice"),
    (["cell11t", "--corners", "tt", "--temps", "30"], "no corner tt_30"),
    (["cell11t", "--corners", "tt", "--temps", "-40", "--trials", "0"], "--trials must be at least 1"),
])
def test_bad_arguments_stop_before_anything_runs(tmp_path, arguments, message):
    out = tmp_path / "sizes.json"
    out.write_text("earlier")
    full = ["size", *arguments]
    if "--trials" not in full:
        full += ["--trials", "1"]
    done = blemra(*full, "--seed", "7", "--out", out, "--study", tmp_path / "study")
    assert done.returncode != 0
    assert done.stderr.startswith("error:") and message in done.stderr, done.stderr
    assert out.read_text() == "earlier"


def test_study_folder_that_is_a_file_is_refused(tmp_path):
    out = tmp_path / "sizes.json"
    out.write_text("earlier")
    (tmp_path / "study").write_text("a file")
    done = blemra("size", "cell11t", "--corners", "tt", "--temps", "27", "--trials", "1", "--seed", "7",
                  "--out", out, "--study", tmp_path / "study")
    assert done.returncode != 0
    assert done.stderr.startswith("error:") and "is a file" in done.stderr, done.stderr
    assert out.read_text() == "earlier" and (tmp_path / "study").read_text() == "a file"


def test_output_must_be_json(tmp_path):
    done = blemra("size", "cell11t", "--corners", "tt", "--temps", "27", "--trials", "1", "--seed", "7",
                  "--out", tmp_path / "sizes.txt", "--study", tmp_path / "study")
    assert done.returncode != 0 and "must be a .json file" in done.stderr


# A SHORT STUDY ON NGSPICE

def test_short_study_on_ngspice(tmp_path):
    # a study that make size left in build/size must neither be resumed nor refused here
    out = tmp_path / "sizes.json"
    done = blemra("size", "cell11t", "--corners", "tt", "--temps", "27", "--trials", "2", "--seed", "7",
                  "--out", out, "--study", tmp_path / "study")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "study" / "cell11t_tt_27_seed7.db").is_file()
    data = json.loads(out.read_text())
    assert sizes.check(data, "cell11t")
    assert data["command"] == f"blemra size cell11t --corners tt --temps 27 --trials 2 --seed 7 --out {out}"
    figures = data["figures"]["tt_27"]
    for name in ("snm.read_snm_mv", "write.write_margin_mv", "drv.drv_mv", "disturb.flips",
                 "column.rbl_100mv_ps", "column.dout_errors_guard", "leak.hold_leak_na"):
        assert name in figures, name
    assert data["mismatch"]["tt_27"]["snm.read_snm_mv"]["samples"] == 40
    assert set(data["faults"]) == {"q_short_n", "pullup_wide"}
    # read_correct_hs holds at ss_m40 and sf_m40 only, which this study does not run
    assert data["rows"]["read_correct_hs"] == {"figure": "column_hs.dout_errors_guard", "judged": False}
    assert all(judged["judged"] for name, judged in data["rows"].items() if name != "read_correct_hs")


# RBL WIRE AGAINST THE EXTRACTED CORE

def extracted_rbl(folder, cell, name):
    """The total capacitance on each RBL of a cell that signoff extracts, in farads."""
    nets = [name.format(column) for column in range(8)]
    found = pex_compare.totals(deck.extracted(folder, cell)[0], nets)
    return {column: found[net] for column, net in enumerate(nets)}


def test_rbl_wire_within_ten_percent_of_the_extracted_core_and_tile(tmp_path):
    widths = sizes.load(ROOT / "tests" / "cases" / "sizes_cell11t.json", "cell11t")["width_um"]
    whole = evaluation.rbl_wire(widths)
    core = whole - tech.RBL_PERIPHERY_AF * 1e-18
    for column, total in extracted_rbl(tmp_path, "core8x8", "RBL[{}]").items():
        assert total == pytest.approx(core, rel=0.10), (column, total, core)
    for column, total in extracted_rbl(tmp_path, "arr8x8", "rbl[{}]").items():
        assert total == pytest.approx(whole, rel=0.10), (column, total, whole)
