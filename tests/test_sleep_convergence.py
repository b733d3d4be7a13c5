import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sleep_convergence", ROOT / "benches" / "studies" / "sleep_convergence.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SAME = {"vdda_mv": 600.0, "vdda_offset_mv": 0.01, "sleep_current_na": 5.0, "vdd_sleep_na": 3.0,
        "vret_sleep_na": 2.0, "data_errors": 0, "rbl_lost": 0}


# COMPARISON

def test_equal_figures_agree():
    assert study.misses(SAME, dict(SAME)) == []


@pytest.mark.parametrize("after, agree", [
    (2.0198, True), (2.0202, False),   # 0.99 % and 1.01 % above
    (1.9802, True), (1.9798, False),   # and below
])
def test_one_percent_either_side(after, agree):
    found = study.misses(SAME, {**SAME, "vret_sleep_na": after})
    assert (found == []) == agree
    assert all("vret_sleep_na" in line for line in found)


@pytest.mark.parametrize("before, after", [(0, 1), (1, 0)])
def test_counts_must_be_equal_in_both_orders(before, after):
    found = study.misses({**SAME, "data_errors": before}, {**SAME, "data_errors": after})
    assert len(found) == 1 and found[0].startswith("data_errors")


def test_a_negative_figure_is_compared_by_its_size():
    # VRET sinks a little under the wrong-sense fault at ss_m40
    assert study.misses({**SAME, "vret_sleep_na": -3.8374e-5}, {**SAME, "vret_sleep_na": -3.8375e-5}) == []
    assert study.difference_pct(-2.0, -2.1) == pytest.approx(-5.0)


def test_a_figure_from_zero_is_a_miss():
    assert study.misses({**SAME, "vdda_offset_mv": 0.0}, {**SAME, "vdda_offset_mv": 1e-9})


@pytest.mark.parametrize("side", ["before", "after"])
def test_a_missing_figure_is_a_miss(side):
    short = {name: value for name, value in SAME.items() if name != "rbl_lost"}
    pair = (short, SAME) if side == "before" else (SAME, short)
    assert study.misses(*pair) == ["rbl_lost missing"]


def test_the_table_shows_a_missing_figure_and_the_gate_still_fails():
    short = {name: value for name, value in SAME.items() if name != "vdd_sleep_na"}
    text = study.table({("clean", "tt_27"): {"before": SAME, "after": short}})
    assert "| clean | tt_27 | vdd_sleep_na | 3 | missing |  |" in text
    assert study.misses(SAME, short) == ["vdd_sleep_na missing"]


# THE TWO FORMS OF THE BENCH

def test_forms_differ_in_the_option_line_alone():
    forms = study.forms(study.BENCH.read_text())
    before, after = forms["before"].splitlines(), forms["after"].splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert changed[0][0] == study.BEFORE and changed[0][1].startswith(".option itl1=")
    assert "rusage totiter" in forms["after"] and "xdut.xr0c0_q" in forms["after"]


@pytest.mark.parametrize("text, message", [
    ("title\nop\n", "found 0"),
    ("title\n.option itl1=500\n.option itl1=500\nop\n", "found 2"),
    ("title\n.option itl1=5000\nop\n", "still holds the old line"),
    ("title\n.option itl1=500\n", "one 'op' line"),
])
def test_a_bench_of_another_shape_is_refused(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.forms(text)


def test_only_faults_on_sleep_rows_are_taken(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('''
[[spec]]
name = "sleep_offset"
figure = "sleep.vdda_offset_mv"
[[spec]]
name = "write_margin"
figure = "write.write_margin_mv"
[[fault]]
patch = "a.patch"
fails = "spec:sleep_offset"
[[fault]]
patch = "a.patch"
fails = "spec:sleep_offset"
[[fault]]
patch = "b.patch"
fails = "spec:write_margin"
[[fault]]
patch = "c.patch"
fails = "lvs"
''')
    assert study.patches(config) == ["a.patch"]
    assert set(study.patches()) == {"tests/faults/retention_wrong_sense.patch", "tests/faults/header_on.patch"}
