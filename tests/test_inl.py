# ============================================================================
# test_inl.py   Figures of the inl bench from its tables
# ============================================================================

import pytest

import inl
from transitions import MeasureError

UNIT = 1e-6
STANDING = 0.95


def table(gain=1.0, rbl_step=0.0, drain_offset=0.0):
    rows = range(24)
    column = [UNIT * (gain * min(k, 16) + STANDING) for k in rows]
    dac = [UNIT * (k + 0.5 + STANDING) for k in rows]
    rbl = [0.45 - rbl_step * min(k, 16) / 16 for k in rows]
    drain = [r + drain_offset * k / 23 for k, r in zip(rows, rbl)]
    return {"icol": column, "idac": dac, "vrbl": rbl, "vdrain": drain}


def test_ideal_tables_give_zero_errors():
    figures = inl.figures(table(), 0.0)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["first_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["bl_shift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["unit_ua"] == pytest.approx(1.0, rel=1e-9)


def test_gain_shift_and_drain_are_read_with_their_units():
    figures = inl.figures(table(gain=1.02, rbl_step=0.002, drain_offset=-0.003), 0.0)
    assert figures["inl_lsb"] == pytest.approx(15.5 - 15.5 / 1.02, rel=1e-9)
    assert figures["inl_code"] == 15
    assert figures["bl_shift_mv"] == pytest.approx(2.0, rel=1e-9)
    assert figures["dac_drain_mv"] == pytest.approx(3.0, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(2.0, rel=1e-9)


def test_gain_error_keeps_its_sign():
    assert inl.figures(table(gain=0.99), 0.0)["gain_error_pct"] == pytest.approx(-1.0, rel=1e-9)
    assert inl.figures(table(gain=1.0), 0.0)["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_offset_is_reported_in_lsb_with_its_sign():
    figures = inl.figures(table(), -0.1 * UNIT)
    assert figures["offset_lsb"] == pytest.approx(-0.1, rel=1e-9)
    assert figures["first_lsb"] == pytest.approx(0.1, rel=1e-9)


def test_short_table_fails():
    short = {name: values[:20] for name, values in table().items()}
    with pytest.raises(MeasureError):
        inl.figures(short, 0.0)


def write(folder, columns, offset=True):
    names = list(columns)
    lines = [" sel " + " ".join(names)]
    for k in range(len(columns[names[0]])):
        lines.append(f" {k} " + " ".join(f"{columns[name][k]:.12e}" for name in names))
    (folder / "inl.dat").write_text("\n".join(lines) + "\n")
    if offset:
        (folder / "offset.dat").write_text(" sel ioffset\n 0 2.0e-08\n")


def test_main_prints_every_figure(tmp_path, capsys):
    write(tmp_path, table(gain=1.01))
    inl.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"inl_lsb", "inl_code", "first_lsb", "bl_shift_mv", "dac_drain_mv", "offset_lsb", "unit_ua",
                            "gain_error_pct"}
    assert float(printed["offset_lsb"]) == pytest.approx(0.02 / 1.01, rel=1e-4)


def test_main_fails_without_the_offset_or_a_column(tmp_path):
    write(tmp_path, table(), offset=False)
    with pytest.raises(MeasureError):
        inl.main(tmp_path)
    columns = table()
    del columns["vdrain"]
    write(tmp_path, columns)
    with pytest.raises(MeasureError):
        inl.main(tmp_path)


def test_inl_of_each_code():
    errors = inl.inl_by_code(table(gain=1.02), 0.0)
    assert len(errors) == 16
    assert errors[0] == pytest.approx(0.5 / 1.02 - 0.5, rel=1e-9)
    assert errors[15] == pytest.approx(15.5 / 1.02 - 15.5, rel=1e-9)


def test_read_run_gives_the_last_offset(tmp_path):
    write(tmp_path, table())
    columns, offset = inl.read_run(tmp_path)
    assert offset == pytest.approx(2.0e-08)
    assert len(columns["icol"]) == 24
