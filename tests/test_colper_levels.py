from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "colper" / "levels.sp"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return deck.extracted(tmp_path_factory.mktemp("extracted"), "colper")[0]


# DR4: a stored 0 discharges RBL, which must give DOUT low, so DOUT equals Q and not its inverse. The drivers
# hold BL at DIN and BLB at its inverse.
@pytest.mark.parametrize("din, rbl", [(0, 0), (1, 0), (0, 1), (1, 1)])
def test_extracted_colper_levels(tmp_path, extracted, din, rbl):
    vdd = 1.2
    found = deck.run(DECK, extracted, tmp_path, params={"din_level": din * vdd, "rbl_level": rbl * vdd})
    assert found["bl_v"] == pytest.approx(din * vdd, abs=0.01)
    assert found["blb_v"] == pytest.approx((1 - din) * vdd, abs=0.01)
    assert found["dout_v"] == pytest.approx(rbl * vdd, abs=0.01)
    assert found["sense_v"] == pytest.approx((1 - rbl) * vdd, abs=0.01)
    # the sense inverter is skewed, so a read 0 is sensed before RBL reaches mid-supply (656 mV at tt_27)
    assert 600 < found["trip_mv"] < 1100
