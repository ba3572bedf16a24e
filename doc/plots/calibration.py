import argparse
import pathlib
import sys

import numpy as np

from doc.plots.common import figure, save
from measure.record import RecordError

BITS = [f"v(xdut.code{bit})" for bit in range(6)]
NAMES = ["v(en)", "v(done)", "v(xdut.rst)", "v(xdut.lclk)", "v(xdut.cmp)", "v(xdut.xanalog.ota_out)", *BITS]


def read_trace(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable line ({error})") from None
    if len(names) != data.shape[1] or data.shape[0] < 100:
        raise RecordError(f"{path}: {len(names)} names over {data.shape[1]} columns of {data.shape[0]} rows")
    if missing := [name for name in NAMES if name not in names]:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not rise on every row, or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def code_of(trace, threshold):
    return sum((trace[name] > threshold).astype(int) << bit for bit, name in enumerate(BITS))


def decisions(trace, threshold):
    """Time and comparator level at each falling edge of lclk, when the decision is held."""
    time, lclk = trace[next(iter(trace))], trace["v(xdut.lclk)"]
    falls = np.nonzero((lclk[:-1] > threshold) & (lclk[1:] <= threshold))[0] + 1
    return time[falls], trace["v(xdut.cmp)"][falls] > threshold


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration waveform of the whole circuit")
    parser.add_argument("record", help="calibration_trace.txt of a calibration_trace run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", default="tt", help="corner and seed of the run, for the title")
    args = parser.parse_args(argv)

    try:
        trace = read_trace(args.record)
    except RecordError as error:
        print(f"plot calibration: {error}", file=sys.stderr)
        return 1

    threshold = args.vdd / 2
    time_us = trace[next(iter(trace))] * 1e6
    code = code_of(trace, threshold)
    decided_at, decided_high = decisions(trace, threshold)

    plot, (output, codes, logic) = figure(rows=3, height_in=5.0)
    output.plot(time_us, trace["v(xdut.xanalog.ota_out)"] * 1e3, label="ota_out")
    output.axhline(600, color="k", linewidth=0.6, linestyle="--", label="vref")
    output.set_ylabel("ota_out (mV)")
    output.set_ylim(350, 850)
    output.legend(loc="upper right", fontsize=7)

    codes.step(time_us, code, where="post")
    codes.set_ylabel("trim code")
    codes.set_ylim(-2, 66)
    codes.set_yticks([0, 16, 32, 48, 63])
    for moment, high in zip(decided_at * 1e6, decided_high):
        codes.annotate("above" if high else "below", (moment, 56), ha="center", fontsize=7)

    lines = [("en", "v(en)"), ("rst", "v(xdut.rst)"), ("lclk", "v(xdut.lclk)"), ("cmp", "v(xdut.cmp)"),
             ("done", "v(done)")]
    for offset, (label, name) in enumerate(reversed(lines)):
        logic.plot(time_us, 1.5 * offset + (trace[name] > threshold) * 1.0, linewidth=0.8)
    logic.set_yticks([1.5 * offset + 0.5 for offset in range(len(lines))])
    logic.set_yticklabels([label for label, _ in reversed(lines)])
    logic.grid(False)
    logic.set_xlabel("time (us)")
    logic.set_xlim(8, 50)
    output.set_title(f"Calibration of the whole circuit at {args.label}", fontsize=9)
    save(plot, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
