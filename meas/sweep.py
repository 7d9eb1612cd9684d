import numpy as np

from meas import tdc
from meas.runio import MeasurementError, emit, main_guard, read_table, run_dir

PHASE = [f"phase{k}" for k in range(6, -1, -1)]
LAPS_A = [f"laps_a{k}" for k in range(5, -1, -1)]
LAPS_B = [f"laps_b{k}" for k in range(5, -1, -1)]
OUTPUTS = ["bit_q", *PHASE, *LAPS_A, *LAPS_B, "ovf", "done"]
COLUMNS = ["trim_code", "supply_level", *OUTPUTS]
CODES = 1024

# captured levels between these fractions of the supply are undecided
LOW = 0.2
HIGH = 0.8


def read_events(path):
    table = read_table(path, 2 * len(COLUMNS))
    return dict(zip(COLUMNS, table[:, 1::2].T))


def check_window(events, others):
    """Every output must read the same before, at and after the capture edge."""
    at = {name: logic(events[name], events["supply_level"], name) for name in OUTPUTS}
    for label, other in others.items():
        if len(other["trim_code"]) != len(events["trim_code"]) or np.any(other["trim_code"] != events["trim_code"]):
            raise MeasurementError(f"the {label} table holds other events")
        for name in OUTPUTS:
            level = logic(other[name], other["supply_level"], f"{name} ({label})")
            if np.any(level != at[name]):
                index = int(np.argmax(level != at[name]))
                raise MeasurementError(f"{name} changes within the capture window at event {index} ({label})")


def logic(volts, supply, name):
    fraction = np.asarray(volts) / supply
    undecided = (fraction > LOW) & (fraction < HIGH)
    if undecided.any():
        index = int(np.argmax(undecided))
        raise MeasurementError(f"{name} undecided at event {index}: {fraction[index]:.2f} of the supply")
    return (fraction >= 0.5).astype(int)


def bus_value(bits):
    value = np.zeros(len(bits[0]), dtype=int)
    for bit in bits:
        value = 2 * value + bit
    return value


def decode_events(events):
    codes = events["trim_code"]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= CODES):
        raise MeasurementError("trim codes are not integers from 0 to 1023")
    supply = events["supply_level"]
    if np.any(supply <= 0):
        raise MeasurementError("supply level not positive")
    levels = {name: logic(events[name], supply, name) for name in OUTPUTS}
    if not levels["done"].all():
        index = int(np.argmin(levels["done"]))
        raise MeasurementError(f"event {index} (code {codes[index]:.0f}) captured no result")

    # the decoder takes phase0 first
    phase = np.array([levels[name] for name in reversed(PHASE)]).T
    laps_a = bus_value([levels[name] for name in LAPS_A])
    laps_b = bus_value([levels[name] for name in LAPS_B])
    td = [tdc.decode(phase[index], laps_a[index], laps_b[index], levels["ovf"][index])
          for index in range(len(codes))]
    return codes.astype(int), levels["bit_q"], np.array(td, dtype=float)


def sweep_figures(codes, bits, td):
    codes = np.asarray(codes, dtype=int)
    bits = np.asarray(bits, dtype=int)
    td = np.asarray(td, dtype=float)
    if len(codes) < 2:
        raise MeasurementError("fewer than two events")

    # one result per code
    order = np.argsort(codes, kind="stable")
    codes, bits, td = codes[order], bits[order], td[order]
    repeated = codes[1:] == codes[:-1]
    if np.any(repeated & ((bits[1:] != bits[:-1]) | (td[1:] != td[:-1]))):
        raise MeasurementError("one code gave two results")
    keep = np.concatenate([[True], ~repeated])
    codes, bits, td = codes[keep], bits[keep], td[keep]

    # a single turn from zeros to ones
    if np.any(np.diff(bits) < 0):
        falls = codes[1:][np.diff(bits) < 0]
        raise MeasurementError(f"bit falls back to 0 at code {falls[0]}: not monotonic")
    if bits.all() or not bits.any():
        raise MeasurementError(f"no turn inside the codes run: all bits {bits[0]}")
    first = int(np.argmax(bits))
    turn = codes[first]
    if codes[first - 1] != turn - 1:
        raise MeasurementError(f"turn between codes {codes[first - 1]} and {turn} not resolved")

    # the longest t_d, the worst of any tie
    longest = codes[td == td.max()]
    return int(turn), int(np.max(np.abs(longest - turn)))


def largest_drop(codes, bits, td):
    """Largest fall of t_d between neighbouring codes on one side of the turn, walking toward it."""
    codes = np.asarray(codes, dtype=int)
    order = np.argsort(codes, kind="stable")
    codes, bits, td = codes[order], np.asarray(bits, dtype=int)[order], np.asarray(td, dtype=float)[order]
    below, above = td[bits == 0], td[bits == 1]
    drops = [0.0]
    if len(below) > 1:
        drops.append(np.max(below[:-1] - below[1:]))
    if len(above) > 1:
        drops.append(np.max(above[1:] - above[:-1]))
    if len(below) + len(above) < 4:
        raise MeasurementError("too few events on the sides of the turn")
    return float(max(drops))


def main():
    folder = run_dir()
    events = read_events(folder / "sweep.dat")
    check_window(events, {side: read_events(folder / f"sweep_{side}.dat") for side in ("early", "late")})
    codes, bits, td = decode_events(events)
    turn, offset = sweep_figures(codes, bits, td)
    emit("turn_code", turn)
    emit("peak_offset_codes", offset)
    emit("max_drop_steps", largest_drop(codes, bits, td))


if __name__ == "__main__":
    main_guard(main)
