import math
import os
import re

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


# NGSPICE SHOW DUMPS
SHOW_DEVICE = re.compile(r"(\S+):$")
SHOW_MODEL = re.compile(r"\s+model\s+= \S+$")
SHOW_VALUE = re.compile(r"\s+(\w+)\s+(\S+)$")


def device_dump(text, path, wanted):
    """Values of an altshow `show` dump, by device: {name: {parameter: value}}. Every device
    must carry exactly the wanted parameters."""
    devices = {}
    name = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        header = SHOW_DEVICE.match(line)
        value = SHOW_VALUE.match(line)
        if header:
            name = header.group(1).lower()
            if name in devices:
                raise RecordError(f"{path}:{number}: {name} listed twice")
            devices[name] = {}
        elif SHOW_MODEL.match(line):
            continue
        elif value and name is not None:
            try:
                devices[name][value.group(1)] = float(value.group(2))
            except ValueError:
                raise RecordError(f"{path}:{number}: unreadable value {value.group(2)!r}") from None
        else:
            raise RecordError(f"{path}:{number}: unparsed line {line[:60]!r}")
    if not devices:
        raise RecordError(f"{path}: no devices")
    for name, values in devices.items():
        if set(values) != set(wanted) or not all(map(math.isfinite, values.values())):
            raise RecordError(f"{path}: {name} lacks a finite {' or '.join(wanted)}")
    return devices
