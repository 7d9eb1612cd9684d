import numpy as np

from meas.runio import MeasurementError, emit, main_guard, read_table, run_dir

BITS = 10
CODES = 2 ** BITS
# step of carry class j: from code - 1 to code, the highest bit that changes is j
CLASS_CODES = [512 + 2 ** bit for bit in range(BITS - 1)] + [512]
# class 5 again at both ends of the span
END_CODES = [32, 992]
DRIFT_CLASS = 5
# the same carry class may differ along the span by no more than this
DRIFT_LIMIT = 1e-6
# occurrences of each class among the 1023 steps, against the span measured end to end
SUM_LIMIT = 5e-3


def code_levels(table):
    """dV(q - qb) that each simulated code adds at the inj instant, from code, before, code, after rows."""
    if table.ndim != 2 or table.shape[1] != 4:
        raise MeasurementError(f"expected 4 columns, got {table.shape}")
    codes = table[:, 0]
    if not np.array_equal(codes, table[:, 2]) or np.any(codes != np.round(codes)):
        raise MeasurementError("code columns disagree or are not integers")
    if np.any(codes < 0) or np.any(codes >= CODES) or len(set(codes)) != len(codes):
        raise MeasurementError("codes out of range or repeated")
    return {int(code): after - before for code, before, after in zip(codes, table[:, 1], table[:, 3])}


def step(levels, code):
    if code not in levels or code - 1 not in levels:
        raise MeasurementError(f"codes {code - 1} and {code} are both needed")
    return levels[code] - levels[code - 1]


def injection_figures(levels):
    for code in (0, CODES - 1):
        if code not in levels:
            raise MeasurementError(f"code {code} missing")
    classes = np.array([step(levels, code) for code in CLASS_CODES])
    span = levels[CODES - 1] - levels[0]
    drift = max(abs(step(levels, code) - classes[DRIFT_CLASS]) for code in END_CODES)
    if drift > DRIFT_LIMIT:
        raise MeasurementError(f"carry class {DRIFT_CLASS} drifts by {drift * 1e6:.2f} uV along the span")
    counts = np.array([2 ** (BITS - 1 - bit) for bit in range(BITS)])
    mismatch = abs(counts @ classes - span)
    if mismatch > SUM_LIMIT * abs(span):
        raise MeasurementError(f"carry classes add up to {mismatch * 1e3:.3f} mV off the span")
    figures = {
        "step_mean_uv": span / (CODES - 1) * 1e6,
        "step_max_uv": classes.max() * 1e6,
        "step_min_uv": classes.min() * 1e6,
        "span_mv": span * 1e3,
        "carry_drift_uv": drift * 1e6,
    }
    for bit, value in enumerate(classes):
        figures[f"carry{bit}_uv"] = value * 1e6
    return figures


def main():
    table = read_table(run_dir() / "inject_samples.txt", 4)
    for name, value in injection_figures(code_levels(table)).items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
