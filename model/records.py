import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.record import RecordError
from model import bench, equations, parameters

SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")
DECISION_COLUMNS = ["seed", "code_model", "code_transistor", "code_miss", "agreement_lsb", "margin_min_lsb",
                    "model_margin_min_lsb", "contradicted_margin_lsb"] + [
                    f"margin_bit{bit}_lsb" for bit in range(equations.BITS - 1, -1, -1)]
MARGINS = DECISION_COLUMNS[-equations.BITS:]


def runs(folder):
    """Parameter records of the model bench's runs under a signoff output folder, as
    {corner: {seed: record}}, the nominal run under seed 0. A run folder without a record, or
    a seed missing between 1 and the highest, fails with every such run named."""
    found = {}
    failed = []
    for path in sorted(Path(folder).glob("spec/model/*")):
        if not path.is_dir():
            continue
        sample = SAMPLE.match(path.name)
        corner, seed = (sample.group(1), int(sample.group(2))) if sample else (path.name, 0)
        if not (path / "model_parameters.json").is_file():
            failed.append(path.name)
            continue
        record = parameters.read(path / "model_parameters.json")
        if record["corner"] != corner or record["seed"] != seed:
            raise RecordError(f"{path}: holds {record['corner']} seed {record['seed']}, not {path.name}")
        found.setdefault(corner, {})[seed] = record
    for corner, records in found.items():
        failed += [f"{corner}_sample_{seed}" for seed in range(1, max(records) + 1)
                   if seed not in records and f"{corner}_sample_{seed}" not in failed]
    if failed:
        raise RecordError(f"the model bench gave no record on {len(failed)} runs: {', '.join(sorted(failed))}")
    if not found:
        raise RecordError(f"{folder}: no runs of the model bench")
    return found


def decisions(records):
    """One row a run: its codes, whether it counts as a miss, its agreement and its margins."""
    rows = []
    for seed, record in sorted(records.items()):
        values, _, margins = bench.figures(record)
        rows.append([seed, values["code_model"], values["code_transistor"], values["code_miss"],
                     values["agreement_lsb"], values["margin_min_lsb"], values["model_margin_min_lsb"],
                     values["contradicted_margin_lsb"], *margins["transistor"]])
    return rows


def summary(records):
    """One corner's row: the transistors' residual spread over the seeds against the model's
    population from the nominal run, the worst agreement and the counts of codes."""
    if 0 not in records:
        raise RecordError("no nominal run to draw the population from")
    seeds = sorted(seed for seed in records if seed)
    if len(seeds) < 2:
        raise RecordError("fewer than two seeded runs")
    transistor = np.array([records[seed]["transistor_residual_mv"] for seed in seeds])
    rows = {row[0]: dict(zip(DECISION_COLUMNS, row)) for row in decisions(records)}
    _, population, _ = bench.figures(records[0])
    seeded = [rows[seed] for seed in seeds]
    row = {
        "seeds": len(seeds),
        "transistor_mean_mv": float(np.mean(transistor)),
        "transistor_3sigma_mv": equations.three_sigma(transistor),
        "transistor_worst_mv": float(transistor[np.argmax(np.abs(transistor))]),
        "model_mean_mv": float(np.mean(population)),
        "model_3sigma_mv": equations.three_sigma(population),
        "model_worst_mv": float(population[np.argmax(np.abs(population))]),
        "agreement_worst_lsb": max(seed_row["agreement_lsb"] for seed_row in seeded),
        "codes_differ": sum(seed_row["code_model"] != seed_row["code_transistor"] for seed_row in seeded),
        "code_misses": sum(seed_row["code_miss"] for seed_row in seeded),
        "below_threshold_error": sum(seed_row["margin_min_lsb"] <= equations.THRESHOLD_ERROR_LSB
                                     for seed_row in seeded),
        "nominal_code_miss": rows[0]["code_miss"],
        "contradicted_worst_lsb": max(seed_row["contradicted_margin_lsb"] for seed_row in rows.values()),
    }
    return row, transistor, seeds, population, [rows[seed] for seed in sorted(rows)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residual spread of the seeded runs against the model's population")
    parser.add_argument("folder", help="--out folder of signoff sim on the model bench")
    parser.add_argument("records", help="folder for the CSV records")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
        out = Path(args.records)
        out.mkdir(parents=True, exist_ok=True)
        rows = {}
        below = []
        for corner, records in sorted(found.items()):
            row, transistor, seeds, population, seed_rows = summary(records)
            rows[corner] = row
            with open(out / f"seeds_{corner}.csv", "w") as file:
                file.write("seed,residual_mv\n")
                file.writelines(f"{seed},{value:.5f}\n" for seed, value in zip(seeds, transistor))
            np.savetxt(out / f"population_{corner}.csv", population, fmt="%.5f")
            with open(out / f"decisions_{corner}.csv", "w") as file:
                file.write(",".join(DECISION_COLUMNS) + "\n")
                for seed_row in seed_rows:
                    file.write(",".join(f"{seed_row[name]:.4g}" for name in DECISION_COLUMNS) + "\n")
            below += [(corner, seed_row) for seed_row in seed_rows
                      if seed_row["margin_min_lsb"] <= equations.THRESHOLD_ERROR_LSB]
    except (RecordError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    columns = list(next(iter(rows.values())))
    with open(out / "residual_spread.csv", "w") as file:
        file.write(",".join(["corner"] + columns) + "\n")
        for corner, row in rows.items():
            file.write(",".join([corner] + [f"{row[name]:.4g}" for name in columns]) + "\n")
    with open(out / "below_threshold_error.csv", "w") as file:
        file.write(",".join(["corner"] + DECISION_COLUMNS) + "\n")
        for corner, seed_row in below:
            file.write(",".join([corner] + [f"{seed_row[name]:.4g}" for name in DECISION_COLUMNS]) + "\n")
    print((out / "residual_spread.csv").read_text(), end="")
    print(f"runs whose smallest transistor margin is {equations.THRESHOLD_ERROR_LSB} step or less: {len(below)}")
    for corner, seed_row in below:
        margins = " ".join(f"{seed_row[name]:.4f}" for name in MARGINS)
        print(f"  {corner} seed {seed_row['seed']}: codes {seed_row['code_model']} and "
              f"{seed_row['code_transistor']}, margins {margins} step")
    return 0


if __name__ == "__main__":
    sys.exit(main())
