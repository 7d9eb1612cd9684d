import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas.runio import MeasurementError, main_guard  # noqa: E402
from meas.sweep import decode_events, read_events, sweep_figures  # noqa: E402


def table_path(log_text, root=Path(".")):
    corner = re.search(r"^sweep (\S+):", log_text, re.MULTILINE)
    folder = re.search(r"runs in (\S+)", log_text)
    if not corner or not folder:
        raise MeasurementError("the log names no sweep run")
    return root / folder.group(1) / "sweep" / corner.group(1) / "sweep.dat", corner.group(1)


def plot(codes, bits, td, turn, corner, path, source):
    order = np.argsort(codes)
    codes, bits, td = codes[order], bits[order], td[order]
    figure, (whole, near) = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axes in (whole, near):
        axes.plot(codes, td, "o-", color="tab:blue", label="t_d code")
        axes.axvline(turn, color="tab:gray", linestyle=":", label=f"turn at {turn}")
        axes.set_xlabel("trim code")
        bit_axes = axes.twinx()
        bit_axes.step(codes, bits, where="post", color="tab:red", label="bit")
        bit_axes.set_ylim(-0.1, 1.1)
        bit_axes.set_yticks([0, 1])
        bit_axes.set_ylabel("bit", color="tab:red")
    near.set_xlim(turn - 4, turn + 4)
    whole.set_ylabel("decoded t_d code (steps)")
    whole.legend(loc="upper left")
    figure.suptitle(f"whole-circuit trim sweep at {corner}, extracted core, other blocks schematic\n{source}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    if len(sys.argv) != 3:
        raise MeasurementError("usage: python3 -m meas.plot_sweep SWEEP_LOG|SWEEP_DAT PNG")
    given, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not given.is_file():
        raise MeasurementError(f"{given}: missing")

    # a sweep table straight from a run folder, or the log of signoff sim
    if given.suffix == ".dat":
        table, corner = given, given.parent.name
    else:
        table, corner = table_path(given.read_text())
    codes, bits, td = decode_events(read_events(table))
    turn, _ = sweep_figures(codes, bits, td)
    png.parent.mkdir(parents=True, exist_ok=True)
    plot(codes, bits, td, turn, corner, png, f"run {table.parent}")


if __name__ == "__main__":
    main_guard(main)
