# ============================================================================
# test_crossings.py   Figures and verdicts of the crossing record
# ============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
from crossings import RecordError, read_figures  # noqa: E402

LOG = """\
inl tt temp=-20.0 vdd=1.62: mir_rbl_mv=426.31, inl_lsb=0.016408, bl_shift_mv=1.508
loop tt temp=-20.0 vdd=1.62: pm_mac0_deg=84.168, pm_mirror_deg=66.769
unit tt temp=-20.0 vdd=1.62: iunit_ua=0.99112, unit_drain_pct=0.32426
comp_step tt temp=-20.0 vdd=1.62: net_now=-15.5..3.5, wrong_decisions=0, release_mv=1.9618
first tt temp=-20.0 vdd=1.62: error_lsb=0.015672, t0_lsb=0.48947
row unit_drain, missed on the schematic: 0.3242649 % (at most 0.3) at tt temp=-20.0 vdd=1.62
"""


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def test_reads_each_bench():
    figures = read_figures(LOG)
    assert figures["inl"] == {"mir_rbl_mv": 426.31, "inl_lsb": 0.016408, "bl_shift_mv": 1.508}
    assert figures["loop"]["pm_mirror_deg"] == 66.769
    assert figures["comp_step"] == {"wrong_decisions": 0.0, "release_mv": 1.9618}
    assert figures["first"]["error_lsb"] == 0.015672


def test_negative_figure_keeps_its_sign():
    figures = read_figures("first ss: error_lsb=0.1, offset_lsb=-0.0074\n", benches=("first",))
    assert figures["first"]["offset_lsb"] == -0.0074


def test_missing_bench_fails():
    figures = read_figures(LOG.replace("first tt", "other tt"))
    assert isinstance(figures["first"], RecordError)


@pytest.mark.parametrize("line", [
    "first tt: ngspice: Error: no such vector, Error: RHS invalid",
    "first tt: error_lsb=0.1x",
    "first tt: error_lsb=nan",
    "first tt: ",
    "first tt: error_lsb=0.1\nfirst tt: error_lsb=0.2",
])
def test_garbled_bench_fails(line):
    figures = read_figures(line + "\n", benches=("first",))
    assert isinstance(figures["first"], RecordError)


# ----------------------------------------------------------------------------
# verdicts
# ----------------------------------------------------------------------------

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
INL = "INL over MAC 0 to 16, untrimmed, column with the extracted core"
PM = "Clamp loop phase margin at MAC 0, loaded with the extracted bitline"
STRETCH = "INL at typical, column with the extracted core (stretch)"


def table(path, *lines):
    path.mkdir(parents=True, exist_ok=True)
    (path / "table.md").write_text(HEADER + "".join(f"| {' | '.join(line)} |\n" for line in lines))


def verdict_lines(inl="0.1", inl_status="met on the schematic", pm="80"):
    return [(INL, "at most 0.5", inl, "LSB", "x", inl, inl, inl_status),
            (STRETCH, "at most 0.25", inl, "LSB", "x", inl, inl, inl_status.replace("schematic", "schematic (stretch)")),
            (PM, "at least 55", pm, "deg", "x", pm, pm, "met on the schematic")]


@pytest.fixture
def project(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_rows_are_keyed_by_their_words_and_includes_are_locked(project):
    rows = crossings.read_rows()
    assert rows[INL]["name"] == "inl" and rows[INL]["locked"]
    assert rows["DAC common drain minus rbl over words 0 to 23"]["locked"] is False


def test_verdicts_are_signoffs_own(project, tmp_path):
    table(tmp_path / "spec", *verdict_lines("0.7", "missed on the schematic"))
    verdicts = crossings.read_verdicts_of(tmp_path, crossings.read_rows())
    assert verdicts["inl"].missed and not verdicts["inl"].met
    assert verdicts["inl"].worst == "0.7" and verdicts["inl"].limit == "at most 0.5"
    assert verdicts["pm_mac0"].met


def test_unknown_row_or_missing_table_fails(project, tmp_path):
    with pytest.raises(RecordError):
        crossings.read_verdicts_of(tmp_path, crossings.read_rows())
    table(tmp_path / "spec", ("A row of another project", "at most 1", "0", "", "x", "0", "0", "met"))
    with pytest.raises(RecordError):
        crossings.read_verdicts_of(tmp_path, crossings.read_rows())


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

def crossing_runs(folder, missed="ff_1.62_85", without=None):
    for crossing in crossings.crossings():
        lines = verdict_lines(*(("0.7", "missed on the schematic") if crossing.name == missed else ()))
        if crossing.name == without:
            lines = lines[:2]
        table(folder / crossing.name / "spec", *lines)
        (folder / f"{crossing.name}.log").write_text("first x: error_lsb=0.02, t0_lsb=0.48\n")
    run = folder / "tt_1.62_-20" / "spec" / "inl" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* rocmac_core, extracted by Magic\n.subckt rocmac_core a\n.ends\n"
                                     "* rwl_driver\n.subckt rwl_driver a\n.ends\n")


def test_record_prints_every_miss_from_the_verdicts(project, tmp_path):
    crossing_runs(tmp_path)
    out = tmp_path / "crossings.rst"
    assert crossings.report(tmp_path, out) == 0
    text = out.read_text()
    assert text.count("miss**") == 1 and "**0.7 miss**" in text and "0.7 (stretch miss)" in text
    assert "ff at 1.62 V and 85 C: inl is 0.7 LSB, against at most 0.5 LSB." in text
    assert "inl_tt is" not in text
    assert "rocmac_core from their extracted layouts and rwl_driver from schematics" in text
    assert "Generated by scripts/crossings.py" in text


def test_a_row_without_a_verdict_fails(project, tmp_path):
    crossing_runs(tmp_path, without="ss_1.98_85")
    out = tmp_path / "crossings.rst"
    assert crossings.report(tmp_path, out) == 1
    assert "ss at 1.98 V and 85 C: pm_mac0 has no verdict." in out.read_text()


def test_a_table_without_rows_fails(project, tmp_path):
    crossing_runs(tmp_path, without="ss_1.98_85")
    table(tmp_path / "ss_1.98_85" / "spec")
    out = tmp_path / "crossings.rst"
    assert crossings.report(tmp_path, out) == 1
    assert "ss at 1.98 V and 85 C: signoff's table holds no row." in out.read_text()


def test_missing_runs_fail(project, tmp_path):
    out = tmp_path / "crossings.rst"
    assert crossings.report(tmp_path, out) == 1
    text = out.read_text()
    assert "no such file" in text and "No row is missed" in text and "incomplete" in text


def test_passive_crossings_add_corners_to_the_column(project, tmp_path):
    path = tmp_path / "passives.toml"
    crossings.passives_config(path)
    config = tomllib.loads(path.read_text())
    assert config["include"] == "signoff/rocmac.toml"
    assert {corner["res"] for corner in config["corner"]} == {"low", "high"}


def test_crossings_leave_out_the_locked_corners(project):
    found = {(crossing.process, crossing.vdd, crossing.temp, crossing.resistors)
             for crossing in crossings.crossings()}
    assert len(found) == 18
    assert ("ss", 1.62, -20, "high") not in found and ("fs", 1.62, 85, "typical") not in found
    assert ("ss", 1.62, -20, "low") in found and ("ff", 1.98, 85, "high") in found
    assert ("ff", 1.98, -20, "low") in found
