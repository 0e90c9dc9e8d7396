# ============================================================================
# testpin.py   Test-pin sweep of the testpin bench
# ============================================================================

from table import read_table
from transitions import MeasureError

MACS = 17


def sweep(path):
    """{pin voltage: (column currents, test currents)} from testpin.dat.

    Every pin voltage must hold MAC 0 to 16 in order, as the bench's nested
    sweep writes them.
    """
    table = read_table(path, needed=("icol", "itest", "vtester"))
    rows = len(table["icol"])
    if rows == 0 or rows % MACS:
        raise MeasureError(f"{path}: {rows} rows, not a whole number of MAC sweeps")
    curves = {}
    for start in range(0, rows, MACS):
        pins = table["vtester"][start:start + MACS]
        if max(pins) - min(pins) > 1e-6:
            raise MeasureError(f"{path}: the pin moves within one MAC sweep")
        pin = round(pins[0], 3)
        if pin in curves:
            raise MeasureError(f"{path}: pin {pin} V swept twice")
        column = table["icol"][start:start + MACS]
        test = table["itest"][start:start + MACS]
        if any(later <= earlier for earlier, later in zip(column, column[1:])):
            raise MeasureError(f"{path}: column current does not rise with MAC at pin {pin} V")
        curves[pin] = (column, test)
    return curves
