import argparse
import sys

import numpy as np

from measure.record import RecordError, load_columns, record_path


def read_record(path):
    """Time and value of an ngspice wrdata file of one vector."""
    data = load_columns(path, columns=2, least_rows=16)
    return data[:, 0], data[:, 1]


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

    path = record_path(args.record)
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
