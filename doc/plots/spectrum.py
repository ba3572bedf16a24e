import argparse
import sys

import numpy as np

from doc.plots.common import figure, save
from measure import thd
from measure.record import RecordError

HARMONICS = 10


def spectrum(time, value, frequency, periods=2):
    """Amplitude spectrum over the last whole periods, on the grid that measure.thd uses."""
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise RecordError(f"record is shorter than {periods} periods")
    points = 64 * periods * HARMONICS
    grid = time[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(grid, time, value)
    amplitude = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / points
    return np.arange(len(amplitude)) / span, amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectrum of the follower output")
    parser.add_argument("record", help="follower_out.txt of a follower run")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--frequency", type=float, default=10e3)
    args = parser.parse_args(argv)

    try:
        time, value = thd.read_record(args.record)
        bins, amplitude = spectrum(time, value, args.frequency)
        total = thd.thd_dbc(thd.harmonics(time, value, args.frequency))
    except RecordError as error:
        print(f"plot spectrum: {error}", file=sys.stderr)
        return 1

    fundamental = amplitude[2]
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / fundamental)
    shown = (bins > 0) & (bins <= (HARMONICS + 0.5) * args.frequency)
    plot, (axis,) = figure(height_in=3.2)
    axis.vlines(bins[shown] / 1e3, -160, level[shown], linewidth=1.5)
    for order in range(2, HARMONICS + 1):
        index = 2 * order
        axis.annotate(f"{level[index]:.0f}", (bins[index] / 1e3, level[index]), textcoords="offset points",
                      xytext=(0, 3), ha="center", fontsize=7)
    axis.set_ylim(-140, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"Follower output, {2 * fundamental:.2f} Vpp at {args.frequency / 1e3:g} kHz, {args.corner}: "
                   f"THD {total:.1f} dBc", fontsize=9)
    save(plot, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
