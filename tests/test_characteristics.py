# ============================================================================
# test_characteristics.py   Datasheet rows from a sign-off run
# ============================================================================

from pathlib import Path

import pytest

import characteristics as table
from characteristics import Entry
from transitions import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def entries(*pairs):
    return [Entry(where, value, "LSB", "schematic") for where, value in pairs]


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def test_values_are_grouped_by_row():
    values = table.read_values(CASES / "values.csv")
    assert [entry.value for entry in values["inl"]] == [0.0253075, 0.0166, 0.0456248]
    assert values["unit_sigma"][0].where == "tt, sigma/mean of 30 samples"
    assert values["unit_sigma"][0].unit == ""


@pytest.mark.parametrize("text", ["row,where,value\ninl,tt,1\n", "row,where,value,unit,netlist\ninl,tt,x,LSB,schematic\n",
                                  "row,where,value,unit,netlist\ninl,tt,nan,LSB,schematic\n",
                                  "row,where,value,unit,netlist\ninl,tt,,LSB,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        table.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        table.read_values(tmp_path / "values.csv")


def test_statuses_are_keyed_by_the_row_words():
    statuses = table.read_statuses(CASES / "table.md")
    assert statuses["INL over MAC 0 to 16, untrimmed"] == "met on the schematic"
    assert statuses["Unit current at rbl + 50 mV against rbl, cold corners"] == "missed on the schematic"


def test_verdicts_keep_the_table_order_and_columns():
    verdicts = table.read_verdicts(CASES / "table.md")
    assert verdicts[0]["Row"] == "INL over MAC 0 to 16, untrimmed"
    assert (verdicts[0]["Worst"], verdicts[0]["Where"], verdicts[0]["Limit"]) == ("0.045625", "fs", "at most 0.5")
    assert verdicts[2]["Status"] == "missed on the schematic"


def test_garbled_status_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table.md").read_text().replace("| LSB | fs |", "| LSB fs |"))
    with pytest.raises(MeasureError):
        table.read_statuses(path)
    with pytest.raises(MeasureError):
        table.read_statuses(tmp_path / "absent.md")


def test_pending_reason_of_a_row_a_pattern_and_a_part():
    pending = table.read_pending(CASES / "pending")
    assert table.pending_reason(pending, "rocmac", "model_agreement") == \
        "the real-number model and its bench are not built yet"
    assert "Icarus" in table.pending_reason(pending, "rocmac", "sar_reset")
    assert table.pending_reason(pending, "rocmac", "gain_sigma", "model").startswith("model is not built yet")
    assert table.pending_reason(pending, "rocmac", "inl", "inl") is None
    assert table.pending_reason(pending, "rocmac_core", "model_agreement") is None


def test_included_rows_are_locked(tmp_path):
    (tmp_path / "a.limits.toml").write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n'
                                            '[[spec]]\nname = "inl"\nfigure = "inl.inl_lsb"\nmax = 0.5\n')
    (tmp_path / "a.toml").write_text('include = "a.limits.toml"\n'
                                     '[[spec]]\nname = "own"\nfigure = "unit.iunit_ua"\nmin = 1\n')
    corners, rows = table.read_config("a.toml", tmp_path)
    assert corners == ["tt", "ss"]
    assert [(row["name"], row["locked"]) for row in rows] == [("inl", True), ("own", False)]
    with pytest.raises(MeasureError):
        table.read_config("absent.toml", tmp_path)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def test_spread_in_both_orders():
    assert table.spread([0.2, 0.7, 0.1]) == (0.1, 0.7)
    assert table.spread([0.7, 0.1, 0.2]) == (0.1, 0.7)
    with pytest.raises(MeasureError):
        table.spread([])


def test_typical_is_the_worst_nominal_value_toward_the_limit():
    first = entries(("tt mac=7", 0.2), ("tt mac=8", 0.5), ("ff mac=7", 0.9))
    second = entries(("tt mac=8", 0.5), ("tt mac=7", 0.2), ("ff mac=7", 0.9))
    for pairs in (first, second):
        assert table.typical(pairs, "max") == 0.5
        assert table.typical(pairs, "min") == 0.2


def test_typical_leaves_out_samples_and_keeps_statistics():
    assert table.typical(entries(("tt sample 1", 0.3), ("tt sample 2", 0.1)), "max") is None
    assert table.typical(entries(("tt mac=15 sample 1", 1.0), ("tt mac=15", 0.0)), "max") == 0.0
    assert table.typical(entries(("tt, sigma of 16 samples", 0.42),), "max") == 0.42
    assert table.typical(entries(("ss", 1.0), ("sf", 2.0)), "min") is None


CORE_DRAWN = {"rocmac_core": True, "rwl_driver": False}
ALL_SCHEMATIC = {"cim_cell": False}


def test_source_follows_the_netlist_and_the_runs():
    drawn = {"rocmac_core": True, "out_mirror": True}
    mixed = {"rocmac_core": True, "rwl_driver": False, "cur_comp": False}
    assert table.source(["layout"], [drawn]) == "extracted layout"
    assert table.source(["configured"], [drawn]) == "extracted layout"
    assert table.source(["model"], []) == "model"
    assert table.source(["schematic", "schematic"], [mixed, mixed]) == \
        "extracted layout, cur_comp, rwl_driver schematic"
    assert table.source(["schematic"], [{"cim_cell": False}] * 2) == "schematic"
    logic = dict(mixed, sky130_fd_sc_hd__inv_1=False, sky130_fd_sc_hd__inv_2=False)
    assert table.source(["schematic"], [logic]) == "extracted layout, cur_comp, rwl_driver, kit logic cells schematic"
    for netlists, runs in ((["schematic"], [drawn, mixed]), (["schematic", "layout"], [drawn]),
                           (["rc"], [drawn]), (["schematic"], []), (["layout"], [mixed]),
                           (["configured"], [mixed])):
        with pytest.raises(MeasureError):
            table.source(netlists, runs)


def test_result_from_the_status():
    assert table.result("met on the schematic", False) == "met"
    assert table.result("missed on the schematic", False) == "**missed**"
    assert table.result("met on the schematic (stretch)", True) == "met, stretch"
    assert table.result("not measured", False, "no bench") == "not run (no bench)"
    with pytest.raises(MeasureError):
        table.result("not measured", False)
    with pytest.raises(MeasureError):
        table.result("passed", False)


def test_condition_words():
    assert table.condition({"name": "inl"}, CORNERS) == "every corner"
    assert table.condition({"corners": ["tt"], "at": {"mac": list(range(17))}}, CORNERS) == "tt, MAC 0 to 16"
    assert table.condition({"corners": ["ss", "sf"]}, CORNERS) == "ss and sf"
    assert table.condition({"at": {"mac": [15, 16], "tm0": [0, 1]}}, CORNERS) == \
        "every corner, MAC 15 and 16, tm0 0 and 1"
    assert table.condition({"samples": 30, "statistic": "sigma/mean"}, CORNERS) == "tt, sigma/mean of 30 samples"
    assert table.condition({"samples": 16, "corners": CORNERS}, CORNERS) == "every corner, each of 16 samples"


# ----------------------------------------------------------------------------
# lines
# ----------------------------------------------------------------------------

MOST = {"name": "inl", "figure": "inl.inl_lsb", "max": 0.5, "unit": "LSB", "about": "INL", "locked": True}
LEAST = {"name": "pm", "figure": "loop.pm_deg", "min": 55, "unit": "deg", "about": "margin", "locked": False}


def test_line_of_a_met_row():
    values = entries(("tt", 0.0253), ("fs", 0.0456), ("ss", 0.0166))
    line = table.line(MOST, CORNERS, values, "met on the schematic", [CORE_DRAWN], None)
    assert (line.least, line.typical, line.greatest, line.worst) == ("0.0166", "0.0253", "0.0456", "0.0456")
    assert (line.limit, line.source, line.result) == ("at most 0.5", "extracted layout, rwl_driver schematic", "met")


def test_model_and_logic_rows_name_their_own_source():
    model_row = dict(MOST, name="model_agreement", figure="model.inl_diff_lsb")
    line = table.line(model_row, CORNERS, entries(("tt", 0.0024)), "met on the schematic", [], None)
    assert line.source.startswith("model")
    logic_row = dict(MOST, name="sar_bench", figure="sar_sim.failures")
    line = table.line(logic_row, CORNERS, entries(("tt", 0)), "met", [], None)
    assert "Icarus" in line.source


def test_worst_of_a_least_limit_is_the_least():
    values = entries(("tt", 83.4), ("ff", 82.06))
    line = table.line(LEAST, CORNERS, values, "met on the schematic", [ALL_SCHEMATIC], None)
    assert line.worst == "82.06" and line.limit == "at least 55" and line.typical == "83.4"


def test_line_of_a_row_not_run():
    line = table.line(MOST, CORNERS, [], "not measured", [], "its bench is not built yet")
    assert (line.least, line.greatest, line.source) == (table.NONE, table.NONE, table.NONE)
    assert line.result == "not run (its bench is not built yet)"
    assert "was not run, because its bench" in table.open_item(line)


def test_missed_row_is_printed_as_a_miss():
    values = entries(("ss", 0.313), ("sf", 0.333))
    row = dict(MOST, corners=["ss", "sf"], unit="%")
    line = table.line(row, CORNERS, values, "missed on the schematic", [ALL_SCHEMATIC], "a 6/6 source would meet it")
    assert line.result == "**missed**"
    assert table.open_item(line).startswith("``inl`` is missed with 0.333 % against at most 0.5 % (ss and sf).")


def test_status_that_contradicts_the_values_fails():
    with pytest.raises(MeasureError):
        table.line(MOST, CORNERS, [], "met on the schematic", [], None)
    with pytest.raises(MeasureError):
        table.line(MOST, CORNERS, entries(("tt", 0.1)), "not measured", [CORE_DRAWN], "reason")


def test_list_table_has_a_line_for_each_row():
    line = table.line(MOST, CORNERS, entries(("tt", 0.1)), "met on the schematic", [CORE_DRAWN], None)
    text = table.list_table([line, line])
    assert text[0] == ".. list-table::"
    assert sum(entry.startswith("   * - ") for entry in text) == 3


def test_punctuation_cells_are_escaped():
    line = table.line(dict(MOST, unit="%"), CORNERS, [], "not measured", [], "no bench")
    text = table.list_table([line])
    assert "     - \\%" in text and f"     - \\{table.NONE}" in text
    assert "     - at most 0.5" in text


def test_rst_table_gives_widths_only_when_asked():
    assert table.rst_table([["Row", "Value"], ["inl", "0.1"]]) == [
        ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Value", "   * - inl", "     - 0.1"]
    assert table.rst_table([["Row"]], "10")[2] == "   :widths: 10"
