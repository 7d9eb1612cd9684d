import numpy as np
import pytest

from meas.runio import MeasurementError
from meas.tdc import COLUMNS, FULL_SCALE, decode, event_codes, figures, fine_phase, sample_events


def johnson(position):
    if position < 7:
        return [1 if k < position else 0 for k in range(7)]
    return [1 if k >= position - 7 else 0 for k in range(7)]


def counts(code):
    return code // 14, (code + 7) // 14


@pytest.mark.parametrize("position", range(14))
def test_phase_words(position):
    assert fine_phase(johnson(position)) == position


def test_every_clean_code():
    for code in range(FULL_SCALE):
        laps_a, laps_b = counts(code)
        assert decode(johnson(code % 14), laps_a, laps_b) == code


@pytest.mark.parametrize("code", [28, 41, 42, 43, 55, 56, 57, 70])
def test_counter_a_caught_at_its_edge(code):
    # a missed or early count of a costs nothing: the position selects b there
    laps_a, laps_b = counts(code)
    for wrong_a in (laps_a - 1, laps_a + 1):
        for read in (code - 1, code, code + 1):
            assert abs(decode(johnson(read % 14), wrong_a, laps_b) - code) <= 1


@pytest.mark.parametrize("code", [34, 35, 36, 48, 49, 50])
def test_counter_b_caught_at_its_edge(code):
    laps_a, laps_b = counts(code)
    for wrong_b in (laps_b - 1, laps_b + 1):
        for read in (code - 1, code, code + 1):
            assert abs(decode(johnson(read % 14), laps_a, wrong_b) - code) <= 1


def test_bubble_at_the_wrap_costs_one_step():
    # stage 1 already read high while stage 0 still reads low
    laps_a, laps_b = counts(42)
    assert decode([0, 1, 0, 0, 0, 0, 0], laps_a, laps_b) in (41, 42, 43)


def test_counts_are_not_swapped():
    assert decode(johnson(5), 2, 9) == 33
    assert decode(johnson(12), 9, 3) == 40
    assert decode(johnson(1), 9, 3) == 43


def test_overflow_saturates():
    assert decode(johnson(4), 32, 32, ovf=1) == FULL_SCALE


@pytest.mark.parametrize("phase", [[1, 0, 1], [0, 0, 0, 0, 0, 0, 2]])
def test_garbled_phase_fails(phase):
    with pytest.raises(MeasurementError):
        fine_phase(phase)


def test_figures_in_both_orders():
    ovf = np.array([True] + [False] * 8)
    codes = np.array([448, 20, 27, 21, 26, 27, 27, 29, 30])
    result = figures(codes, ovf)
    assert result == {"restart_error_steps": 1, "max_jump_steps": 2, "min_jump_steps": 0, "sweep_span_steps": 4}
    codes = np.array([448, 21, 27, 20, 26, 29, 27, 28, 30])
    result = figures(codes, ovf)
    assert result["restart_error_steps"] == -1
    assert result["max_jump_steps"] == 3
    assert result["min_jump_steps"] == -2


def test_lap_error_shows_as_jump():
    ovf = np.array([True] + [False] * 7)
    codes = np.array([448, 20, 27, 20, 40, 41, 55, 42])
    result = figures(codes, ovf)
    assert result["max_jump_steps"] == 14
    assert result["min_jump_steps"] == -13


def test_idle_sweep_fails():
    ovf = np.array([True] + [False] * 8)
    with pytest.raises(MeasurementError):
        figures(np.array([448, 20, 27, 20, 0, 0, 0, 0, 0]), ovf)


def test_sweep_inside_one_lap_fails():
    ovf = np.array([True] + [False] * 8)
    with pytest.raises(MeasurementError, match="lap boundary"):
        figures(np.array([448, 20, 27, 20, 15, 16, 17, 18, 19]), ovf)


def test_restart_stops_at_one_code_fail():
    ovf = np.array([True] + [False] * 8)
    with pytest.raises(MeasurementError, match="restart"):
        figures(np.array([448, 20, 20, 20, 26, 27, 28, 29, 30]), ovf)


def test_missing_overflow_fails():
    with pytest.raises(MeasurementError):
        figures(np.arange(8), np.zeros(8, bool))


def register_table(events, vdd=1.2):
    # each event: clk high holding the last result, falling edge clears, load, clk high again
    rows, previous = [], [0] * (len(COLUMNS) - 1)
    for index, (code, ovf) in enumerate(events):
        laps_a, laps_b = counts(code)
        phase = johnson(code % 14)
        bits = ([phase[k] for k in range(6, -1, -1)] + [(laps_a >> k) & 1 for k in range(5, -1, -1)]
                + [(laps_b >> k) & 1 for k in range(5, -1, -1)] + [ovf, 1, 0])
        for point, (clk, values) in enumerate([(1, previous), (0, [0] * len(bits)), (0, bits), (0, bits),
                                                (1, bits), (1, bits)]):
            time = (index * 6 + point) * 1e-9
            rows.append([item for value in [clk] + values for item in (time, value * vdd)])
        previous = bits
    return np.array(rows)


def test_registers_sampled_before_the_falling_edge():
    events = [(448, 1), (31, 0), (38, 0), (31, 0), (40, 0), (41, 0)]
    table = register_table(events)
    codes, ovf = event_codes(sample_events(table))
    assert list(codes) == [448, 31, 38, 31, 40, 41]
    assert list(ovf) == [True] + [False] * 5


def test_register_between_rails_fails():
    table = register_table([(448, 1), (31, 0), (38, 0)])
    table[-1, 2 * COLUMNS.index("phase3") + 1] = 0.6
    with pytest.raises(MeasurementError):
        sample_events(table)


def test_unloaded_event_fails():
    table = register_table([(448, 1), (31, 0), (38, 0)])
    table[-1, 2 * COLUMNS.index("done") + 1] = 0.0
    with pytest.raises(MeasurementError):
        event_codes(sample_events(table))


def test_wrong_column_count_fails():
    table = register_table([(448, 1), (31, 0)])
    with pytest.raises(MeasurementError):
        sample_events(table[:, :-2])


def test_missing_file_fails(tmp_path, monkeypatch):
    import subprocess
    import sys

    result = subprocess.run([sys.executable, "-m", "meas.tdc"], env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True, cwd=str(__import__("pathlib").Path(__file__).parents[1]))
    assert result.returncode != 0
    assert "missing" in result.stderr
