# ============================================================================
# test_mismatch.py   Samples of another draw and their record
# ============================================================================

import math

import pytest

import mismatch
from transitions import MeasureError


def run(folder, name, value):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"{name} = {value}\n")


# ----------------------------------------------------------------------------
# samples
# ----------------------------------------------------------------------------

def test_samples_group_by_corner_and_condition(tmp_path):
    run(tmp_path / "tt_sample_70001", "inl_lsb", 0.1)
    run(tmp_path / "tt_sample_70002", "inl_lsb", 0.3)
    run(tmp_path / "ss_sample_70001", "inl_lsb", 0.2)
    run(tmp_path / "tt_mac_15_sample_70001", "inl_lsb", 0.4)
    run(tmp_path / "tt", "inl_lsb", 9.0)
    found = mismatch.samples(tmp_path, "inl_lsb")
    assert found == {("tt", ""): {70001: 0.1, 70002: 0.3}, ("ss", ""): {70001: 0.2},
                     ("tt", "mac_15"): {70001: 0.4}}


def test_a_figure_of_the_post_script_is_read_from_its_log(tmp_path):
    run(tmp_path / "tt_sample_1", "mir_rbl_mv", 600)
    (tmp_path / "tt_sample_1" / "post.log").write_text("inl_lsb = 0.2\n")
    assert mismatch.samples(tmp_path, "inl_lsb") == {("tt", ""): {1: 0.2}}
    (tmp_path / "tt_sample_1" / "run.log").write_text("inl_lsb = 0.3\n")
    with pytest.raises(MeasureError):
        mismatch.samples(tmp_path, "inl_lsb")


def test_missing_folder_no_samples_or_garbled_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.samples(tmp_path / "none", "inl_lsb")
    run(tmp_path / "tt", "inl_lsb", 0.1)
    with pytest.raises(MeasureError):
        mismatch.samples(tmp_path, "inl_lsb")
    run(tmp_path / "tt_sample_1", "inl_lsb", "nan")
    with pytest.raises(MeasureError):
        mismatch.samples(tmp_path, "inl_lsb")


# ----------------------------------------------------------------------------
# statistics
# ----------------------------------------------------------------------------

def test_sigma_of_a_known_set():
    assert mismatch.sigma([1, 2, 3, 4]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(MeasureError):
        mismatch.sigma([1])


@pytest.mark.parametrize("values, expected", [({1: -0.4, 2: 0.3}, (1, -0.4)), ({1: 0.3, 2: -0.4}, (2, -0.4))])
def test_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert mismatch.worst(values) == expected


def test_yield_loss_of_a_known_spread():
    # 15.5 x 1 % is 0.155 LSB; a 0.5 LSB margin is 3.2 sigma, two-sided
    assert mismatch.gain_yield_loss(1.0, 0.0) == pytest.approx(math.erfc(0.5 / 0.155 / math.sqrt(2)))
    assert mismatch.gain_yield_loss(1.0, 0.0) == pytest.approx(1.26e-3, rel=0.02)
    assert mismatch.gain_yield_loss(2.0, 0.0) > 10 * mismatch.gain_yield_loss(1.0, 0.0)
    assert mismatch.gain_yield_loss(1.0, -0.2) == mismatch.gain_yield_loss(1.0, 0.2) > mismatch.gain_yield_loss(1.0, 0)
    with pytest.raises(MeasureError):
        mismatch.gain_yield_loss(0.0, 0.0)


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def verdicts(folder, *lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(HEADER + "".join(f"| {line} |\n" for line in lines))


def test_record_takes_signoffs_verdicts_and_needs_every_corner(tmp_path):
    for corner in ("tt", "ss"):
        for sample, (inl, gain, pin) in enumerate([(0.1, 0.5, 0.3), (0.6, -0.7, 2.5)], start=1):
            folder = tmp_path / "corners" / "spec" / "inl" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"inl_lsb = {inl}\ngain_error_pct = {gain}\n")
            run(tmp_path / "corners" / "spec" / "testpin" / f"{corner}_sample_{sample}", "error_pct_fs", pin)
    for sample in (1, 2):
        run(tmp_path / "first" / "spec" / "first" / f"tt_sample_{sample}", "error_lsb", 0.1)
        run(tmp_path / "convert" / "spec" / "convert" / f"tt_mac_15_sample_{sample}", "code_error", sample - 1)
    verdicts(tmp_path / "corners" / "spec",
             "INL in every sample | at most 0.5 | 0.6 | LSB | ss sample 2 | 0.1 | 0.6 | missed on the schematic",
             "Test pin in every sample | at most 2 | 2.5 | %FS | tt sample 2 | 0.3 | 2.5 | missed on the schematic")
    verdicts(tmp_path / "first" / "spec",
             "First transition | at most 0.4 | 0.1 | LSB | tt sample 1 | 0.1 | 0.1 | met on the schematic")
    verdicts(tmp_path / "convert" / "spec",
             "Code error | at most 0 | 1 | LSB | tt mac=15 sample 2 | 0 | 1 | missed on the schematic")
    text = "\n".join(mismatch.record(tmp_path, 7, "abc1234", {"tt": 0.05, "ss": 0.05}))
    assert "seed 7" in text and "abc1234" in text
    assert "3 of 4 rows are not met." in text
    assert "     - at most 0.5 LSB\n     - missed on the schematic" in text
    assert "     - 0.6 LSB\n     - 2" in text
    assert "mac = 15" in text
    with pytest.raises(MeasureError):
        mismatch.record(tmp_path, 7, "abc1234", {"tt": 0.05})
    (tmp_path / "first" / "spec" / "table.md").unlink()
    with pytest.raises(MeasureError):
        mismatch.record(tmp_path, 7, "abc1234", {"tt": 0.05, "ss": 0.05})
