# ============================================================================
# test_power.py   Power of each block from the power bench
# ============================================================================

from pathlib import Path

import pytest

import power
from runlog import read_log
from transitions import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def test_shares_in_block_order():
    total, shares = power.read_breakdown(CASES / "power_run.log")
    assert total == pytest.approx(140.104065)
    assert [block for block, _ in shares] == list(power.BLOCKS)
    assert dict(shares)["mirror"] == pytest.approx(105.42)
    assert dict(shares)["comparator"] == pytest.approx(23.045)


def test_missing_block_fails():
    figures = read_log(CASES / "power_run.log")
    del figures["latch_uw"]
    with pytest.raises(MeasureError):
        power.breakdown(figures)


@pytest.mark.parametrize("name, value", [("mirror_uw", 107.0), ("mirror_uw", 104.0), ("total_uw", 1e6)])
def test_shares_that_do_not_add_up_fail(name, value):
    figures = read_log(CASES / "power_run.log")
    figures[name] = [value]
    with pytest.raises(MeasureError):
        power.breakdown(figures)


def test_repeated_or_garbled_share_fails():
    figures = read_log(CASES / "power_run.log")
    figures["dac_uw"] = [2.8553, 2.8553]
    with pytest.raises(MeasureError):
        power.breakdown(figures)
    figures["dac_uw"] = [None]
    with pytest.raises(MeasureError):
        power.breakdown(figures)
