# ============================================================================
# test_model.py   Model parameters and figures from known tables
# ============================================================================

import math
import random

import pytest

import model
from transitions import MeasureError

UNIT = 1e-6


def core_table(standing=1.2e-6, unit=UNIT, coefficient=2e-3):
    icore = [standing + unit * n * (1 + coefficient * n) for n in range(17)]
    vrbl = [0.47 - 1e-4 * n for n in range(17)]
    return {"icore": icore, "vrbl": vrbl}


# ----------------------------------------------------------------------------
# block parameters
# ----------------------------------------------------------------------------

def test_core_fit_recovers_unit_standing_and_shift():
    found = model.core_parameters(core_table())
    assert found["istand_ua"] == pytest.approx(1.2, rel=1e-9)
    assert found["iunit_ua"] == pytest.approx(1.0, rel=1e-9)
    assert found["bl_shift_coef"] == pytest.approx(2e-3, rel=1e-6)
    assert found["bl_shift_mv"] == pytest.approx(1.6, rel=1e-9)


def test_core_fit_keeps_the_sign_and_scale_of_the_shift():
    found = model.core_parameters(core_table(unit=2 * UNIT, coefficient=-1e-3))
    assert found["iunit_ua"] == pytest.approx(2.0, rel=1e-9)
    assert found["bl_shift_coef"] == pytest.approx(-1e-3, rel=1e-6)


def test_core_that_does_not_rise_fails():
    table = core_table()
    table["icore"] = list(reversed(table["icore"]))
    with pytest.raises(MeasureError):
        model.core_parameters(table)


def test_short_core_table_fails():
    table = core_table()
    table["icore"] = table["icore"][:10]
    with pytest.raises(MeasureError):
        model.core_parameters(table)


def test_unit_sigma_of_known_cells():
    # cells alternate 0.98 and 1.02 uA: sigma/mean 2 % (sample deviation)
    cells = [UNIT * (0.98 if k % 2 else 1.02) for k in range(16)]
    core = [0.9e-6]
    for k in range(16):
        core.append(core[0] + cells[k])
    table = {"core1": core, "core2": [value + 1e-7 for value in core]}
    expected = 0.02 * math.sqrt(32 / 31)
    assert model.unit_sigma(table) == pytest.approx(expected, rel=1e-9)


def test_unit_sigma_needs_two_cores():
    with pytest.raises(MeasureError):
        model.unit_sigma({"core1": [float(n) for n in range(17)]})


def test_mirror_line():
    imir = [1e-6 * k for k in range(1, 18)]
    table = {"imir": imir, "iconv": [1.02 * i - 3e-9 for i in imir]}
    found = model.mirror_parameters(table)
    assert found["mirror_gain"] == pytest.approx(1.02, rel=1e-9)
    assert found["mirror_offset_ua"] == pytest.approx(-0.003, rel=1e-6)


def test_mirror_sigma_of_known_gains():
    gains = [0.99, 1.01, 1.0, 1.0]
    table = {"imir": [1e-6, 17e-6]}
    for copy, gain in enumerate(gains, start=1):
        table[f"conv{copy}"] = [gain * 1e-6, gain * 17e-6]
    expected = math.sqrt(((0.01 ** 2) * 2) / 3)
    assert model.mirror_sigma(table) == pytest.approx(expected, rel=1e-9)


def dac_table(base=1.5e-6, units=(1.0, 1.0, 1.0, 1.0, 1.0)):
    currents = []
    for word in range(24):
        current = base
        for group in range(5):
            if word >> group & 1:
                current += 2 ** group * units[group] * UNIT
        currents.append(current)
    return {"idac": currents}


def test_dac_groups():
    found = model.dac_parameters(dac_table(units=(1.0, 0.99, 1.0, 1.01, 2.0)))
    assert found["dac_base_ua"] == pytest.approx(1.5, rel=1e-9)
    assert found["dac_unit1_ua"] == pytest.approx(0.99, rel=1e-9)
    assert found["dac_unit3_ua"] == pytest.approx(1.01, rel=1e-9)
    assert found["dac_unit4_ua"] == pytest.approx(2.0, rel=1e-9)


def test_dac_sigma_pools_groups_by_size():
    nominal = model.dac_parameters(dac_table())
    # copy 1: the single cell 2 % high; copy 2: the group of 16 off by 0.5 %
    copy1 = dac_table(units=(1.02, 1, 1, 1, 1))["idac"][:17]
    copy2 = dac_table(units=(1, 1, 1, 1, 0.995))["idac"][:17]
    table = {"dac1": copy1, "dac2": copy2}
    expected = math.sqrt((1 * 0.02 ** 2 + 16 * 0.005 ** 2) / 10)
    assert model.dac_sigma(table, nominal) == pytest.approx(expected, rel=1e-6)


def test_dac_without_current_fails():
    table = dac_table()
    table["idac"] = [1.5e-6] * 24
    with pytest.raises(MeasureError):
        model.dac_parameters(table)


# ----------------------------------------------------------------------------
# the model's output and figures
# ----------------------------------------------------------------------------

def model_log(tmp_path, node, dac, columns=(), extra=""):
    lines = [f"mac {m} {value}" for m, value in enumerate(node)]
    lines += [f"word {w} {value}" for w, value in enumerate(dac)]
    lines += ["offset 0.0"]
    lines += [f"column {1000 + c} " + " ".join(str(v) for v in values) for c, values in enumerate(columns)]
    lines += ["code_errors 0", extra]
    path = tmp_path / "model.log"
    path.write_text("\n".join(lines) + "\n")
    return path


IDEAL_NODE = [1.0 + m for m in range(17)]
IDEAL_DAC = [1.5 + w for w in range(24)]


def test_model_log_is_read(tmp_path):
    printed = model.read_model_log(model_log(tmp_path, IDEAL_NODE, IDEAL_DAC, [(1, 17, 1.5, 17.5)]))
    assert printed["node"][16] == 17.0
    assert printed["dac"][23] == 24.5
    assert printed["columns"] == [[1.0, 17.0, 1.5, 17.5]]
    assert printed["code_errors"] == 0


def test_model_log_missing_mac_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_model_log(model_log(tmp_path, IDEAL_NODE[:16], IDEAL_DAC))


def test_model_log_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_model_log(model_log(tmp_path, IDEAL_NODE, IDEAL_DAC, extra="mac 3 1.2x"))


def test_missing_model_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_model_log(tmp_path / "model.log")


def test_inl_difference_in_both_orders():
    ideal = (IDEAL_NODE, IDEAL_DAC, 0.0)
    # node 0.1 unit high from MAC 8 and 0.2 at MAC 16: t(15) = 15 + 0.4/1.1
    shift = [0.0] * 8 + [0.1] * 8 + [0.2]
    raised = ([value + extra for value, extra in zip(IDEAL_NODE, shift)], IDEAL_DAC, 0.0)
    expected = 0.5 - 0.4 / 1.1
    assert model.inl_difference(raised, ideal) == (pytest.approx(expected, rel=1e-9), 15)
    assert model.inl_difference(ideal, raised) == (pytest.approx(expected, rel=1e-9), 15)


def test_inl_difference_of_a_gain_error():
    ideal = (IDEAL_NODE, IDEAL_DAC, 0.0)
    # a 2 % DAC gain error puts t(15) 0.31 LSB higher
    steep = (IDEAL_NODE, [1.5 + 1.02 * w for w in range(24)], 0.0)
    value, code = model.inl_difference(steep, ideal)
    assert code == 15
    assert value == pytest.approx(0.3, rel=1e-9)


def test_gain_sigma_of_known_columns():
    columns = [(1.0, 1.0 + 16 * gain, 1.5, 17.5) for gain in (0.99, 1.01) * 100]
    assert model.gain_sigma_pct(columns) == pytest.approx(1.0 * math.sqrt(200 / 199), rel=1e-6)


def test_gain_sigma_scales_with_spread():
    rng = random.Random(1)
    gains = [1 + rng.gauss(0, 0.005) for _ in range(200)]
    narrow = [(1.0, 1.0 + 16 * g, 1.5, 17.5) for g in gains]
    wide = [(1.0, 1.0 + 16 * (1 + 2 * (g - 1)), 1.5, 17.5) for g in gains]
    assert model.gain_sigma_pct(wide) == pytest.approx(2 * model.gain_sigma_pct(narrow), rel=1e-9)


def test_gain_sigma_needs_200_columns():
    with pytest.raises(MeasureError):
        model.gain_sigma_pct([(1.0, 17.0, 1.5, 17.5)] * 199)
