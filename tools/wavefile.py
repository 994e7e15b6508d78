import os

import numpy as np


def wave_path(name):
    # Sign-off starts post scripts in the project root and leaves the deck's files in
    # its run folder, so a relative name is taken from there when it is set.
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(name):
        return os.path.join(run_folder, name)
    return name


def read_table(path, columns, scale):
    """Rows of a wrdata file with a header line, as a float array.

    The first header name must be scale; every row must have exactly columns
    values, all finite, and the scale column must not run backwards."""
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    if len(header) != columns or header[0] != scale:
        raise ValueError(f"{path}: expected {columns} columns starting with {scale}, found {header}")
    if any(len(row) != columns for row in rows):
        raise ValueError(f"{path}: a row does not have {columns} columns")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: {scale} goes backwards")
    return header, data
