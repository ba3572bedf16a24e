import shutil
from pathlib import Path

import pytest

from benches import threshold_convergence as convergence
from measure.record import RecordError

CASES = Path(__file__).parent / "cases"
THRESHOLD = "decision_threshold.threshold_rst_mv"


def plant(out, bench, corner, text):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def plant_corner(out, corner, chosen, tight, step=1.0):
    plant(out, "decision_threshold", corner, f"threshold_rst_mv = {chosen}\n")
    plant(out, "decision_threshold_tight", corner, f"threshold_rst_mv = {tight}\n")
    plant(out, "trim_step", corner, f"trim_step_mv = 9.9\ntrim_step_ends_mv = {step}\n")


# TIGHT TOLERANCES

def test_every_tolerance_ten_times_tighter():
    text = convergence.tighten((CASES / "tolerances.spice").read_text())
    assert ".options reltol=1e-06 vntol=1e-09 abstol=1e-13\n" in text
    assert ".csparam decide_step=2e-09\n" in text
    assert "* reltol=1 in a comment is left alone\n" in text


@pytest.mark.parametrize("line, replacement", [
    (".csparam decide_step=20e-9\n", ""),
    (".options reltol=1e-5 vntol=1e-8 abstol=1e-12\n", ".options reltol=1e-5 vntol=1e-8\n"),
    (".csparam decide_step=20e-9\n", ".csparam decide_step=20n\n"),
    (".csparam decide_step=20e-9\n", ".csparam decide_step=20e-9\n.options reltol=1e-4\n"),
])
def test_missing_repeated_or_scaled_tolerance_fails(line, replacement):
    text = (CASES / "tolerances.spice").read_text().replace(line, replacement)
    with pytest.raises(RecordError):
        convergence.tighten(text)


def test_tight_file_written(tmp_path):
    target = tmp_path / "tight/tolerances_tight.spice"
    assert convergence.main(["tighten", str(CASES / "tolerances.spice"), str(target)]) == 0
    assert "abstol=1e-13" in target.read_text()


# THRESHOLDS

def test_last_threshold_of_a_real_log(tmp_path):
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    shutil.copy(CASES / "decision_threshold_log.txt", folder / "run.log")
    assert convergence.figure(folder, "threshold_rst_mv") == pytest.approx(0.484743)


def test_difference_in_steps_keeps_its_sign(tmp_path):
    plant_corner(tmp_path, "ss_cold", 0.4800, 0.4850, step=0.5)
    plant_corner(tmp_path, "ff_hot", 0.6000, 0.5940, step=1.2)
    rows = convergence.compare(tmp_path, [THRESHOLD], ["ss_cold", "ff_hot"])
    assert [row["run"] for row in rows] == ["ss_cold", "ff_hot"]
    assert rows[0]["difference_steps"] == pytest.approx(0.01)
    assert rows[1]["difference_steps"] == pytest.approx(-0.005)


@pytest.mark.parametrize("moves_at", ["ss_cold", "ff_hot"])
def test_either_corner_apart_fails(tmp_path, moves_at, capsys):
    for corner in ("ss_cold", "ff_hot"):
        plant_corner(tmp_path, corner, 0.5, 0.5 + (0.0105 if corner == moves_at else 0.001))
    assert convergence.main(["compare", str(tmp_path), THRESHOLD, "--corners", "ss_cold,ff_hot"]) == 1
    assert f"at {moves_at} moves +0.01050 step" in capsys.readouterr().err


def test_both_corners_within_pass(tmp_path, capsys):
    plant_corner(tmp_path, "ss_cold", 0.5, 0.509, step=1.0)
    plant_corner(tmp_path, "ff_hot", 0.5, 0.491, step=1.0)
    assert convergence.main(["compare", str(tmp_path), THRESHOLD, "--corners", "ss_cold,ff_hot"]) == 0
    assert "+0.00900" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["no tight run", "garbled", "no step", "empty value"])
def test_missing_or_garbled_run_fails(tmp_path, damage):
    plant_corner(tmp_path, "ff_hot", 0.5, 0.5)
    if damage == "no tight run":
        shutil.rmtree(tmp_path / "spec/decision_threshold_tight/ff_hot")
    elif damage == "garbled":
        (tmp_path / "spec/decision_threshold/ff_hot/run.log").write_text("threshold_rst_mv = 0.5.1\n")
    elif damage == "no step":
        (tmp_path / "spec/trim_step/ff_hot/run.log").write_text("trim_step_mv = 1.0\n")
    else:
        (tmp_path / "spec/decision_threshold/ff_hot/run.log").write_text("threshold_rst_mv = \n")
    assert convergence.main(["compare", str(tmp_path), THRESHOLD, "--corners", "ff_hot"]) == 1


def test_corner_without_runs_fails(tmp_path):
    plant_corner(tmp_path, "ss_cold", 0.5, 0.5)
    assert convergence.main(["compare", str(tmp_path), THRESHOLD, "--corners", "ss_cold,ff_hot"]) == 1


# SEEDS

def test_seeds_in_seed_order_with_their_own_step(tmp_path):
    for run, chosen, tight, step in [("ss_cold", 0.5, 0.5, 1.0), ("ss_cold_sample_10", 0.5, 0.508, 0.8),
                                     ("ss_cold_sample_2", 0.5, 0.497, 1.5)]:
        plant_corner(tmp_path, run, chosen, tight, step)
    plant_corner(tmp_path, "ss_cold_low_supply", 0.5, 0.9)
    rows = convergence.compare(tmp_path, [THRESHOLD], ["ss_cold"])
    assert [row["run"] for row in rows] == ["ss_cold", "ss_cold_sample_2", "ss_cold_sample_10"]
    assert [row["difference_steps"] for row in rows] == pytest.approx([0.0, -0.002, 0.01])


@pytest.mark.parametrize("moves_at", ["ss_cold_sample_1", "ss_cold_sample_2"])
def test_either_seed_apart_fails(tmp_path, moves_at, capsys):
    for run in ("ss_cold", "ss_cold_sample_1", "ss_cold_sample_2"):
        plant_corner(tmp_path, run, -3.3, -3.3 - (0.02 if run == moves_at else 0.0))
    assert convergence.main(["compare", str(tmp_path), THRESHOLD, "--corners", "ss_cold"]) == 1
    assert f"at {moves_at} moves -0.02000 step" in capsys.readouterr().err


def test_seed_without_its_tight_run_fails(tmp_path):
    plant_corner(tmp_path, "ss_cold", 0.5, 0.5)
    plant(tmp_path, "decision_threshold", "ss_cold_sample_1", "threshold_rst_mv = 0.5\n")
    plant(tmp_path, "trim_step", "ss_cold_sample_1", "trim_step_ends_mv = 1.0\n")
    with pytest.raises(RecordError, match="ss_cold_sample_1"):
        convergence.compare(tmp_path, [THRESHOLD], ["ss_cold"])


# THRESHOLD OF A COMMAND BENCH

def plant_model(out, corner, chosen, tight, step, trial=(35, 35)):
    for bench, value, code in (("model_threshold", chosen, trial[0]), ("model_threshold_tight", tight, trial[1])):
        folder = out / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"threshold_mv = {value}\ntrim_step_mv = {step}\nreplay_trial_code = {code}\n")


MODEL = "model_threshold.threshold_mv:model_threshold.trim_step_mv"


def test_command_bench_takes_its_own_step(tmp_path):
    plant_model(tmp_path, "ss_cold", 0.0200, 0.0245, step=0.9)
    rows = convergence.compare(tmp_path, [MODEL], ["ss_cold"])
    assert rows[0]["figure"] == "model_threshold.threshold_mv"
    assert rows[0]["step_mv"] == pytest.approx(0.9)
    assert rows[0]["difference_steps"] == pytest.approx(0.005)


def test_tight_run_replaying_another_decision_fails(tmp_path):
    plant_model(tmp_path, "ss_cold", 0.02, 0.02, step=0.9, trial=(35, 34))
    with pytest.raises(RecordError, match="replays trial code 34, not 35"):
        convergence.compare(tmp_path, [MODEL], ["ss_cold"])


def test_run_without_any_log_fails(tmp_path):
    (tmp_path / "ss_cold").mkdir()
    with pytest.raises(RecordError, match="no run.log or command.log"):
        convergence.figure(tmp_path / "ss_cold", "threshold_mv")
