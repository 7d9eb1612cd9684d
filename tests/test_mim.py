from pathlib import Path

import numpy as np
import pytest

from meas import mim_record
from meas.inject import code_levels
from meas.mim_steps import carry_class, mismatch_figures, sample_figures
from meas.runio import MeasurementError
from tests.arrays import array_table, binary, run_in_empty_folder

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK_CODES = [0, 1023, 511, 512, 513, 514, 515, 516, 519, 520, 527, 528, 543, 544, 575, 576, 639, 640,
              767, 768, 31, 32, 991, 992, 63, 64, 959, 960, 127, 128, 895, 896, 255, 256]


def table(weights, codes=DECK_CODES, offset=-23e-3, before=1e-4):
    return array_table(codes, weights, offset, before)


def figures_of(rows):
    return mismatch_figures(code_levels(rows))


def bump(rows, code, amount):
    rows = rows.copy()
    rows[DECK_CODES.index(code), 3] += amount
    return rows


def write_sample(folder, corner, sample, weights):
    path = folder / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    np.savetxt(path / "mim_samples.txt", table(weights))


@pytest.mark.parametrize("code, bit", [(1, 0), (3, 0), (2, 1), (64, 6), (896, 7), (512, 9), (1023, 0)])
def test_carry_class(code, bit):
    assert carry_class(code) == bit


def test_code_zero_has_no_step():
    with pytest.raises(MeasurementError):
        carry_class(0)


def test_ideal_array():
    figures = figures_of(table(binary()))
    assert figures["step_max_uv"] == pytest.approx(45.0)
    assert figures["step_min_uv"] == pytest.approx(45.0)
    assert figures["superposition_uv"] == pytest.approx(0.0, abs=1e-6)


def test_heavy_msb_is_the_largest_step():
    weights = binary()
    weights[9] += 30e-6
    figures = figures_of(table(weights))
    assert figures["step_max_uv"] == pytest.approx(75.0)
    assert figures["step_min_uv"] == pytest.approx(45.0)


def test_light_bit_steps_backward():
    # bit 8 short by 60 uV: its own carry goes back 15 uV and the msb carry gains 60 uV
    weights = binary()
    weights[8] -= 60e-6
    figures = figures_of(table(weights))
    assert figures["step_min_uv"] == pytest.approx(-15.0)
    assert figures["step_max_uv"] == pytest.approx(105.0)


@pytest.mark.parametrize("low, high", [(64, 960), (960, 64)])
def test_repeated_steps_count_in_both_orders(low, high):
    # the step at low loses 1.5 uV and the one at high gains 1.5 uV, both within the limit
    rows = bump(bump(table(binary()), low - 1, 1.5e-6), high, 1.5e-6)
    figures = figures_of(rows)
    assert figures["step_min_uv"] == pytest.approx(43.5)
    assert figures["step_max_uv"] == pytest.approx(46.5)
    assert figures["superposition_uv"] == pytest.approx(1.5)


@pytest.mark.parametrize("code", [64, 896, 256])
def test_departure_from_class_fails(code):
    with pytest.raises(MeasurementError, match="superposition"):
        figures_of(bump(table(binary()), code, 3e-6))


def test_missing_repeat_code_fails():
    codes = [code for code in DECK_CODES if code != 127]
    with pytest.raises(MeasurementError):
        figures_of(table(binary(), codes=codes))


def test_garbled_sample_fails():
    with pytest.raises(MeasurementError):
        sample_figures(CASES / "inject_garbled.txt")


def test_missing_run_file_exits_nonzero(tmp_path):
    result = run_in_empty_folder("meas.mim_steps", tmp_path, ROOT)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("first, second, largest", [(30e-6, 10e-6, 1), (10e-6, 30e-6, 2)])
def test_record_names_the_worst_sample(tmp_path, first, second, largest):
    for sample, extra in ((1, first), (2, second)):
        weights = binary()
        weights[9] += extra
        write_sample(tmp_path, "tt", sample, weights)
    results, failures = mim_record.corner_record(tmp_path, "tt", samples=2)
    assert failures == []
    assert mim_record.worst(results, "step_max_uv", max) == (pytest.approx(75.0), largest)
    assert mim_record.worst(results, "carry9_uv", min) == (pytest.approx(55.0), 3 - largest)


def test_record_without_spread_fails(tmp_path):
    for sample in (1, 2, 3):
        write_sample(tmp_path, "tt", sample, binary())
    row, problems = mim_record.summary(*mim_record.corner_record(tmp_path, "tt", samples=3))
    assert row["spread"] == pytest.approx(0.0, abs=1e-6)
    assert any("not applied" in problem for problem in problems)


def test_record_counts_parts_beyond_the_limits(tmp_path):
    for sample, extra in ((1, 50e-6), (2, -10e-6), (3, -60e-6)):
        weights = binary()
        weights[9] += extra
        write_sample(tmp_path, "tt", sample, weights)
    row, problems = mim_record.summary(*mim_record.corner_record(tmp_path, "tt", samples=3))
    assert (row["above"], row["below"]) == (1, 1)
    assert row["step_max"] == pytest.approx(95.0) and row["max_sample"] == 1
    assert row["step_min"] == pytest.approx(-15.0) and row["min_sample"] == 3
    assert len(problems) == 2


def test_missing_sample_is_a_failure(tmp_path):
    write_sample(tmp_path, "tt", 1, binary())
    results, failures = mim_record.corner_record(tmp_path, "tt", samples=2)
    assert list(results) == [1]
    assert failures[0][0] == 2 and "missing" in failures[0][1]


def test_record_page_and_exit(tmp_path):
    runs = tmp_path / "runs"
    for corner in mim_record.CORNERS:
        for sample in range(1, mim_record.SAMPLES + 1):
            weights = binary()
            weights[9] += 1e-6 * sample
            write_sample(runs, corner, sample, weights)
    page = tmp_path / "page.rst"
    assert mim_record.main([str(runs), str(page)]) == 0
    text = page.read_text()
    assert "75.0 (sample 30)" in text
    assert "45.0 (sample 1)" in text
    assert "Every sample" in text


def test_record_of_nothing_fails(tmp_path):
    page = tmp_path / "page.rst"
    (tmp_path / "runs").mkdir()
    assert mim_record.main([str(tmp_path / "runs"), str(page)]) == 1
    assert "no sample was measured" in page.read_text()
    assert mim_record.main([str(tmp_path / "none"), str(page)]) == 1
