import re
from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "leak.sp"
POST = "benches/leak_post.py"
CASES = ROOT / "tests" / "cases" / "leak"
RETENTION = 0.6  # V, the leakage row's vdd
STATES = ("q0", "q1", "read0")
POLARITIES = ("bl_high", "blb_high")
SOURCES = ("vdda", "vss", "wl", "rwl", "bl", "blb", "rbl")


# HELPERS

def simulate(cells, folder, **params):
    """Run the bench and its post script at tt_27 with VDDA at the retention supply, and return every figure."""
    figures = deck.run(BENCH, cells, folder, corner="tt", temp=27, vdd=RETENTION, params=params)
    log = (Path(folder) / "run.log").read_text()
    problems = [line for line in log.splitlines() if "error" in line.lower() or "failed" in line.lower()]
    assert not problems, problems
    result, post = deck.post(POST, folder, vdd=RETENTION)
    assert result.returncode == 0, result.stderr
    return {**figures, **post}


def other(polarity):
    return POLARITIES[1 - POLARITIES.index(polarity)]


def write_currents(folder, totals_pa):
    """A currents file in which each case's sources deliver the given total.

    VDDA, BL and RBL deliver half, three tenths and a fifth of it (negative in
    ngspice's sign), VSS and BLB absorb it, and WL and RWL carry nothing.
    """
    share = dict(vdda=-0.5, vss=0.9, wl=0, rwl=0, bl=-0.3, blb=0.1, rbl=-0.2)
    lines = ["case " + " ".join(SOURCES)]
    for case, total in totals_pa.items():
        lines.append(case + " " + " ".join(f"{share[source] * total * 1e-12:.6e}" for source in SOURCES))
    (folder / "leak_currents.txt").write_text("\n".join(lines) + "\n")


def assert_fails(folder, message):
    result, figures = deck.post(POST, folder, vdd=RETENTION)
    assert result.returncode == 1
    assert result.stdout.strip() == ""
    assert not figures
    assert message in result.stderr


# WORST CASE

@pytest.mark.parametrize("worst_state", STATES)
@pytest.mark.parametrize("worse_polarity", POLARITIES)
def test_worst_state_and_polarity(tmp_path, worst_state, worse_polarity):
    # the worse polarity alternates from state to state, so each order is picked somewhere
    totals = {}
    expected = {}
    for index, state in enumerate(STATES):
        top = 40.0 if state == worst_state else 30.0 - 5 * index
        high = worse_polarity if index % 2 == 0 else other(worse_polarity)
        totals[f"{state}_{high}"] = top
        totals[f"{state}_{other(high)}"] = top - 3 - index
        expected[f"leak_{state}_na"] = top / 1e3
    write_currents(tmp_path, totals)

    result, figures = deck.post(POST, tmp_path, vdd=RETENTION)
    assert result.returncode == 0, result.stderr
    for case, total in totals.items():
        assert figures[f"leak_{case}_na"] == pytest.approx(total / 1e3, abs=1e-6)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6)
    assert figures["hold_leak_na"] == pytest.approx(0.040, abs=1e-6)


def test_sum_of_delivered_currents(tmp_path):
    # VDDA, RWL, BL and RBL deliver 12.5 + 0.3 + 6 + 10 = 28.8 pA, and VSS, WL and BLB absorb as much
    row = dict(vdda=-12.5, vss=27.0, wl=0.5, rwl=-0.3, bl=-6.0, blb=1.3, rbl=-10.0)
    lines = ["case " + " ".join(SOURCES)]
    for state in STATES:
        for polarity in POLARITIES:
            lines.append(f"{state}_{polarity} " + " ".join(f"{row[source]}e-12" for source in SOURCES))
    (tmp_path / "leak_currents.txt").write_text("\n".join(lines) + "\n")
    result, figures = deck.post(POST, tmp_path, vdd=RETENTION)
    assert result.returncode == 0, result.stderr
    assert figures["hold_leak_na"] == pytest.approx(0.0288, abs=1e-6)


def test_schematic_currents_file():
    # written by benches/leak.sp, still with its 0.1 ns maximum step, on the schematic at tt_27 with VDDA at
    # 0.6 V; read 0 with BL high is worst, 13.6025 + 5.6798 + 10.8394 pA from VDDA, BL and RBL
    result, figures = deck.post(POST, CASES / "tt_27", vdd=RETENTION)
    assert result.returncode == 0, result.stderr
    assert figures["leak_read0_na"] == figures["hold_leak_na"] == pytest.approx(0.030122, abs=1e-6)
    assert figures["leak_q0_na"] == pytest.approx(0.029861, abs=1e-6)
    assert figures["leak_q1_na"] == figures["leak_q1_blb_high_na"] == pytest.approx(0.017369, abs=1e-6)


# BAD INPUT

def test_missing_file(tmp_path):
    assert_fails(tmp_path, "leak_currents.txt: missing")


def test_empty_file(tmp_path):
    (tmp_path / "leak_currents.txt").write_text("\n")
    assert_fails(tmp_path, "leak_currents.txt: empty")


def test_failed_measure():
    # a measure that fails leaves its current out of the row
    assert_fails(CASES / "failed_measure", "leak_currents.txt:5: expected 7 finite currents")


def test_garbled_number():
    assert_fails(CASES / "garbled_text", "leak_currents.txt:6: not a case and its currents")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "missing cases ['q1_blb_high']"),
    (lambda lines: lines + [lines[1]], "case read0_bl_high given twice"),
    (lambda lines: [lines[0].replace(" rbl", " rbl_x")] + lines[1:], "does not name the case and the sources"),
    (lambda lines: [lines[0]] + [lines[1].replace("-1.36025E-11", "nan")] + lines[2:], "expected 7 finite currents"),
    (lambda lines: lines + ["q2_bl_high" + lines[1][len("read0_bl_high"):]], "unknown cases ['q2_bl_high']"),
])
def test_bad_table(tmp_path, change, message):
    lines = (CASES / "tt_27" / "leak_currents.txt").read_text().splitlines()
    (tmp_path / "leak_currents.txt").write_text("\n".join(change(lines)) + "\n")
    assert_fails(tmp_path, message)


def test_window_outside_the_run(tmp_path):
    # ngspice averages a window past the end of the run to 0 without an error
    lines = (CASES / "tt_27" / "leak_currents.txt").read_text().splitlines()
    lines[3] = "q0_bl_high" + " 0" * len(SOURCES)
    (tmp_path / "leak_currents.txt").write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, "every current of q0_bl_high is 0")


# TIME STEP

def seconds(token):
    scale = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3)
    return float(token[:-1]) * scale[token[-1]] if token[-1] in scale else float(token)


def deck_statements():
    """The bench's lines with continuations joined."""
    statements = []
    for line in BENCH.read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def corners(statement):
    """The times of a pwl source's corners."""
    points = re.findall(r"\{[^}]*\}|[^\s()]+", statement.split("pwl(", 1)[1])
    return [seconds(time) for time in points[0::2]]


def test_ticks_cover_the_write_and_read():
    # The wait runs with a relaxed maximum step, so Vticks must hold the step to 0.1 ns up to the last corner
    # of every bias source, and the saved data must hold a point before the window opens.
    statements = deck_statements()
    ticks = corners(next(line for line in statements if line.startswith("Vticks ")))
    bias = [time for line in statements if line.startswith("V") and "pwl(" in line and not line.startswith("Vticks ")
            for time in corners(line)]
    gaps = [later - earlier for earlier, later in zip(ticks, ticks[1:])]
    assert bias and ticks[0] == 0 and ticks[-1] >= max(bias)
    assert max(gaps) <= 0.1e-9 + 1e-18

    tran = next(line for line in statements if line.startswith("tran "))
    _, _, start, largest = (seconds(token) for token in tran.split()[1:])
    opens = min(seconds(time) for time in re.findall(r"from=(\S+)", BENCH.read_text()))
    assert opens == pytest.approx(50e-6)
    assert largest <= opens - start


# STUB CELLS

def test_hand_calculation(tmp_path):
    # 0.6 V across 600 Mohm is 1.000 nA in every case
    figures = simulate(CASES / "vdda_600meg.spice", tmp_path)
    for state in STATES:
        for polarity in POLARITIES:
            assert figures[f"leak_{state}_{polarity}_na"] == pytest.approx(1.0, abs=1e-4)
    assert figures["hold_leak_na"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("r_bl, r_blb, bl_high_na, blb_high_na", [
    ("1.2g", "2.4g", 2.25, 1.75),
    ("2.4g", "1.2g", 1.75, 2.25),
])
def test_bitline_polarity(tmp_path, r_bl, r_blb, bl_high_na, blb_high_na):
    # 1 nA from VDDA at 0.6 V, 0.25 nA from RBL at 1.2 V, and 1 or 0.5 nA from whichever bitline is at 1.2 V
    figures = simulate(CASES / "bitline_stub.spice", tmp_path, r_bl=r_bl, r_blb=r_blb)
    for state in STATES:
        assert figures[f"leak_{state}_bl_high_na"] == pytest.approx(bl_high_na, abs=1e-4)
        assert figures[f"leak_{state}_blb_high_na"] == pytest.approx(blb_high_na, abs=1e-4)
        assert figures[f"leak_{state}_na"] == pytest.approx(2.25, abs=1e-4)
    assert figures["hold_leak_na"] == pytest.approx(2.25, abs=1e-4)


@pytest.mark.parametrize("r_one, r_read, q1_na, read0_na", [
    ("300meg", "1.2g", 3.0, 2.0),
    ("600meg", "400meg", 2.0, 4.0),
])
def test_written_and_read_states(tmp_path, r_one, r_read, q1_na, read0_na):
    # 1 nA from VDDA in every state, 0.6 V across r_one once Q = 1 is written, 1.2 V across r_read once G9 is read high
    figures = simulate(CASES / "memory_stub.spice", tmp_path, r_one=r_one, r_read=r_read)
    assert figures["leak_q0_na"] == pytest.approx(1.0, abs=1e-4)
    assert figures["leak_q1_na"] == pytest.approx(q1_na, abs=1e-4)
    assert figures["leak_read0_na"] == pytest.approx(read0_na, abs=1e-4)
    assert figures["hold_leak_na"] == pytest.approx(max(q1_na, read0_na), abs=1e-4)
    assert figures["leak_read0_q_mv"] == pytest.approx(0, abs=1)
    assert figures["leak_read0_g9_mv"] == pytest.approx(1200, abs=1)


# SCHEMATIC

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """One run of the bench on the schematic, shared by the tests below."""
    return simulate(deck.schematic_cells(), tmp_path_factory.mktemp("schematic"))


def test_read0_state_is_worst(schematic):
    # DR9. The read-0 state leads the Q = 0 state by about 0.26 pA at the first sizes. Max steps from 0.1 to
    # 10 ns and reltol from 1e-4 to 1e-6 moved each figure by under 0.3 fA, and figures are printed to 1 fA,
    # so 0.01 pA of tolerance only absorbs numerical scatter.
    tolerance_na = 1e-5
    figures = schematic
    others = max(figures["leak_q0_na"], figures["leak_q1_na"])
    assert figures["leak_read0_na"] >= others - tolerance_na
    assert figures["hold_leak_na"] == pytest.approx(figures["leak_read0_na"], abs=tolerance_na)

    # the state has Q low and G9 well above the 0.2 V that an operating point leaves
    assert figures["leak_read0_q_mv"] < 10
    assert figures["leak_read0_g9_mv"] > 400


def test_schematic_against_study(schematic):
    # The study gives 87.35 pA from 49.5 to 50.5 us and the bench measures from 50 to 50.5 us, with a coarser
    # step, so the figure must lie above the study's and within 8% of it. The worst case must be the study's,
    # read 0 with BL high.
    figures = schematic
    assert 0.08735 <= figures["hold_leak_na"] <= 0.08735 * 1.08
    assert figures["hold_leak_na"] == figures["leak_read0_bl_high_na"]
