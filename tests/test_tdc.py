import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.runio import MeasurementError
from meas.tdc import (COLUMNS, FULL_SCALE, WAVES, decode, event_codes, fine_phase, freeze_figures, main,
                      restart_figures, sample_events, sweep_figures)

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"


def johnson(position):
    if position < 7:
        return [1 if k < position else 0 for k in range(7)]
    return [1 if k >= position - 7 else 0 for k in range(7)]


def counts(code):
    return code // 14, (code + 7) // 14


# decoder
@pytest.mark.parametrize("position", range(14))
def test_phase_words(position):
    assert fine_phase(johnson(position)) == position


def test_every_clean_code():
    for code in range(FULL_SCALE):
        laps_a, laps_b = counts(code)
        assert decode(johnson(code % 14), laps_a, laps_b) == code


@pytest.mark.parametrize("code", [28, 41, 42, 43, 55, 56, 57, 223, 224, 225])
def test_counter_a_caught_at_its_edge(code):
    # near its edge a has counted the edge or not; the position selects b there
    edge = 14 * round(code / 14)
    laps_b = counts(code)[1]
    for laps_a in (edge // 14 - 1, edge // 14):
        for read in (code - 1, code, code + 1):
            assert abs(decode(johnson(read % 14), laps_a, laps_b) - code) <= 1


@pytest.mark.parametrize("code", [34, 35, 36, 48, 49, 50, 216, 217, 218])
def test_counter_b_caught_at_its_edge(code):
    edge = 14 * round((code - 7) / 14) + 7
    laps_a = counts(code)[0]
    for laps_b in ((edge + 7) // 14 - 1, (edge + 7) // 14):
        for read in (code - 1, code, code + 1):
            assert abs(decode(johnson(read % 14), laps_a, laps_b) - code) <= 1


def test_bubble_at_the_wrap_costs_one_step():
    # stage 1 already read high while stage 0 still reads low
    laps_a, laps_b = counts(42)
    assert decode([0, 1, 0, 0, 0, 0, 0], laps_a, laps_b) in (41, 42, 43)


def test_counts_are_not_swapped():
    assert decode(johnson(5), 2, 3) == 33
    assert decode(johnson(12), 3, 3) == 40
    assert decode(johnson(1), 2, 3) == 43


def test_overflow_saturates():
    assert decode(johnson(4), 32, 32, ovf=1) == FULL_SCALE


@pytest.mark.parametrize("laps_a, laps_b", [(2, 4), (4, 2), (0, 9), (9, 0)])
def test_lap_counts_apart_fail(laps_a, laps_b):
    with pytest.raises(MeasurementError, match="more than one lap apart"):
        decode(johnson(5), laps_a, laps_b)


@pytest.mark.parametrize("position", [11, 12, 13])
def test_negative_code_fails(position):
    # b missed its first edge while the phase lies past it
    with pytest.raises(MeasurementError, match="negative"):
        decode(johnson(position), 0, 0)


@pytest.mark.parametrize("laps_a, ovf", [(32, 0), (31, 1), (5, 1)])
def test_overflow_against_counter_fails(laps_a, ovf):
    with pytest.raises(MeasurementError, match="disagrees"):
        decode(johnson(3), laps_a, min(laps_a, 31), ovf)


@pytest.mark.parametrize("phase", [[1, 0, 1], [0, 0, 0, 0, 0, 0, 2]])
def test_garbled_phase_fails(phase):
    with pytest.raises(MeasurementError):
        fine_phase(phase)


# figures of the runs
def test_restart_in_both_orders():
    ovf = np.array([True, False, False, False])
    assert restart_figures(np.array([448, 20, 27, 21]), ovf) == {"restart_error_steps": 1}
    assert restart_figures(np.array([448, 21, 27, 20]), ovf) == {"restart_error_steps": -1}


def test_restart_stops_at_one_code_fail():
    with pytest.raises(MeasurementError, match="restart"):
        restart_figures(np.array([448, 20, 20, 20]), np.array([True, False, False, False]))


def test_missing_overflow_fails():
    with pytest.raises(MeasurementError, match="overflow"):
        restart_figures(np.array([100, 20, 27, 20]), np.zeros(4, bool))


def test_sweep_in_both_orders():
    ovf = np.zeros(6, bool)
    result = sweep_figures(np.array([221, 222, 224, 224, 225, 226]), ovf)
    assert result == {"max_jump_steps": 2, "min_jump_steps": 0, "sweep_span_steps": 5}
    result = sweep_figures(np.array([221, 223, 222, 225, 225, 226]), ovf)
    assert result["max_jump_steps"] == 3
    assert result["min_jump_steps"] == -1


def test_lap_error_shows_as_jump():
    result = sweep_figures(np.array([221, 222, 223, 238, 225, 226]), np.zeros(6, bool))
    assert result["max_jump_steps"] == 15
    assert result["min_jump_steps"] == -13


def test_short_carry_sweep_fails():
    # laps 2 to 3 carry through one stage only
    with pytest.raises(MeasurementError, match="four or more"):
        sweep_figures(np.array([38, 39, 40, 41, 42, 43]), np.zeros(6, bool))


@pytest.mark.parametrize("codes", [[110, 111, 112], [222, 223, 224, 225]])
def test_long_carry_sweep_passes(codes):
    assert sweep_figures(np.array(codes), np.zeros(len(codes), bool))["min_jump_steps"] == 1


def test_idle_sweep_fails():
    with pytest.raises(MeasurementError, match="only"):
        sweep_figures(np.array([224, 224, 224, 225]), np.zeros(4, bool))


# register tables
def register_table(events, vdd=1.2):
    # each event: clk high holding the last result, falling edge, load, clk high again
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
    codes, ovf = event_codes(sample_events(register_table(events)))
    assert list(codes) == [448, 31, 38, 31, 40, 41]
    assert list(ovf) == [True] + [False] * 5


def test_impossible_event_names_its_index():
    table = register_table([(448, 1), (31, 0), (38, 0)])
    # laps_b of the last event reads 7 (0b000111)
    for bit in ("laps_b2", "laps_b1", "laps_b0"):
        table[-2:, 2 * COLUMNS.index(bit) + 1] = 1.2
    with pytest.raises(MeasurementError, match="event 2"):
        event_codes(sample_events(table))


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


# freeze lag and load margin from waves
STEP = 50e-12


def ramp(time, edges, start_high=False, vdd=1.2, width=4e-12):
    # a rail-to-rail signal crossing mid-rail exactly at each edge time
    level = np.full(len(time), vdd if start_high else 0.0)
    high = start_high
    for edge in edges:
        after = time >= edge - width / 2
        shape = np.clip((time - edge) / width + 0.5, 0, 1)
        level = np.where(after, vdd * (1 - shape) if high else vdd * shape, level)
        high = not high
    return level


COUNTER_BITS = [f"{counter}{k}" for counter in "ab" for k in range(6)]


def waves_table(events):
    """events: (n6 edges, halt, laps a, laps b, load, last counter edge), times from the clk fall at 1 ns.

    n6 starts high, so its edges fall, rise, fall...; n0 runs a steady ring from 1.2 ns for the step.
    """
    period = 40e-9
    time = np.arange(0, period * len(events), 1e-12)
    signals = {name: np.zeros(len(time)) for name in WAVES}
    edges = {name: [] for name in ["clk", "sw_p", "load", "n0", "n3", "n6", *COUNTER_BITS]}
    for index, (n6, halt, laps_a, laps_b, load, settle) in enumerate(events):
        base = period * index + 1e-9
        edges["clk"] += [base, base + 34e-9]
        edges["sw_p"] += [base + halt - 0.5 * STEP, base + load + 1e-9]
        edges["load"] += [base + load, base + load + 3e-9]
        ring = list(np.arange(base + 0.2e-9, base + halt - STEP, 7 * STEP))
        edges["n0"] += ring + ([base + load + 0.5e-9] if len(ring) % 2 else [])
        edges["n3"] += [base + halt, base + load + 5e-9]
        edges["n6"] += [base + t for t in n6] + ([base + load + 0.5e-9] if len(n6) % 2 else [])
        for counter, count in (("a", laps_a), ("b", laps_b)):
            for k in range(6):
                if count >> k & 1:
                    edges[f"{counter}{k}"] += [base + settle, base + 33e-9]
    for name, times in edges.items():
        signals[name] = ramp(time, sorted(times), start_high=name in ("clk", "n0", "n6"))
    return np.column_stack([column for name in WAVES for column in (time, signals[name])])


def n6_edges(first, count):
    return [first + 7 * STEP * j for j in range(count)]


def test_freeze_known_answer():
    # 32 edges: 16 falls and 16 rises; a misses its last rise, which came 0.6 steps before the halt
    n6 = n6_edges(1e-9, 32)
    halt = n6[-1] + 0.6 * STEP
    result = freeze_figures(waves_table([(n6, halt, 15, 16, halt + 1e-9, halt + 0.2e-9)]))
    assert result["freeze_lag_steps"] == pytest.approx(0.6, abs=0.02)
    assert result["load_margin_ns"] == pytest.approx(0.8, abs=0.005)


def test_no_missed_edge_is_no_lag():
    n6 = n6_edges(1e-9, 32)
    halt = n6[-1] + 0.6 * STEP
    result = freeze_figures(waves_table([(n6, halt, 16, 16, halt + 1e-9, halt + 0.5e-9)]))
    assert result["freeze_lag_steps"] == 0
    assert result["load_margin_ns"] == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_freeze_worst_in_both_orders(order):
    # b misses its last fall 1.3 steps before the halt in one event, a its last rise 0.4 steps in the other
    odd, even = n6_edges(1e-9, 31), n6_edges(1e-9, 32)
    events = [(odd, odd[-1] + 1.3 * STEP, 15, 15, 14e-9, 13.2e-9),
              (even, even[-1] + 0.4 * STEP, 15, 16, 14e-9, 13.5e-9)][::order]
    result = freeze_figures(waves_table(events))
    assert result["freeze_lag_steps"] == pytest.approx(1.3, abs=0.02)
    assert result["load_margin_ns"] == pytest.approx(0.5, abs=0.005)


def test_counter_far_past_the_ring_fails():
    n6 = n6_edges(1e-9, 32)
    halt = n6[-1] + 0.6 * STEP
    with pytest.raises(MeasurementError, match="after 16 edges"):
        freeze_figures(waves_table([(n6, halt, 18, 16, halt + 1e-9, halt + 0.2e-9)]))


def test_counter_between_rails_at_load_fails():
    n6 = n6_edges(1e-9, 32)
    halt = n6[-1] + 0.6 * STEP
    table = waves_table([(n6, halt, 16, 16, halt + 1e-9, halt + 0.2e-9)])
    column = 2 * WAVES.index("a3") + 1
    table[:, column] = 0.6
    with pytest.raises(MeasurementError, match="between the rails"):
        freeze_figures(table)


def test_event_without_load_fails():
    n6 = n6_edges(1e-9, 32)
    table = waves_table([(n6, n6[-1] + 0.6 * STEP, 16, 16, 14e-9, 13.5e-9)])
    table[:, 2 * WAVES.index("load") + 1] = 0.0
    with pytest.raises(MeasurementError, match="no hold followed by a load"):
        freeze_figures(table)


def test_waves_with_too_few_periods_fail():
    n6 = n6_edges(1e-9, 2)
    table = waves_table([(n6, 1.6e-9, 1, 1, 2.6e-9, 2.2e-9)])
    with pytest.raises(MeasurementError, match="ring periods"):
        freeze_figures(table)


def test_garbled_waves_fail():
    n6 = n6_edges(1e-9, 32)
    table = waves_table([(n6, n6[-1] + 0.6 * STEP, 16, 16, 14e-9, 13.5e-9)])
    with pytest.raises(MeasurementError, match="columns"):
        freeze_figures(table[:, :-2])


# the script as run after the deck
def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "meas.tdc"], env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                            capture_output=True, text=True, cwd=str(ROOT))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_lap_mode_reads_its_table(tmp_path, monkeypatch, capsys):
    events = [(218, 0), (219, 0), (221, 0), (222, 0), (223, 0), (224, 0), (226, 0)]
    np.savetxt(tmp_path / "tdc_lap.dat", register_table(events))
    n6 = n6_edges(1e-9, 32)
    np.savetxt(tmp_path / "tdc_lap_waves.dat", waves_table([(n6, n6[-1] + 0.6 * STEP, 16, 16, 14e-9, 13.6e-9)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["lap"])
    printed = capsys.readouterr().out
    assert "max_jump_steps = 2" in printed
    assert "min_jump_steps = 1" in printed
    assert "lap_events = 7" in printed
    assert "load_margin_ns = 0.4" in printed


def test_unknown_mode_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="unknown"):
        main(["laps"])
