import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.record import RecordError
from model import bench, equations, parameters

SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")


def runs(folder):
    """Parameter records of the model bench's runs under a signoff output folder, as
    {corner: {seed: record}}, the nominal run under seed 0."""
    found = {}
    for path in sorted(Path(folder).glob("spec/model/*/model_parameters.json")):
        name = path.parent.name
        sample = SAMPLE.match(name)
        corner, seed = (sample.group(1), int(sample.group(2))) if sample else (name, 0)
        record = parameters.read(path)
        if record["corner"] != corner or record["seed"] != seed:
            raise RecordError(f"{path}: holds {record['corner']} seed {record['seed']}, not {name}")
        found.setdefault(corner, {})[seed] = record
    if not found:
        raise RecordError(f"{folder}: no runs of the model bench")
    return found


def summary(records):
    """One corner's row: the transistors' residual spread over the seeds against the model's
    population from the nominal run, and the worst agreement."""
    if 0 not in records:
        raise RecordError("no nominal run to draw the population from")
    seeds = sorted(seed for seed in records if seed)
    if len(seeds) < 2:
        raise RecordError("fewer than two seeded runs")
    transistor = np.array([records[seed]["transistor_residual_mv"] for seed in seeds])
    agreement = [bench.figures(records[seed])[0]["agreement_lsb"] for seed in seeds]
    values, population = bench.figures(records[0])
    row = {
        "seeds": len(seeds),
        "transistor_mean_mv": float(np.mean(transistor)),
        "transistor_3sigma_mv": equations.three_sigma(transistor),
        "transistor_worst_mv": float(transistor[np.argmax(np.abs(transistor))]),
        "model_mean_mv": float(np.mean(population)),
        "model_3sigma_mv": equations.three_sigma(population),
        "model_worst_mv": float(population[np.argmax(np.abs(population))]),
        "agreement_worst_lsb": float(max(agreement)),
        "codes_differ": sum(bench.figures(records[seed])[0]["code_model"] != records[seed]["transistor_code"]
                            for seed in seeds),
    }
    return row, transistor, seeds, population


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
        for corner, records in sorted(found.items()):
            row, transistor, seeds, population = summary(records)
            rows[corner] = row
            with open(out / f"seeds_{corner}.csv", "w") as file:
                file.write("seed,residual_mv\n")
                file.writelines(f"{seed},{value:.5f}\n" for seed, value in zip(seeds, transistor))
            np.savetxt(out / f"population_{corner}.csv", population, fmt="%.5f")
    except (RecordError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    columns = list(next(iter(rows.values())))
    with open(out / "residual_spread.csv", "w") as file:
        file.write(",".join(["corner"] + columns) + "\n")
        for corner, row in rows.items():
            file.write(",".join([corner] + [f"{row[name]:.4g}" for name in columns]) + "\n")
    print((out / "residual_spread.csv").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
