import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

from measure.record import RecordError, device_dump
from model.netlist import log_values, threshold_check
from model.simulate import ROOT, SimulationError, run, signoff_environment, transistor_deck

BENCH = "offset_records"
RECORD = "offset_record.json"
SWEEP_DUMP = "devices_model_sweep.txt"     # the sweep deck's dump, as the model bench names it
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
RESIDUAL_MV = 2.0
SAME_DRAW_UV = 0.001
LEAST_PICKED = 4
COLUMNS = ("corner", "seed", "offset_groups_mv", "offset_untrimmed_mv", "trim_code", "residual_mv",
           "within_2mv", "result")


# SCREEN AND CALIBRATION OF ONE SEED

def write_record(folder, record):
    (Path(folder) / RECORD).write_text(json.dumps(record, indent=1) + "\n")


def group_offset(folder):
    """Sum over the OTA's matched groups at code 32, from the model bench's sweep deck run
    in this folder on the seed's own draw."""
    done = subprocess.run([sys.executable, "-m", "model.bench", "--offset-only"], cwd=ROOT,
                          capture_output=True, text=True)
    log = Path(folder) / "offset_groups.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SimulationError(f"model.bench --offset-only: exit code {done.returncode}; see {log}")
    return log_values(done.stdout, ("offset_groups_mv",))["offset_groups_mv"]


def same_draws(folder):
    """Largest delvto difference in uV between the sweep deck and the calibration run."""
    folder = Path(folder)
    sweep = device_dump((folder / SWEEP_DUMP).read_text(), folder / SWEEP_DUMP,
                        ("delvto", "gm", "gmbs", "w", "l", "m"))
    calibration = device_dump((folder / "devices_transistor.txt").read_text(),
                              folder / "devices_transistor.txt", ("delvto",))
    worst, _ = threshold_check(sweep, calibration)
    return worst * 1e6


def screen(told, beyond_mv):
    """Screen one seed by its group sum and calibrate it on transistors when the sum lies
    beyond_mv or more from zero. The record stays 'running' until the calibration is read."""
    folder = Path(told["dir"])
    record = {"corner": told["corner"], "seed": int(told["seed"] or 0), "beyond_mv": beyond_mv,
              "state": "screening"}
    write_record(folder, record)
    record["offset_groups_mv"] = group_offset(folder)
    record["picked"] = abs(record["offset_groups_mv"]) >= beyond_mv
    record["state"] = "running" if record["picked"] else "screened"
    write_record(folder, record)
    print(f"offset_groups_mv = {record['offset_groups_mv']:.6g}")
    print(f"picked = {int(record['picked'])}")
    if not record["picked"]:
        return record

    text = run(transistor_deck(told), "calibration", folder)
    values = log_values(text, ("offset_untrimmed_mv", "trim_code", "residual_offset_mv"))
    draws = same_draws(folder)
    print(f"vth_check_uv = {draws:.6g}")
    if draws > SAME_DRAW_UV:
        raise RecordError(f"the calibration drew other mismatch than the screen ({draws:.3g} uV)")
    record.update(offset_untrimmed_mv=values["offset_untrimmed_mv"], trim_code=int(round(values["trim_code"])),
                  residual_mv=values["residual_offset_mv"], state="calibrated")
    write_record(folder, record)
    for name in ("offset_untrimmed_mv", "trim_code", "residual_mv"):
        print(f"{name} = {record[name]:.6g}")
    print(f"residual_within_2mv = {int(abs(record['residual_mv']) <= RESIDUAL_MV)}")
    return record


def mark_failed(folder, reason):
    path = Path(folder) / RECORD
    if path.is_file():
        record = json.loads(path.read_text())
        record.update(state="failed", reason=reason)
        write_record(folder, record)


# TABLE OF THE PICKED SEEDS

def read_run(folder):
    """The record of one run folder, checked against the folder's corner and seed. A folder
    whose screen left no record counts as a failed run."""
    sample = SAMPLE.match(folder.name)
    corner, seed = (sample.group(1), int(sample.group(2))) if sample else (folder.name, 0)
    path = folder / RECORD
    if not path.is_file():
        return {"corner": corner, "seed": seed, "state": "failed", "reason": "no screen record"}
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError:
        raise RecordError(f"{path}: unreadable record") from None
    if record.get("corner") != corner or record.get("seed") != seed:
        raise RecordError(f"{path}: holds {record.get('corner')} seed {record.get('seed')}, not {folder.name}")
    if record.get("state") in ("screening", "running"):
        record.update(state="failed", reason=f"stopped while {record['state']}")
    if record["state"] not in ("screened", "calibrated", "failed"):
        raise RecordError(f"{path}: unknown state {record['state']!r}")
    for name in {"screened": ("offset_groups_mv",),
                 "calibrated": ("offset_groups_mv", "offset_untrimmed_mv", "trim_code", "residual_mv"),
                 "failed": ()}[record["state"]]:
        if not isinstance(record.get(name), (int, float)):
            raise RecordError(f"{path}: no {name}")
    return record


def row(record):
    def number(name, form):
        return format(record[name], form) if name in record else ""
    if record["state"] == "failed":
        within, result = "", "failed"
    else:
        within = abs(record["residual_mv"]) <= RESIDUAL_MV
        within, result = ("yes", "pass") if within else ("no", "miss")
    return {"corner": record["corner"], "seed": str(record["seed"]),
            "offset_groups_mv": number("offset_groups_mv", ".3f"),
            "offset_untrimmed_mv": number("offset_untrimmed_mv", ".3f"), "trim_code": number("trim_code", "d"),
            "residual_mv": number("residual_mv", ".3f"), "within_2mv": within, "result": result}


def table(out):
    """Rows of every picked or failed seed, the number screened, and what is short of the
    target: fewer than LEAST_PICKED seeds calibrated, or picked seeds of one sign only."""
    folders = sorted(path for path in (Path(out) / "spec" / BENCH).glob("*") if path.is_dir())
    if not folders:
        raise RecordError(f"{out}: no runs of bench {BENCH}")
    records = [read_run(folder) for folder in folders]
    kept = [record for record in records if record["state"] != "screened"]
    kept.sort(key=lambda record: (record["corner"], record["seed"]))
    picked = [record for record in records if record.get("picked")]
    short = []
    if len(picked) < LEAST_PICKED:
        short.append(f"{len(picked)} seeds picked, fewer than {LEAST_PICKED}")
    if not (any(record["offset_groups_mv"] > 0 for record in picked)
            and any(record["offset_groups_mv"] < 0 for record in picked)):
        short.append("the picked seeds do not hold both signs")
    return [row(record) for record in kept], len(records), short


def main(argv=None):
    parser = argparse.ArgumentParser(description="Large offsets calibrated on transistors")
    commands = parser.add_subparsers(dest="command", required=True)
    screen_parser = commands.add_parser("screen", help="one seed, as the command bench that signoff runs")
    screen_parser.add_argument("--beyond-mv", type=float, required=True,
                               help="least group sum, either sign, that picks a seed")
    table_parser = commands.add_parser("table", help="the records of the picked seeds")
    table_parser.add_argument("out", help="--out folder of signoff sim on the bench")
    table_parser.add_argument("records", help="folder for offset_records.csv")
    args = parser.parse_args(argv)

    if args.command == "screen":
        told = None
        try:
            told = signoff_environment()
            screen(told, args.beyond_mv)
        except (RecordError, SimulationError, ValueError, OSError) as error:
            if told:
                mark_failed(told["dir"], str(error))
            print(f"offset_records: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        rows, screened, short = table(args.out)
    except RecordError as error:
        print(f"offset_records: {error}", file=sys.stderr)
        return 1
    records = Path(args.records)
    records.mkdir(parents=True, exist_ok=True)
    with open(records / "offset_records.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for line in rows:
        print("  ".join(f"{key}={value}" for key, value in line.items()))
    print(f"{screened} runs screened, {len(rows)} listed")
    problems = short + [f"{line['corner']} seed {line['seed']}: {line['result']}" for line in rows
                        if line["result"] != "pass"]
    for problem in problems:
        print(f"offset_records: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
