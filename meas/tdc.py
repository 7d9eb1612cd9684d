import sys

import numpy as np

from meas.runio import MeasurementError, emit, main_guard, read_table, run_dir

STEPS_PER_LAP = 14
LAPS = 32
FULL_SCALE = STEPS_PER_LAP * LAPS
COLUMNS = (["clk"] + [f"phase{k}" for k in range(6, -1, -1)] + [f"laps_a{k}" for k in range(5, -1, -1)]
           + [f"laps_b{k}" for k in range(5, -1, -1)] + ["ovf", "done", "bit_q"])
RING = [f"n{k}" for k in range(7)]
COUNTERS = [f"a{k}" for k in range(6)] + [f"b{k}" for k in range(6)]
WAVES = ["clk", "sw_p", "load", *RING, *COUNTERS]

# events of the first run: an overflow, then stops at two times and the first time again
OVERFLOW_EVENT = 0
RESTART_EVENTS = (1, 2, 3)

# a lap boundary whose carry ripples through at least four counter stages
LONG_CARRY = 8


def fine_phase(phase):
    # phase[k] is register phase_k; the ring walks 0000000, 0000001, ... 1111111, 1111110, ... 1000000
    phase = [int(bit) for bit in phase]
    if len(phase) != 7 or any(bit not in (0, 1) for bit in phase):
        raise MeasurementError(f"phase word {phase} is not seven bits")
    ones = sum(phase)
    if phase[0]:
        return ones
    return 0 if ones == 0 else STEPS_PER_LAP - ones


def decode(phase, laps_a, laps_b, ovf=0):
    laps_a, laps_b = int(laps_a), int(laps_b)
    if bool(ovf) != (laps_a >= LAPS):
        raise MeasurementError(f"ovf {int(bool(ovf))} disagrees with lap count a {laps_a}")
    if ovf:
        return FULL_SCALE
    position = fine_phase(phase)

    # b counts half a lap after a, so a reading more than a lap apart is no reading
    if abs(laps_a - laps_b) > 1:
        raise MeasurementError(f"lap counts a {laps_a} and b {laps_b} are more than one lap apart")

    # take the count whose clock edge is farther from the frozen position: a at 0, b at 7
    if 3 <= position <= 10:
        code = STEPS_PER_LAP * laps_a + position
    elif position >= 7:
        code = STEPS_PER_LAP * (laps_b - 1) + position
    else:
        code = STEPS_PER_LAP * laps_b + position
    if code < 0:
        raise MeasurementError(f"negative code {code} (phase {position}, laps a {laps_a}, b {laps_b})")
    return code


def word(bits):
    return int("".join(str(int(bit)) for bit in bits), 2)


def falling_edges(clk, vdd):
    high = clk > vdd / 2
    return np.flatnonzero(high[:-1] & ~high[1:])


def sample_events(table, vdd=None):
    if table.shape[1] != 2 * len(COLUMNS):
        raise MeasurementError(f"{table.shape[1]} columns, expected {2 * len(COLUMNS)}")
    values = table[:, 1::2]
    clk = values[:, 0]
    vdd = vdd or clk.max()
    falls = falling_edges(clk, vdd)
    if len(falls) < 1 or not clk[-1] > vdd / 2:
        raise MeasurementError("clock shows no complete event")

    # an event's registers are read just before the next falling edge, the last one at the end
    rows = [index - 1 for index in falls[1:]] + [len(clk) - 1]
    samples = values[rows, 1:] / vdd
    if np.any((samples > 0.2) & (samples < 0.8)):
        raise MeasurementError("an output register is between the rails when read")
    return samples > 0.5


def event_codes(samples):
    codes, ovf = [], []
    for row in samples:
        bits = dict(zip(COLUMNS[1:], row))
        if not bits["done"]:
            raise MeasurementError(f"event {len(codes)} never loaded its registers")
        phase = [bits[f"phase{k}"] for k in range(7)]
        laps_a = word(bits[f"laps_a{k}"] for k in range(5, -1, -1))
        laps_b = word(bits[f"laps_b{k}"] for k in range(5, -1, -1))
        try:
            codes.append(decode(phase, laps_a, laps_b, bits["ovf"]))
        except MeasurementError as error:
            raise MeasurementError(f"event {len(codes)}: {error}") from None
        ovf.append(bool(bits["ovf"]))
    return np.array(codes), np.array(ovf)


def restart_figures(codes, ovf):
    if len(codes) != len(RESTART_EVENTS) + 1:
        raise MeasurementError(f"{len(codes)} events in the first run, expected {len(RESTART_EVENTS) + 1}")
    if not ovf[OVERFLOW_EVENT]:
        raise MeasurementError("the first event did not overflow")
    if np.any(ovf[1:]):
        raise MeasurementError("a stopped event overflowed")
    first, other, again = (int(codes[index]) for index in RESTART_EVENTS)
    if other == first:
        raise MeasurementError(f"both restart stops froze at code {first}")
    return {"restart_error_steps": again - first}


def sweep_figures(codes, ovf):
    codes = np.asarray(codes).astype(int)
    if len(codes) < 3:
        raise MeasurementError(f"{len(codes)} sweep events, expected at least 3")
    if np.any(ovf):
        raise MeasurementError("a sweep event overflowed")
    if codes.max() - codes.min() < 2:
        raise MeasurementError(f"the stop sweep moved the code from {codes.min()} to {codes.max()} only")
    laps = np.arange(codes.min() // STEPS_PER_LAP + 1, codes.max() // STEPS_PER_LAP + 1)
    if not np.any(laps % LONG_CARRY == 0):
        raise MeasurementError(f"the stop sweep ({codes.min()} to {codes.max()}) crossed no lap boundary "
                               f"with a carry through four or more counter stages")
    jumps = np.diff(codes)
    return {
        "max_jump_steps": int(jumps.max()),
        "min_jump_steps": int(jumps.min()),
        "sweep_span_steps": int(codes[-1] - codes[0]),
    }


def crossings(time, values, level):
    """Times at which values pass level, either way, by linear interpolation."""
    above = values > level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def first_rise(time, values, level, start, end):
    times, rising = crossings(time, values, level)
    times = times[rising & (times > start) & (times < end)]
    return times[0] if len(times) else None


def ring_step(time, waves, level, start, end):
    # ring periods of one event, leaving out the first two and the last
    times, rising = crossings(time, waves["n0"], level)
    falls = times[~rising & (times > start) & (times < end)]
    if len(falls) < 6:
        raise MeasurementError(f"{len(falls)} ring periods in the first event, expected at least 6")
    step = (falls[-2] - falls[2]) / ((len(falls) - 4) * STEPS_PER_LAP)
    if not step > 0:
        raise MeasurementError("ring period is not positive")
    return step


def level_at(time, values, when, level):
    value = np.interp(when, time, values)
    if abs(value - level) < 0.6 * level:
        raise MeasurementError(f"a counter bit is between the rails ({value:.2f} V) at the load")
    return int(value > level)


def freeze_figures(table):
    """Freeze lag and load margin of every event in a waves table.

    The lag is the ring time from the halt back to the first n6 edge that a counter missed, 0 when each
    counter took every edge that the ring made before it halted.
    """
    if table.shape[1] != 2 * len(WAVES):
        raise MeasurementError(f"{table.shape[1]} wave columns, expected {2 * len(WAVES)}")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("wave times do not increase")
    waves = dict(zip(WAVES, table[:, 1::2].T))
    vdd = waves["clk"].max()
    level = vdd / 2
    falls = falling_edges(waves["clk"], vdd)
    if len(falls) < 1:
        raise MeasurementError("waves show no event")
    bounds = list(time[falls]) + [time[-1]]
    step = ring_step(time, waves, level, bounds[0], bounds[1])

    lags, margins = [0.0], []
    for number, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        hold = first_rise(time, waves["sw_p"], level, start, end)
        load = first_rise(time, waves["load"], level, start, end)
        if hold is None or load is None or load < hold:
            raise MeasurementError(f"event {number}: no hold followed by a load")
        ring = [t for name in RING for t in crossings(time, waves[name], level)[0] if start < t < load]
        counters = [t for name in COUNTERS for t in crossings(time, waves[name], level)[0] if start < t < load]
        if not ring or not counters:
            raise MeasurementError(f"event {number}: the ring or the counters never moved")
        halt = max(ring)
        margins.append(load - max(counters))

        # a counts rising and b falling edges of n6
        times, rising = crossings(time, waves["n6"], level)
        made = times[(times > start) & (times <= halt)]
        edges = {"a": made[rising[(times > start) & (times <= halt)]],
                 "b": made[~rising[(times > start) & (times <= halt)]]}
        for counter, edge_times in edges.items():
            count = sum(level_at(time, waves[f"{counter}{k}"], load, level) << k for k in range(6))
            if count > len(edge_times) + 1:
                raise MeasurementError(f"event {number}: counter {counter} reads {count} after "
                                       f"{len(edge_times)} edges of n6")
            if count < len(edge_times):
                lags.append((halt - edge_times[count]) / step)
    return {"freeze_lag_steps": max(lags), "load_margin_ns": min(margins) * 1e9}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_dir()
    if argv == ["lap"]:
        codes, ovf = event_codes(sample_events(read_table(folder / "tdc_lap.dat", 2 * len(COLUMNS))))
        figures = sweep_figures(codes, ovf)
        figures["lap_events"] = len(codes)
        figures.update(freeze_figures(read_table(folder / "tdc_lap_waves.dat", 2 * len(WAVES))))
    elif not argv:
        codes, ovf = event_codes(sample_events(read_table(folder / "tdc_events.dat", 2 * len(COLUMNS))))
        figures = restart_figures(codes, ovf)
        codes, ovf = event_codes(sample_events(read_table(folder / "tdc_sweep.dat", 2 * len(COLUMNS))))
        figures.update(sweep_figures(codes, ovf))
        figures.update(freeze_figures(read_table(folder / "tdc_waves.dat", 2 * len(WAVES))))
    else:
        raise MeasurementError(f"unknown arguments {argv}")
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
