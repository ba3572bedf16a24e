import argparse
import sys

import numpy as np

from measure.record import RecordError, load_columns, record_path


# RECORD
# One row an input voltage: the input, the pair source, the inp wells and the inn wells.
COLUMNS = 4


def read_record(path):
    return load_columns(path, COLUMNS, least_rows=3).T


def forward_bias(source, wells_p, wells_n):
    """Largest forward bias of either well group against the pair source, in volts."""
    return max(np.max(source - wells_p), np.max(source - wells_n))


def source_at(inputs, source, level):
    if not inputs[0] <= level <= inputs[-1]:
        raise RecordError(f"sweep from {inputs[0]} to {inputs[-1]} V does not reach {level} V")
    return float(np.interp(level, inputs, source))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Forward bias of the input wells over a sweep")
    parser.add_argument("record", nargs="?", default="wells_sweep.txt",
                        help="record, relative to $SIGNOFF_DIR when that is set")
    args = parser.parse_args(argv)

    path = record_path(args.record)
    try:
        inputs, source, wells_p, wells_n = read_record(path)
        worst = forward_bias(source, wells_p, wells_n)
        levels = [source_at(inputs, source, level) for level in (0.35, 0.6, 0.85)]
    except RecordError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1

    print(f"forward_bias_mv = {worst * 1e3:.2f}")
    for name, level in zip(("035", "060", "085"), levels):
        print(f"source_{name}_mv = {level * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
