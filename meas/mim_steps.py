from meas.inject import code_levels, injection_figures, step
from meas.runio import MeasurementError, emit, main_guard, read_table, run_dir

# steps of classes 6 to 8 at other upper bits than the class codes near mid-scale
REPEAT_CODES = [64, 960, 128, 896, 256]

# on the nominal schematic at tt the steps at codes 64, 128 and 256 sit up to 1.1 uV below their
# class, where the dac node is near vss; 2 uV, a twentieth of a step, still bounds every step that
# is taken from its class
SUPERPOSITION_LIMIT = 2e-6


def carry_class(code):
    """Highest bit that changes from code - 1 to code."""
    if code < 1:
        raise MeasurementError(f"code {code} has no step below it")
    return (code ^ (code - 1)).bit_length() - 1


def mismatch_figures(levels):
    """Injection figures of one sample over all 1023 steps, each taken from its carry class."""
    figures = injection_figures(levels)
    steps = [figures[f"carry{bit}_uv"] for bit in range(10)]
    worst = figures["carry_drift_uv"]
    for code in REPEAT_CODES:
        bit = carry_class(code)
        value = step(levels, code) * 1e6
        departure = abs(value - figures[f"carry{bit}_uv"])
        if departure > SUPERPOSITION_LIMIT * 1e6:
            raise MeasurementError(f"step at code {code} is {departure:.2f} uV off carry class {bit}, "
                                   f"so superposition does not hold")
        worst = max(worst, departure)
        steps.append(value)
    figures["step_max_uv"] = max(steps)
    figures["step_min_uv"] = min(steps)
    figures["superposition_uv"] = worst
    return figures


def sample_figures(path):
    return mismatch_figures(code_levels(read_table(path, 4)))


def main():
    for name, value in sample_figures(run_dir() / "mim_samples.txt").items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
