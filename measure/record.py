import os

import numpy as np


class RecordError(ValueError):
    pass


def record_path(name):
    """A record that a deck wrote, in the run folder when signoff runs the script."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def load_columns(path, columns, least_rows):
    """Rows of an ngspice wrdata file: exactly `columns` finite columns, the first rising."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from None
    if data.shape[1] != columns or data.shape[0] < least_rows:
        raise RecordError(
            f"{path}: expected {columns} columns of at least {least_rows} rows, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: first column does not rise on every row")
    return data
