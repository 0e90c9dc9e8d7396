# ============================================================================
# test_testpin.py   Test-pin sweep of the testpin bench
# ============================================================================

from pathlib import Path

import pytest

import testpin
from transitions import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 1e-6


def write(path, pins, column=None):
    lines = [" v-sweep icol itest vtester"]
    for pin in pins:
        for mac in range(17):
            icol = column(mac) if column else UNIT * (mac + 0.95)
            lines.append(f" {mac} {icol:.6e} {UNIT * mac * (1 + pin / 100):.6e} {pin:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_each_pin_gets_its_own_sweep(tmp_path):
    curves = testpin.sweep(write(tmp_path / "testpin.dat", [0.3, 1.0]))
    assert sorted(curves) == [0.3, 1.0]
    column, test = curves[1.0]
    assert column[16] == pytest.approx(16.95e-6)
    assert test[16] == pytest.approx(16 * 1.01e-6)
    assert curves[0.3][1][16] == pytest.approx(16 * 1.003e-6)


def test_partial_sweep_fails():
    with pytest.raises(MeasureError):
        testpin.sweep(CASES / "testpin_short.dat")


def test_falling_column_fails(tmp_path):
    path = write(tmp_path / "testpin.dat", [0.3], column=lambda mac: UNIT * (17 - mac))
    with pytest.raises(MeasureError):
        testpin.sweep(path)


def test_pin_moving_within_a_sweep_fails(tmp_path):
    path = write(tmp_path / "testpin.dat", [0.3, 1.0])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("3.000000e-01", "4.000000e-01")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        testpin.sweep(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "testpin.dat"
    path.write_text(" v-sweep icol itest\n 0 1e-6 0\n")
    with pytest.raises(MeasureError):
        testpin.sweep(path)
