import os
import subprocess
import sys

import numpy as np


def array_table(codes, weights, offset=-23e-3, before=2e-4):
    """Rows of the inject deck's table for an array of the given bit weights."""
    codes = np.array(codes, dtype=float)
    bits = (codes.astype(int)[:, None] >> np.arange(10)) & 1
    after = before + offset + bits @ np.asarray(weights)
    return np.column_stack([codes, np.full(len(codes), before), codes, after])


def binary(lsb=45e-6):
    return lsb * 2.0 ** np.arange(10)


def run_in_empty_folder(module, folder, root):
    """Runs a measurement module as signoff would, in a run folder without its files."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module], cwd=root, env=environment, capture_output=True, text=True)
