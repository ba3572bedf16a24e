import argparse
import pathlib
import sys

import numpy as np

from doc.plots.common import figure, save
from measure.record import RecordError

LIMIT_MV = 2.0


def read_numbers(path, columns, header):
    """Rows of a CSV of numbers, with an optional header line that must read exactly `header`."""
    if not path.is_file():
        raise RecordError(f"{path}: missing; the yield model writes it")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if lines and lines[0].replace(" ", "") == header:
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not {columns} numbers: {line!r}") from None
        if len(values) != columns or not np.all(np.isfinite(values)):
            raise RecordError(f"{path}: line {number} is not {columns} finite numbers: {line!r}")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no rows")
    return np.array(rows)


def read_corner(records, corner):
    population = read_numbers(records / f"population_{corner}.csv", 1, "residual_mv")[:, 0]
    seeds = read_numbers(records / f"seeds_{corner}.csv", 2, "seed,residual_mv")
    if len(population) < 100:
        raise RecordError(f"population of {corner} has {len(population)} parts, fewer than 100")
    return population, seeds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residual offset of the model's population with the transistor seeds")
    parser.add_argument("records", help="folder with population_CORNER.csv and seeds_CORNER.csv")
    parser.add_argument("corners", help="corners, with commas between them")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    try:
        data = [read_corner(pathlib.Path(args.records), corner) for corner in corners]
    except RecordError as error:
        print(f"plot histogram: {error}", file=sys.stderr)
        return 1

    plot, axes = figure(rows=len(corners), height_in=1.5 + 1.3 * len(corners))
    edges = np.linspace(-2.5, 2.5, 101)
    for axis, corner, (population, seeds) in zip(axes, corners, data):
        sigma = np.std(population, ddof=1)

        # Parts and seeds beyond the axis are drawn in the end bins, so that a tail stays visible.
        axis.hist(np.clip(population, edges[0], edges[-1]), bins=edges, density=True, color="0.6",
                  label=f"model, {len(population)} parts, 3 sigma {3 * sigma:.2f} mV")
        top = axis.get_ylim()[1]
        axis.vlines(np.clip(seeds[:, 1], edges[0], edges[-1]), 0, 0.35 * top, color="C3", linewidth=1.2,
                    label=f"transistors, {len(seeds)} seeds")
        for limit in (-LIMIT_MV, LIMIT_MV):
            axis.axvline(limit, color="k", linestyle="--", linewidth=0.8)
        axis.set_ylabel(f"{corner}\ndensity (1/mV)")
        axis.legend(loc="upper left", fontsize=7)
    axes[-1].set_xlim(edges[0], edges[-1])
    axes[-1].set_xlabel("residual offset after calibration (mV)")
    save(plot, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
