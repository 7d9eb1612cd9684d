import numpy as np

from meas.runio import MeasurementError, emit, main_guard, read_table, run_dir

STEPS_PER_LAP = 14
LAPS = 32
FULL_SCALE = STEPS_PER_LAP * LAPS
COLUMNS = (["clk"] + [f"phase{k}" for k in range(6, -1, -1)] + [f"laps_a{k}" for k in range(5, -1, -1)]
           + [f"laps_b{k}" for k in range(5, -1, -1)] + ["ovf", "done", "bit_q"])
RESTART_EVENTS = (1, 2, 3)
FIRST_SWEEP_EVENT = 4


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
    if ovf:
        return FULL_SCALE
    position = fine_phase(phase)

    # take the count whose clock edge is farther from the frozen position: a at 0, b at 7
    if 3 <= position <= 10:
        return STEPS_PER_LAP * laps_a + position
    if position >= 7:
        return STEPS_PER_LAP * (laps_b - 1) + position
    return STEPS_PER_LAP * laps_b + position


def word(bits):
    return int("".join(str(int(bit)) for bit in bits), 2)


def sample_events(table, vdd=None):
    if table.shape[1] != 2 * len(COLUMNS):
        raise MeasurementError(f"{table.shape[1]} columns, expected {2 * len(COLUMNS)}")
    values = table[:, 1::2]
    clk = values[:, 0]
    vdd = vdd or clk.max()
    high = clk > vdd / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(falls) < 2 or not high[-1]:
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
        codes.append(decode(phase, laps_a, laps_b, bits["ovf"]))
        ovf.append(bool(bits["ovf"]))
    return np.array(codes), np.array(ovf)


def figures(codes, ovf):
    if len(codes) < FIRST_SWEEP_EVENT + 2:
        raise MeasurementError(f"{len(codes)} events, expected at least {FIRST_SWEEP_EVENT + 2}")
    if not ovf[0]:
        raise MeasurementError("the first event did not overflow")
    if np.any(ovf[1:]):
        raise MeasurementError("a stopped event overflowed")
    first, other, again = (int(codes[index]) for index in RESTART_EVENTS)
    if other == first:
        raise MeasurementError(f"both restart stops froze at code {first}")
    sweep = codes[FIRST_SWEEP_EVENT:].astype(int)
    if sweep.max() - sweep.min() < 2:
        raise MeasurementError(f"the stop sweep moved the code from {sweep.min()} to {sweep.max()} only")
    if sweep.min() // STEPS_PER_LAP == sweep.max() // STEPS_PER_LAP:
        raise MeasurementError(f"the stop sweep ({sweep.min()} to {sweep.max()}) crossed no lap boundary")
    jumps = np.diff(sweep)
    return {
        "restart_error_steps": again - first,
        "max_jump_steps": int(jumps.max()),
        "min_jump_steps": int(jumps.min()),
        "sweep_span_steps": int(sweep[-1] - sweep[0]),
    }


def main():
    table = read_table(run_dir() / "tdc_registers.dat", 2 * len(COLUMNS))
    codes, ovf = event_codes(sample_events(table))
    for name, value in figures(codes, ovf).items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
