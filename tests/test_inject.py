from pathlib import Path

import numpy as np
import pytest

from meas.inject import code_levels, injection_figures
from meas.runio import MeasurementError, read_table
from tests.arrays import array_table, binary, run_in_empty_folder

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK_CODES = [0, 1023, 511, 512, 513, 514, 515, 516, 519, 520, 527, 528, 543, 544,
              575, 576, 639, 640, 767, 768, 31, 32, 991, 992]


def table(weights, offset=-23e-3, before=2e-4, codes=DECK_CODES):
    return array_table(codes, weights, offset, before)


def test_ideal_array():
    figures = injection_figures(code_levels(table(binary())))
    assert figures["step_mean_uv"] == pytest.approx(45.0)
    assert figures["step_max_uv"] == pytest.approx(45.0)
    assert figures["step_min_uv"] == pytest.approx(45.0)
    assert figures["span_mv"] == pytest.approx(45e-3 * 1023)


@pytest.mark.parametrize("bit, smallest", [(1, 5.0), (5, 5.0), (9, 45.0)])
def test_heavy_bit_gives_large_carry(bit, smallest):
    # the next carry up loses what this bit gained
    weights = binary()
    weights[bit] += 40e-6
    figures = injection_figures(code_levels(table(weights)))
    assert figures["step_max_uv"] == pytest.approx(85.0)
    assert figures["step_min_uv"] == pytest.approx(smallest)
    assert figures[f"carry{bit}_uv"] == pytest.approx(85.0)


@pytest.mark.parametrize("bit", [0, 9])
def test_light_bit_gives_backward_step(bit):
    weights = binary()
    weights[bit] -= 60e-6
    figures = injection_figures(code_levels(table(weights)))
    assert figures["step_min_uv"] == pytest.approx(-15.0)
    assert figures["step_max_uv"] == pytest.approx(45.0 if bit == 9 else 105.0)


def test_reversed_array():
    figures = injection_figures(code_levels(table(-binary(), offset=23e-3)))
    assert figures["span_mv"] == pytest.approx(-46.035)
    assert figures["step_max_uv"] == pytest.approx(-45.0)


def test_before_sample_is_subtracted():
    rows = table(binary())
    rows[:, 1] += 1e-3
    rows[:, 3] += 1e-3
    assert injection_figures(code_levels(rows))["step_mean_uv"] == pytest.approx(45.0)


def test_drift_along_span_fails():
    rows = table(binary())
    rows[DECK_CODES.index(992), 3] += 3e-6
    with pytest.raises(MeasurementError, match="drifts"):
        injection_figures(code_levels(rows))


def test_missing_class_code_fails():
    codes = [code for code in DECK_CODES if code != 543]
    with pytest.raises(MeasurementError):
        injection_figures(code_levels(table(binary(), codes=codes)))


def test_repeated_code_fails():
    with pytest.raises(MeasurementError):
        code_levels(table(binary(), codes=DECK_CODES + [512]))


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_table(CASES / "inject_garbled.txt", 4)


def test_missing_run_file_exits_nonzero(tmp_path):
    result = run_in_empty_folder("meas.inject", tmp_path, ROOT)
    assert result.returncode != 0
    assert "missing" in result.stderr
