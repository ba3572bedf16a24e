import json
from pathlib import Path

import numpy as np
import pytest

from model import records

CASES = Path(__file__).parent / "cases"


def plant(folder, name, seed, residual):
    record = json.loads((CASES / "model_parameters.json").read_text())
    record["seed"] = seed
    record["transistor_residual_mv"] = residual
    path = folder / "spec/model" / name
    path.mkdir(parents=True)
    (path / "model_parameters.json").write_text(json.dumps(record))


def test_records_of_seeds_and_population(tmp_path):
    plant(tmp_path, "tt", 0, 0.0)
    plant(tmp_path, "tt_sample_1", 1, 0.3)
    plant(tmp_path, "tt_sample_2", 2, -0.1)
    assert records.main([str(tmp_path), str(tmp_path / "out")]) == 0
    seeds = (tmp_path / "out/seeds_tt.csv").read_text().splitlines()
    assert seeds == ["seed,residual_mv", "1,0.30000", "2,-0.10000"]
    population = np.loadtxt(tmp_path / "out/population_tt.csv")
    assert population.size == 100_000
    spread = (tmp_path / "out/residual_spread.csv").read_text().splitlines()
    assert spread[0].startswith("corner,seeds,") and spread[1].startswith("tt,2,")


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_transistor_residual_in_both_orders(tmp_path, worst_first):
    plant(tmp_path, "tt", 0, 0.0)
    plant(tmp_path, "tt_sample_1", 1, -0.45 if worst_first else 0.2)
    plant(tmp_path, "tt_sample_2", 2, 0.2 if worst_first else -0.45)
    row, *_ = records.summary(records.runs(tmp_path)["tt"])
    assert row["transistor_worst_mv"] == pytest.approx(-0.45)


def test_run_filed_under_another_corner_fails(tmp_path):
    plant(tmp_path, "ss_cold_sample_1", 1, 0.1)
    with pytest.raises(records.RecordError, match="not ss_cold_sample_1"):
        records.runs(tmp_path)


def test_without_a_nominal_run_fails(tmp_path, capsys):
    plant(tmp_path, "tt_sample_1", 1, 0.3)
    plant(tmp_path, "tt_sample_2", 2, 0.1)
    assert records.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "no nominal run" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no runs"):
        records.runs(tmp_path)
