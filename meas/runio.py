import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(path)


def read_table(path, columns):
    # ngspice wrdata writes a scale column before every vector
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line!r}") from None
        if len(values) != columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")
    return table


def emit(name, value, stream=None):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", file=stream or sys.stdout)


def main_guard(function):
    try:
        function()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
