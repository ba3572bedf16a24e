import argparse
import csv
import math
import pathlib
import re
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


# LOOP OVER THE OUTPUT SWING
LOOP_FIGURES = ("dc_gain_db", "ugf_mhz", "phase_margin_deg")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed_figures(path, names):
    """The last 'name = number' line of each name in a run's log; a missing, unreadable or
    infinite one fails."""
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        figure = FIGURE.match(line)
        if figure and figure.group(1) in names:
            try:
                found[figure.group(1)] = float(figure.group(2))
            except ValueError:
                raise RecordError(f"{path}: unreadable line {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {missing[0]}")
    if not all(map(math.isfinite, found.values())):
        raise RecordError(f"{path}: a figure is not finite")
    return found


def output_level(folder):
    """The follower's level that signoff put in a run folder's name, CORNER_inp_dc_LEVEL."""
    level = re.fullmatch(r".+_inp_dc_([0-9.]+)", folder.name)
    if not level:
        raise RecordError(f"{folder}: not a run folder of inp_dc")
    return float(level.group(1))


def loop_rows(outs):
    rows = []
    for out in outs:
        for folder in run_folders(out, "loop"):
            level = output_level(folder)
            figures = printed_figures(folder / "post.log", LOOP_FIGURES)
            output = printed_figures(folder / "run.log", ("ota_out_v",))["ota_out_v"]
            if abs(output - level) > 0.01:
                raise RecordError(f"{folder}: ota_out sits at {output:.4f} V, not at {level} V")
            rows.append({
                "corner": corner_of(folder),
                "output_v": f"{level:g}",
                "ota_out_v": f"{output:.4f}",
                "dc_gain_db": f"{figures['dc_gain_db']:.2f}",
                "ugf_mhz": f"{figures['ugf_mhz']:.4f}",
                "phase_margin_deg": f"{figures['phase_margin_deg']:.2f}",
            })
    rows.sort(key=lambda row: (row["corner"], float(row["output_v"])))
    return rows


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)
    for row in rows:
        print("  ".join(f"{key}={value}" for key, value in row.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the DAC transfer, the THD sweep and the loop over the swing")
    parser.add_argument("kind", choices=["dac", "thd", "loop"])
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
        elif args.kind == "thd":
            write_rows(records / "thd_sweep.csv", thd_rows(outs))
        else:
            write_rows(records / "loop_swing.csv", loop_rows(outs))
    except RecordError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
