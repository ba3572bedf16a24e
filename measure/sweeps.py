import argparse
import csv
import pathlib
import sys

import numpy as np

from measure import dac_linearity, thd
from measure.record import RecordError, load_columns


def run_folders(out, bench):
    """Run folders of one bench under a `signoff sim --out` folder, one a corner or point."""
    folders = sorted(path for path in (pathlib.Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise RecordError(f"{out}: no runs of bench {bench}")
    return folders


# DAC TRANSFER
def dac_rows(outs, records):
    rows = []
    for folder in [folder for out in outs for folder in run_folders(out, "trim_transfer")]:
        offsets = dac_linearity.read_record(folder / "trim_transfer.txt")
        lsb, steps, dnl, inl = dac_linearity.linearity(offsets)
        dac_linearity.write_table(records / f"dac_transfer_{folder.name}.csv", offsets, dnl, inl)
        dnl_at, dnl_worst = dac_linearity.worst(dnl)
        inl_at, inl_worst = dac_linearity.worst(inl)
        rows.append({
            "run": folder.name,
            "lsb_mv": f"{lsb:.4f}",
            "code0_mv": f"{offsets[0]:.3f}",
            "code63_mv": f"{offsets[-1]:.3f}",
            "dnl_worst_lsb": f"{dnl_worst:.4f}",
            "dnl_worst_step": f"{dnl_at} to {dnl_at + 1}",
            "inl_worst_lsb": f"{inl_worst:.4f}",
            "inl_worst_code": str(inl_at),
            "reversals": str(len(dac_linearity.reversals(steps, lsb))),
        })
    return rows


def dac_summary(rows):
    """Worst DNL and INL, least and greatest LSB and reversals over the runs of each corner."""
    corners = {}
    for row in rows:
        corners.setdefault(row["run"].split("_sample_", 1)[0], []).append(row)
    summary = []
    for corner, runs in corners.items():
        lsb = [float(run["lsb_mv"]) for run in runs]
        dnl = np.array([float(run["dnl_worst_lsb"]) for run in runs])
        inl = np.array([float(run["inl_worst_lsb"]) for run in runs])
        summary.append({
            "corner": corner,
            "runs": str(len(runs)),
            "lsb_mv": f"{min(lsb):.4f} to {max(lsb):.4f}",
            "dnl_worst_lsb": f"{dac_linearity.worst(dnl)[1]:.4f}",
            "inl_worst_lsb": f"{dac_linearity.worst(inl)[1]:.4f}",
            "reversals": str(sum(int(run["reversals"]) for run in runs)),
        })
    return summary


# THD SWEEP
def sweep_point(folder):
    """Amplitude (peak, V) and frequency (Hz) that the sweep deck wrote beside its record."""
    point = load_columns(folder / "sweep_point.txt", columns=2, least_rows=1)
    if point.shape[0] != 1 or np.any(point <= 0):
        raise RecordError(f"{folder}/sweep_point.txt: expected one line of two positive numbers")
    return point[0]


def corner_of(folder):
    """The corner of a swept run folder, named CORNER_inp_amplitude_..., by signoff."""
    corner = folder.name.split("_inp_", 1)[0]
    if corner == folder.name:
        raise RecordError(f"{folder}: not a run folder of a swept parameter")
    return corner


def thd_rows(outs):
    rows = []
    for out in outs:
        for folder in run_folders(out, "follower_sweep"):
            amplitude, frequency = sweep_point(folder)
            time, value = thd.read_record(folder / "follower_out.txt")
            amplitudes = thd.harmonics(time, value, frequency)
            levels = 20 * np.log10(np.maximum(amplitudes[1:], 1e-30) / amplitudes[0])
            rows.append({
                "corner": corner_of(folder),
                "amplitude_vpp": f"{2 * amplitude:.3g}",
                "frequency_khz": f"{frequency / 1e3:.4g}",
                "fundamental_mv": f"{amplitudes[0] * 1e3:.2f}",
                "h2_dbc": f"{levels[0]:.2f}",
                "h3_dbc": f"{levels[1]:.2f}",
                "thd_dbc": f"{thd.thd_dbc(amplitudes):.2f}",
            })
    rows.sort(key=lambda row: (row["corner"], float(row["amplitude_vpp"]), float(row["frequency_khz"])))
    return rows


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)
    for row in rows:
        print("  ".join(f"{key}={value}" for key, value in row.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the DAC transfer and the THD sweep from their runs")
    parser.add_argument("kind", choices=["dac", "thd"])
    parser.add_argument("folders", nargs="+", help="run folders of signoff sim --out, then the records folder")
    args = parser.parse_args(argv)
    if len(args.folders) < 2:
        parser.error("give at least one run folder and the records folder")

    *outs, records = args.folders
    records = pathlib.Path(records)
    records.mkdir(parents=True, exist_ok=True)
    try:
        if args.kind == "dac":
            rows = dac_rows(outs, records)
            write_rows(records / "dac_linearity.csv", rows)
            write_rows(records / "dac_linearity_summary.csv", dac_summary(rows))
        else:
            write_rows(records / "thd_sweep.csv", thd_rows(outs))
    except RecordError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
