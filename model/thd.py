#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np


class RecordError(ValueError):
    pass


def read_record(path):
    """Read an ngspice wrdata file of one vector: time and value columns."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise RecordError(f"{path}: expected two columns of at least 16 rows, got shape {data.shape}")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])):
        raise RecordError(f"{path}: record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise on every row")
    return time, value


def harmonics(time, value, frequency, periods=2, count=9):
    """Amplitudes of the fundamental and harmonics 2 to count+1 over the last whole periods.

    The record is resampled on a uniform grid that holds exactly `periods` periods, so the
    fundamental falls on bin `periods` and no window is needed.
    """
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise RecordError(f"record spans {time[-1] - time[0]:.3g} s, shorter than {periods} periods")
    points = 64 * periods * (count + 1)
    grid = time[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / points
    bins = periods * np.arange(1, count + 2)
    return spectrum[bins]


def thd_dbc(amplitudes):
    fundamental, rest = amplitudes[0], amplitudes[1:]
    if fundamental <= 0:
        raise RecordError("record has no fundamental")
    return 10 * np.log10(np.sum(rest ** 2) / fundamental ** 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of a follower record by a coherent FFT over whole periods")
    parser.add_argument("record", nargs="?", default="follower_out.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--frequency", type=float, default=10e3)
    parser.add_argument("--periods", type=int, default=2)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.record)
    try:
        time, value = read_record(path)
        amplitudes = harmonics(time, value, args.frequency, args.periods)
        thd = thd_dbc(amplitudes)
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1

    levels = 20 * np.log10(np.maximum(amplitudes[1:], 1e-30) / amplitudes[0])
    print(f"fundamental_mv = {amplitudes[0] * 1e3:.4f}")
    print(f"h2_dbc = {levels[0]:.2f}")
    print(f"h3_dbc = {levels[1]:.2f}")
    print(f"thd_dbc = {thd:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
