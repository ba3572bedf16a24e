import argparse
import sys

import numpy as np

from measure.record import RecordError, load_columns, record_path

CODES = 64


def read_record(path):
    """Code and input-referred offset in mV of the trim transfer, one row a code."""
    data = load_columns(path, columns=2, least_rows=CODES)
    codes, offsets = data[:, 0], data[:, 1]
    if data.shape[0] != CODES or not np.allclose(codes, np.arange(CODES), atol=1e-6):
        raise RecordError(f"{path}: expected codes 0 to {CODES - 1}, one a row")
    return offsets


def linearity(offsets):
    """Steps, DNL and INL of a transfer against the line through its end points.

    The step (LSB) is signed, so a transfer that falls with the code is read the same as one
    that rises. DNL and INL are in LSB.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 3:
        raise RecordError("a transfer needs three codes or more")
    if not np.all(np.isfinite(offsets)):
        raise RecordError("transfer holds a value that is not finite")
    lsb = (offsets[-1] - offsets[0]) / (len(offsets) - 1)
    if lsb == 0:
        raise RecordError("end points are equal, so the transfer has no step")
    steps = np.diff(offsets)
    dnl = steps / lsb - 1
    line = offsets[0] + lsb * np.arange(len(offsets))
    inl = (offsets - line) / lsb
    return lsb, steps, dnl, inl


def worst(values):
    """Index and value of the entry of largest magnitude, with its sign."""
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def reversals(steps, lsb):
    """Transitions whose step runs against the direction of the whole transfer."""
    return np.nonzero(steps * np.sign(lsb) <= 0)[0]


def write_table(path, offsets, dnl, inl):
    rows = np.column_stack([np.arange(len(offsets)), offsets, np.append(dnl, np.nan), inl])
    np.savetxt(path, rows, delimiter=",", fmt=["%d", "%.5f", "%.5f", "%.5f"],
               header="code,offset_mv,dnl_lsb,inl_lsb", comments="")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL, INL and monotonicity of the trim transfer")
    parser.add_argument("record", nargs="?", default="trim_transfer.txt",
                        help="record, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--table", default="dac_transfer.csv",
                        help="per-code table, relative to $SIGNOFF_DIR when that is set")
    args = parser.parse_args(argv)

    try:
        offsets = read_record(record_path(args.record))
        lsb, steps, dnl, inl = linearity(offsets)
    except RecordError as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1

    write_table(record_path(args.table), offsets, dnl, inl)
    dnl_at, dnl_worst = worst(dnl)
    inl_at, inl_worst = worst(inl)
    print(f"lsb_mv = {lsb:.5f}")
    print(f"dnl_worst_lsb = {dnl_worst:.4f}")
    print(f"dnl_worst_from_code = {dnl_at}")
    print(f"inl_worst_lsb = {inl_worst:.4f}")
    print(f"inl_worst_code = {inl_at}")
    print(f"reversals = {len(reversals(steps, lsb))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
