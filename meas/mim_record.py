import argparse
import sys
from pathlib import Path

import numpy as np

from meas.mim_steps import SUPERPOSITION_LIMIT, sample_figures
from meas.runio import MeasurementError

CORNERS = ["tt", "fast"]
SAMPLES = 30
STEP_MAX_LIMIT = 90.0
STEP_MIN_LIMIT = 0.0
# without MIM mismatch the 512 step moves only with the node capacitance, a few tenths of a uV
SEED_SPREAD = 1.0
COMMAND = "make mim_mismatch"


def corner_record(folder, corner, samples=SAMPLES):
    """Figures of every sample at one corner, and the samples that gave none, with the reason."""
    results = {}
    failures = []
    for sample in range(1, samples + 1):
        path = Path(folder) / f"{corner}_sample_{sample}" / "mim_samples.txt"
        try:
            results[sample] = sample_figures(path)
        except MeasurementError as error:
            failures.append((sample, str(error)))
    return results, failures


def worst(results, name, pick):
    """Value of the figure that pick (max or min) selects over the samples, and its sample."""
    if not results:
        raise MeasurementError(f"no sample gave {name}")
    sample = pick(sorted(results), key=lambda number: results[number][name])
    return results[sample][name], sample


def summary(results, failures):
    """Row of the record for one corner, and the reasons it fails."""
    problems = [f"sample {sample}: {reason}" for sample, reason in failures]
    if not results:
        return None, problems + ["no sample was measured"]
    step_max, max_sample = worst(results, "step_max_uv", max)
    step_min, min_sample = worst(results, "step_min_uv", min)
    spread = float(np.std([figures["carry9_uv"] for figures in results.values()]))
    row = {
        "measured": len(results),
        "step_max": step_max,
        "max_sample": max_sample,
        "step_min": step_min,
        "min_sample": min_sample,
        "above": sum(figures["step_max_uv"] > STEP_MAX_LIMIT for figures in results.values()),
        "below": sum(figures["step_min_uv"] < STEP_MIN_LIMIT for figures in results.values()),
        "spread": spread,
        "superposition": max(figures["superposition_uv"] for figures in results.values()),
    }
    if len(results) > 1 and spread < SEED_SPREAD:
        problems.append(f"the 512 step moves by only {spread:.2f} uV over the samples, so the MIM mismatch "
                        f"is not applied")
    if row["above"]:
        problems.append(f"{row['above']} samples step above {STEP_MAX_LIMIT:.0f} uV")
    if row["below"]:
        problems.append(f"{row['below']} samples step backward")
    return row, problems


def page(rows, problems, samples=SAMPLES):
    table = []
    for corner in CORNERS:
        row = rows.get(corner)
        if row is None:
            table.append(f"   * - {corner}\n     - 0\n     - none\n     - none\n     - none\n     - none\n"
                         f"     - none\n     - none")
            continue
        table.append(f"   * - {corner}\n     - {row['measured']}\n"
                     f"     - {row['step_max']:.1f} (sample {row['max_sample']})\n"
                     f"     - {row['step_min']:.1f} (sample {row['min_sample']})\n"
                     f"     - {row['above']}\n     - {row['below']}\n"
                     f"     - {row['spread']:.1f}\n     - {row['superposition']:.2f}")
    if problems:
        verdict = ("The record misses the limits of the inject rows or could not be completed. "
                   "The reasons are:\n\n" + "\n".join(f"- {problem}" for problem in problems))
    else:
        largest = max(row["step_max"] for row in rows.values())
        smallest = min(row["step_min"] for row in rows.values())
        verdict = (f"Every sample at both corners holds the limits of the inject rows: no step above "
                   f"{STEP_MAX_LIMIT:.0f} uV (inj_step_max) and none backward (inj_monotonic). The largest step "
                   f"stays {STEP_MAX_LIMIT - largest:.1f} uV below the limit and the smallest "
                   f"{smallest - STEP_MIN_LIMIT:.1f} uV above zero.")
    return f"""Injection array matching
========================

The injection array is built from cap_cmim units of 5.3 um square (about 43 fF). The kit's mismatch model draws
each unit with a sigma of 1% over the square root of its area in um2, about 0.19% for a unit. Cc is a separate
small cap_cmim on q and on qb. This page holds the steps of the array under that mismatch, from {samples}
fixed-seed samples of the schematic at tt and at fast. It is written by ``{COMMAND}``, which runs
``signoff sim records/mim_mismatch.toml mim --corner tt,fast --samples {samples}`` and then reads the levels of
every sample. It is not part of CI.

Method
------

Each sample is simulated with the kit's mismatch libraries (cap_typ_mismatch and cap_bcs_mismatch for the
capacitors, with those of the transistors), so every MIM unit and every transistor draws its own value. The deck
holds the latch rails collapsed and reads dV(q - qb) at the inj instant, as the inject bench does. In a linear
capacitor network the step from code - 1 to code depends only on the highest bit that changes, also under
mismatch, so the ten carry-class steps near mid-scale give all 1023 steps. Classes 5 to 8 are simulated once
more at other upper bits, and a sample fails when one of those steps departs from its class by more than
{SUPERPOSITION_LIMIT * 1e6:.0f} uV. The levels of the single-bit codes are not summed instead, because the node
is slightly nonlinear over the span: on the nominal schematic that sum misreads the 511 to 512 step by 5 uV at
tt and by 21 uV at fast.

Results
-------

Steps are in uV of dV(q - qb). The spread is the standard deviation of the 511 to 512 step over the samples.
The LSB alone spreads by about 0.4 uV over the offset bench's samples, so a spread below {SEED_SPREAD:.0f} uV
would mean that the MIM mismatch is not applied, and the record then fails.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - largest step
     - smallest step
     - samples above {STEP_MAX_LIMIT:.0f} uV
     - samples backward
     - spread of the 512 step
     - largest departure from a class
{chr(10).join(table)}

{verdict}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="record of the injection array's MIM-mismatch samples")
    parser.add_argument("runs", help="folder with CORNER_sample_N run folders")
    parser.add_argument("output", help="page to write")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)
    if not runs.is_dir():
        print(f"error: {runs}: missing", file=sys.stderr)
        return 1
    rows = {}
    problems = []
    for corner in CORNERS:
        results, failures = corner_record(runs, corner)
        row, reasons = summary(results, failures)
        if row is not None:
            rows[corner] = row
        problems += [f"{corner}: {reason}" for reason in reasons]
    Path(arguments.output).write_text(page(rows, problems))
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    for corner, row in rows.items():
        print(f"{corner}: step_max {row['step_max']:.2f} uV (sample {row['max_sample']}), "
              f"step_min {row['step_min']:.2f} uV (sample {row['min_sample']})")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
