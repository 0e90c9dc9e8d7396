# ============================================================================
# power.py   Power of each block from the power bench
# ============================================================================

from runlog import read_log
from transitions import MeasureError

BLOCKS = ("drivers", "core", "mirror", "dac", "comparator", "latch", "controller")
TOLERANCE = 0.005


def breakdown(figures):
    """(total, [(block, share)]) in uW from the power bench's figures.

    figures maps each name to its printed values, as read_log gives them.
    The shares must add up to total_uw within half a percent.
    """
    def one(name):
        values = figures.get(name)
        if not values or len(values) != 1 or values[0] is None:
            raise MeasureError(f"power: {name} missing, repeated or not a number")
        return values[0]

    total = one("total_uw")
    shares = [(block, one(f"{block}_uw")) for block in BLOCKS]
    if total <= 0:
        raise MeasureError(f"power: total_uw is {total}")
    added = sum(share for _, share in shares)
    if abs(added - total) > TOLERANCE * total:
        raise MeasureError(f"power: the blocks add up to {added:.4g} uW, total_uw is {total:.4g} uW")
    return total, shares


def read_breakdown(log):
    return breakdown(read_log(log))
