# ============================================================================
# test_runlog.py   Figures of run logs and the runs of a bench
# ============================================================================

from pathlib import Path

import pytest

import runlog
from transitions import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder / "run.log"


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def test_reads_printed_figures_and_skips_measure_lines():
    path = CASES / "power_run.log"
    assert runlog.figure(path, "total_uw") == pytest.approx(140.104065)
    assert runlog.figure(path, "code") == 16
    assert runlog.figure(path, "vsupply") == 1.8
    assert "charge" not in runlog.read_log(path)


def test_negative_figure_keeps_its_sign(tmp_path):
    path = log(tmp_path, "offset_lsb = -3.4e-03\n")
    assert runlog.figure(path, "offset_lsb") == pytest.approx(-0.0034)


@pytest.mark.parametrize("text", ["code = 5x\n", "code = nan\n", "code = 5\ncode = 6\n", "other = 1\n", ""])
def test_garbled_missing_or_repeated_figure_fails(tmp_path, text):
    path = log(tmp_path, text)
    with pytest.raises(MeasureError):
        runlog.figure(path, "code")


def test_garbled_figure_fails_only_when_asked_for(tmp_path):
    path = log(tmp_path, "code = 5\nrelease_mv = oops\n")
    assert runlog.figure(path, "code") == 5


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        runlog.figure(tmp_path / "run.log", "code")


# ----------------------------------------------------------------------------
# runs of a bench
# ----------------------------------------------------------------------------

def convert_runs(folder, codes):
    for mac, code in codes.items():
        log(folder / f"tt_mac_{mac}", f"code = {code}\ncode_error = {abs(code - mac)}\n")


def test_transfer_pairs_each_mac_with_its_code(tmp_path):
    codes = {mac: mac for mac in range(17)}
    codes[9], codes[10] = 10, 9
    convert_runs(tmp_path, codes)
    log(tmp_path / "tt_mac_15_rsource_2k", "code = 3\n")
    log(tmp_path / "ss_mac_15", "code = 2\n")
    points = runlog.transfer(tmp_path)
    assert [mac for mac, _ in points] == list(range(17))
    assert points[9] == (9, 10) and points[10] == (10, 9)
    assert points[15] == (15, 15)


def test_transfer_without_every_mac_fails(tmp_path):
    convert_runs(tmp_path, {mac: mac for mac in range(16)})
    with pytest.raises(MeasureError):
        runlog.transfer(tmp_path)


def test_samples_come_in_numeric_order(tmp_path):
    for sample, value in ((1, 0.97), (2, 1.01), (9, 0.99), (10, 1.03)):
        log(tmp_path / f"tt_sample_{sample}", f"iunit_ua = {value}\n")
    log(tmp_path / "ff", "iunit_ua = 2\n")
    assert runlog.sample_values(tmp_path, "tt", "iunit_ua") == [0.97, 1.01, 0.99, 1.03]


def test_no_samples_fails(tmp_path):
    log(tmp_path / "tt", "iunit_ua = 1\n")
    with pytest.raises(MeasureError):
        runlog.sample_values(tmp_path, "tt", "iunit_ua")


def test_cells_of_a_run_say_which_are_extracted(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench inl\n* rocmac_core, extracted by Magic\n.subckt rocmac_core a b\nX0 a b\n.ends\n"
        "* rwl_driver\n.subckt rwl_driver act rwl\n.ends\n")
    assert runlog.cells_of_run(tmp_path) == {"rocmac_core": True, "rwl_driver": False}


@pytest.mark.parametrize("text", ["* The cells\n", "* other\n.subckt cim_cell a\n.ends\n", ".subckt cim_cell a\n"])
def test_cells_without_notes_or_a_missing_file_fail(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError):
        runlog.cells_of_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        runlog.cells_of_run(tmp_path)
