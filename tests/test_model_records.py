import json
from pathlib import Path

import numpy as np
import pytest

from model import records

CASES = Path(__file__).parent / "cases"


def plant(folder, name, seed, residual, code=32, last_level=57.9647):
    """A run folder holding the recorded tt run as the given seed, with the transistors'
    residual, code and last decision level changed."""
    record = json.loads((CASES / "model_parameters.json").read_text())
    record["seed"] = seed
    record["transistor_residual_mv"] = residual
    record["transistor_code"] = code
    record["transistor_levels_mv"][-1] = last_level
    path = folder / "spec/model" / name
    path.mkdir(parents=True)
    (path / "model_parameters.json").write_text(json.dumps(record))


def test_records_of_seeds_decisions_and_population(tmp_path):
    plant(tmp_path, "tt", 0, 0.0)
    plant(tmp_path, "tt_sample_1", 1, 0.3)
    plant(tmp_path, "tt_sample_2", 2, -0.1)
    assert records.main([str(tmp_path), str(tmp_path / "out")]) == 0
    seeds = (tmp_path / "out/seeds_tt.csv").read_text().splitlines()
    assert seeds == ["seed,residual_mv", "1,0.30000", "2,-0.10000"]
    population = np.loadtxt(tmp_path / "out/population_tt.csv")
    assert population.size == 100_000
    spread = (tmp_path / "out/residual_spread.csv").read_text().splitlines()
    assert spread[0].startswith("corner,seeds,transistor_mean_mv,") and spread[1].startswith("tt,2,")
    assert spread[0].endswith(",codes_differ,code_misses,below_threshold_error,nominal_code_miss,"
                              "contradicted_worst_lsb")
    decisions = (tmp_path / "out/decisions_tt.csv").read_text().splitlines()
    assert decisions[0].split(",")[:4] == ["seed", "code_model", "code_transistor", "code_miss"]
    assert [line.split(",")[0] for line in decisions[1:]] == ["0", "1", "2"]


def test_misses_and_seeds_below_the_threshold_error_are_counted(tmp_path, capsys):
    # seed 1 holds 33 with a margin of 0.3 step, seed 2 holds 33 with 0.003 step
    plant(tmp_path, "tt", 0, 0.0)
    plant(tmp_path, "tt_sample_1", 1, 1.15, 33, -32.0)
    plant(tmp_path, "tt_sample_2", 2, 1.15, 33, -4.51413)
    plant(tmp_path, "tt_sample_3", 3, 0.14)
    row, *_ = records.summary(records.runs(tmp_path)["tt"])
    assert (row["codes_differ"], row["code_misses"], row["below_threshold_error"]) == (2, 1, 1)
    assert row["nominal_code_miss"] == 0
    assert records.main([str(tmp_path), str(tmp_path / "out")]) == 0
    below = (tmp_path / "out/below_threshold_error.csv").read_text().splitlines()
    assert len(below) == 2 and below[1].startswith("tt,2,32,33,0,")
    assert "tt seed 2: codes 32 and 33" in capsys.readouterr().out


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_transistor_residual_in_both_orders(tmp_path, worst_first):
    plant(tmp_path, "tt", 0, 0.0)
    plant(tmp_path, "tt_sample_1", 1, -0.45 if worst_first else 0.2)
    plant(tmp_path, "tt_sample_2", 2, 0.2 if worst_first else -0.45)
    row, *_ = records.summary(records.runs(tmp_path)["tt"])
    assert row["transistor_worst_mv"] == pytest.approx(-0.45)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_agreement_in_both_orders(tmp_path, worst_first):
    plant(tmp_path, "tt", 0, 0.0)
    plant(tmp_path, "tt_sample_1", 1, 0.135059 + (0.5 if worst_first else 0.1))
    plant(tmp_path, "tt_sample_2", 2, 0.135059 + (0.1 if worst_first else 0.5))
    row, *_ = records.summary(records.runs(tmp_path)["tt"])
    assert row["agreement_worst_lsb"] == pytest.approx(0.5 / 1.01999, rel=1e-4)


def test_failed_seed_is_named(tmp_path, capsys):
    plant(tmp_path, "tt", 0, 0.0)
    plant(tmp_path, "tt_sample_1", 1, 0.3)
    (tmp_path / "spec/model/tt_sample_2").mkdir()
    plant(tmp_path, "tt_sample_3", 3, 0.1)
    assert records.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "no record on 1 runs: tt_sample_2" in capsys.readouterr().err


def test_missing_seed_is_named(tmp_path):
    plant(tmp_path, "tt", 0, 0.0)
    plant(tmp_path, "tt_sample_1", 1, 0.3)
    plant(tmp_path, "tt_sample_3", 3, 0.1)
    with pytest.raises(records.RecordError, match="tt_sample_2"):
        records.runs(tmp_path)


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
