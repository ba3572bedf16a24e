import csv
import json
import subprocess
from pathlib import Path

import pytest

from measure.record import RecordError
from model import offset_records
from model.simulate import SimulationError

CASES = Path(__file__).parent / "cases"
CALIBRATION_LOG = (CASES / "offset_calibration_log.txt").read_text()


def read_rows(path):
    with open(path) as stream:
        return list(csv.DictReader(stream))


def told(tmp_path, corner="ss_cold", seed="7"):
    return {"dir": str(tmp_path), "corner": corner, "seed": seed, "header": "", "netlist": ""}


def printed(monkeypatch, stdout, returncode=0):
    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(offset_records.subprocess, "run", fake)


def simulated(monkeypatch, group_mv, calibration_log=CALIBRATION_LOG, draws_uv=0.0):
    """Screen and calibration with the simulations replaced; returns the decks that ran."""
    ran = []
    monkeypatch.setattr(offset_records, "group_offset", lambda folder: group_mv)
    monkeypatch.setattr(offset_records, "transistor_deck", lambda told: "deck")
    monkeypatch.setattr(offset_records, "same_draws", lambda folder: draws_uv)

    def run(deck, name, folder):
        ran.append(name)
        return calibration_log
    monkeypatch.setattr(offset_records, "run", run)
    return ran


# GROUP SUM

def test_group_sum_read_from_what_the_bench_printed(monkeypatch, tmp_path):
    printed(monkeypatch, (CASES / "offset_groups_print.txt").read_text())
    assert offset_records.group_offset(tmp_path) == pytest.approx(-2.93666)
    assert "offset_sigma_mv" in (tmp_path / "offset_groups.log").read_text()


@pytest.mark.parametrize("stdout", ["offset_code32_mv = -1.2\n", "offset_groups_mv = big\n",
                                    "offset_groups_mv = nan\n", ""])
def test_group_sum_missing_or_garbled_fails(monkeypatch, tmp_path, stdout):
    printed(monkeypatch, stdout)
    with pytest.raises(RecordError):
        offset_records.group_offset(tmp_path)


def test_failed_screen_bench_fails(monkeypatch, tmp_path):
    printed(monkeypatch, "offset_groups_mv = 7.0\n", returncode=1)
    with pytest.raises(SimulationError, match="exit code 1"):
        offset_records.group_offset(tmp_path)


# PICK

@pytest.mark.parametrize("group_mv, picked", [(6.5, True), (-6.5, True), (9.3, True), (-11.0, True),
                                               (6.49, False), (-6.49, False), (0.0, False)])
def test_pick_beyond_the_limit_either_sign(monkeypatch, tmp_path, group_mv, picked):
    ran = simulated(monkeypatch, group_mv)
    record = offset_records.screen(told(tmp_path), 6.5)
    assert record["picked"] is picked
    assert ran == (["calibration"] if picked else [])
    assert record["state"] == ("calibrated" if picked else "screened")


def test_calibrated_seed_records_the_transistors(monkeypatch, tmp_path, capsys):
    simulated(monkeypatch, -8.2)
    offset_records.screen(told(tmp_path), 6.5)
    record = json.loads((tmp_path / offset_records.RECORD).read_text())
    assert (record["corner"], record["seed"]) == ("ss_cold", 7)
    assert record["offset_groups_mv"] == -8.2
    assert record["offset_untrimmed_mv"] == pytest.approx(0.135592)
    assert record["trim_code"] == 32
    assert record["residual_mv"] == pytest.approx(0.135306)
    out = capsys.readouterr().out
    assert "picked = 1" in out and "residual_within_2mv = 1" in out


def test_calibration_without_residual_fails_and_is_marked(monkeypatch, tmp_path):
    log = "\n".join(line for line in CALIBRATION_LOG.splitlines() if not line.startswith("residual_offset_mv"))
    simulated(monkeypatch, 7.1, calibration_log=log)
    monkeypatch.setattr(offset_records, "signoff_environment", lambda: told(tmp_path))
    assert offset_records.main(["screen", "--beyond-mv", "6.5"]) == 1
    record = json.loads((tmp_path / offset_records.RECORD).read_text())
    assert record["state"] == "failed" and "residual_offset_mv" in record["reason"]


def test_calibration_on_another_draw_fails(monkeypatch, tmp_path):
    simulated(monkeypatch, 7.1, draws_uv=12.0)
    monkeypatch.setattr(offset_records, "signoff_environment", lambda: told(tmp_path))
    assert offset_records.main(["screen", "--beyond-mv", "6.5"]) == 1
    assert json.loads((tmp_path / offset_records.RECORD).read_text())["state"] == "failed"


# TABLE

def seed_run(out, corner, seed, group_mv, residual_mv=None, state=None, record=True):
    folder = out / "spec" / offset_records.BENCH / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    if not record:
        return folder
    values = {"corner": corner, "seed": seed, "beyond_mv": 6.5, "offset_groups_mv": group_mv,
              "picked": abs(group_mv) >= 6.5}
    if residual_mv is not None:
        values.update(offset_untrimmed_mv=group_mv * 0.9, trim_code=32 - round(group_mv), residual_mv=residual_mv,
                      state="calibrated")
    else:
        values["state"] = "running" if values["picked"] else "screened"
    if state:
        values["state"] = state
    (folder / offset_records.RECORD).write_text(json.dumps(values))
    return folder


def four_seeds(out):
    seed_run(out, "ss_cold", 1, 1.2)
    seed_run(out, "ss_cold", 4, -7.3, residual_mv=0.41)
    seed_run(out, "ff_hot", 4, -8.0, residual_mv=-0.55)
    seed_run(out, "ff_hot", 9, 6.9, residual_mv=0.12)
    seed_run(out, "ss_cold", 12, 10.4, residual_mv=-0.30)


def test_table_lists_the_picked_seeds(tmp_path):
    out, records = tmp_path / "runs", tmp_path / "records"
    four_seeds(out)
    assert offset_records.main(["table", str(out), str(records)]) == 0
    rows = read_rows(records / "offset_records.csv")
    assert [(row["corner"], row["seed"]) for row in rows] == [("ff_hot", "4"), ("ff_hot", "9"), ("ss_cold", "4"),
                                                              ("ss_cold", "12")]
    assert [float(row["offset_groups_mv"]) for row in rows] == [-8.0, 6.9, -7.3, 10.4]
    assert [float(row["residual_mv"]) for row in rows] == [-0.55, 0.12, 0.41, -0.30]
    assert rows[3]["trim_code"] == "22"
    assert {row["result"] for row in rows} == {"pass"}


@pytest.mark.parametrize("residual_mv", [2.01, -2.01])
def test_residual_outside_is_a_miss_and_kept(tmp_path, residual_mv):
    out, records = tmp_path / "runs", tmp_path / "records"
    four_seeds(out)
    seed_run(out, "ff_hot", 20, -9.9, residual_mv=residual_mv)
    assert offset_records.main(["table", str(out), str(records)]) == 1
    row = next(row for row in read_rows(records / "offset_records.csv") if row["seed"] == "20")
    assert (row["within_2mv"], row["result"]) == ("no", "miss")


def test_failed_runs_are_named(tmp_path):
    out, records = tmp_path / "runs", tmp_path / "records"
    four_seeds(out)
    seed_run(out, "ff_hot", 21, 7.7)
    seed_run(out, "ss_cold", 22, 0, record=False)
    assert offset_records.main(["table", str(out), str(records)]) == 1
    rows = {row["seed"]: row for row in read_rows(records / "offset_records.csv")}
    assert rows["21"]["result"] == "failed" and rows["21"]["offset_groups_mv"] == "7.700"
    assert rows["22"]["result"] == "failed" and rows["22"]["offset_groups_mv"] == ""


@pytest.mark.parametrize("sign", [1, -1])
def test_one_sign_only_is_short(tmp_path, sign):
    out = tmp_path / "runs"
    for seed in range(1, 6):
        seed_run(out, "ff_hot", seed, sign * (6.6 + seed), residual_mv=0.2)
    rows, screened, short = offset_records.table(out)
    assert len(rows) == 5 and screened == 5
    assert short == ["the picked seeds do not hold both signs"]


def test_too_few_picked_is_short(tmp_path):
    out, records = tmp_path / "runs", tmp_path / "records"
    seed_run(out, "ff_hot", 1, 7.0, residual_mv=0.2)
    seed_run(out, "ff_hot", 2, -7.0, residual_mv=0.2)
    seed_run(out, "ff_hot", 3, 2.0)
    assert offset_records.main(["table", str(out), str(records)]) == 1
    assert len(read_rows(records / "offset_records.csv")) == 2


def test_record_of_another_seed_fails(tmp_path):
    out = tmp_path / "runs"
    folder = seed_run(out, "ss_cold", 3, 7.0, residual_mv=0.2)
    folder.rename(folder.parent / "ss_cold_sample_5")
    with pytest.raises(RecordError, match="not ss_cold_sample_5"):
        offset_records.table(out)


def test_garbled_record_fails(tmp_path):
    out = tmp_path / "runs"
    folder = seed_run(out, "ss_cold", 3, 7.0, residual_mv=0.2)
    (folder / offset_records.RECORD).write_text('{"corner": "ss_cold", "seed": ')
    assert offset_records.main(["table", str(out), str(tmp_path / "records")]) == 1


def test_calibrated_record_without_residual_fails(tmp_path):
    out = tmp_path / "runs"
    folder = seed_run(out, "ss_cold", 3, 7.0, residual_mv=0.2)
    record = json.loads((folder / offset_records.RECORD).read_text())
    del record["residual_mv"]
    (folder / offset_records.RECORD).write_text(json.dumps(record))
    with pytest.raises(RecordError, match="no residual_mv"):
        offset_records.table(out)


def test_no_runs_fails(tmp_path):
    assert offset_records.main(["table", str(tmp_path / "runs"), str(tmp_path / "records")]) == 1


def test_same_draws_reads_the_model_bench_dump(tmp_path):
    name = "m.xdut.xanalog.xcore.x1.xm3.msky130_fd_pr__pfet_01v8_lvt:\n"
    values = "     delvto   {}\n         gm   1e-05\n       gmbs   2e-06\n          w   1e-05\n          l   1e-06\n          m   1\n"
    (tmp_path / "devices_model_sweep.txt").write_text(name + values.format("0.001"))
    (tmp_path / "devices_transistor.txt").write_text(name + "     delvto   0.0010005\n")
    assert offset_records.same_draws(tmp_path) == pytest.approx(0.5)


def test_same_draws_without_the_sweep_dump_fails(tmp_path):
    (tmp_path / "devices_transistor.txt").write_text("")
    with pytest.raises(OSError):
        offset_records.same_draws(tmp_path)
