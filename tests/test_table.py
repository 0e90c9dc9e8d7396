# ============================================================================
# test_table.py   Reader for ngspice wrdata tables
# ============================================================================

import pytest

from table import read_table
from transitions import MeasureError


def test_reads_named_columns(tmp_path):
    path = tmp_path / "inl.dat"
    path.write_text(" sel icol idac\n 0 1.0e-06 1.5e-06\n 1 2.0e-06 2.5e-06\n")
    table = read_table(path, needed=("icol", "idac"))
    assert table["icol"] == [1.0e-06, 2.0e-06]
    assert table["idac"] == [1.5e-06, 2.5e-06]


@pytest.mark.parametrize("text", [
    "",
    " sel icol\n",
    " sel icol\n 0 1.0 2.0\n",
    " sel icol\n 0 nan\n",
    " sel icol\n 0 1.0e-06x\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "inl.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat")
    path = tmp_path / "inl.dat"
    path.write_text(" sel icol\n 0 1.0\n")
    with pytest.raises(MeasureError):
        read_table(path, needed=("idac",))
