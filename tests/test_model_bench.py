import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.record import RecordError, device_dump
from model import bench, equations, netlist, parameters

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


# PARAMETER RECORD

def test_record_gives_every_figure():
    values, residuals = bench.figures(parameters.read(CASES / "model_parameters.json"))
    assert values["code_model"] == 33
    assert values["agreement_lsb"] < 0.1
    assert values["drift_uv_per_c"] == pytest.approx((0.42 - 0.2) / 70 * 1e3)
    assert 0.9 < values["trim_step_mv"] < 1.1
    assert residuals.size == bench.POPULATION


@pytest.mark.parametrize("case, message", [
    ("model_parameters_missing.json", "lacks latch_threshold_mv"),
    ("model_parameters_garbled.json", "garbled sweep_offsets_mv"),
    ("model_parameters_cut.json", "unreadable parameter record"),
    ("no_such_record.json", "no parameter record"),
])
def test_bad_record_fails_with_its_reason(case, message):
    with pytest.raises(RecordError, match=message):
        parameters.read(CASES / case)


def test_unknown_field_fails(tmp_path):
    record = json.loads((CASES / "model_parameters.json").read_text())
    record["trim_gain"] = 1.0
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(RecordError, match="unknown field trim_gain"):
        parameters.read(path)


def test_code_out_of_range_fails(tmp_path):
    record = json.loads((CASES / "model_parameters.json").read_text())
    record["transistor_code"] = 64
    with pytest.raises(RecordError, match="transistor_code must be a code"):
        parameters.check(record)


def test_bad_record_ends_the_command_non_zero(capsys):
    assert bench.main(["--record", str(CASES / "model_parameters_missing.json")]) == 1
    assert "lacks latch_threshold_mv" in capsys.readouterr().err


def test_record_prints_figures(capsys):
    assert bench.main(["--record", str(CASES / "model_parameters.json")]) == 0
    printed = capsys.readouterr().out
    assert "agreement_lsb = " in printed and "residual_3sigma_mv = " in printed


# DECK LOGS

def test_sweep_offsets_by_code():
    offsets = bench.sweep_offsets((CASES / "model_sweep_log.txt").read_text())
    assert offsets[0] == pytest.approx(-33.8514)
    assert offsets[16] == pytest.approx(-17.3691)
    assert offsets[32] == pytest.approx(-0.770641)
    assert offsets["half"] == pytest.approx(-1.2863 + 0.770642)


def test_sweep_with_a_missing_code_fails():
    text = (CASES / "model_sweep_log.txt").read_text().replace("offset_mv code63", "offset code63")
    with pytest.raises(RecordError, match="no offset at code63"):
        bench.sweep_offsets(text)


def test_sweep_with_two_offsets_at_code_32_fails():
    text = (CASES / "model_sweep_log.txt").read_text().replace("offset_mv code32 -0.770642", "offset_mv code32 -0.9")
    with pytest.raises(RecordError, match="two different offsets"):
        bench.sweep_offsets(text)


def test_ramp_threshold_between_the_last_low_and_first_high():
    assert bench.ramp_threshold((CASES / "model_decision_log.txt").read_text()) == pytest.approx(-8.985)


def test_ramp_that_never_sets_cmp_fails():
    text = (CASES / "model_decision_log.txt").read_text()
    text = "\n".join(line[:-1] + "0" if line.startswith("ramp_decision") else line for line in text.splitlines())
    with pytest.raises(RecordError, match="outside the ramp"):
        bench.ramp_threshold(text)


def test_ramp_that_falls_back_fails():
    lines = (CASES / "model_decision_log.txt").read_text().splitlines()
    lines = [line[:-1] + "0" if line.startswith("ramp_decision 20 ") else line for line in lines]
    with pytest.raises(RecordError, match="fell again"):
        bench.ramp_threshold("\n".join(lines))


def test_drift_offsets_at_both_ends():
    assert bench.drift_offsets((CASES / "model_decision_log.txt").read_text()) == [0.2014, 0.4203]


def test_drift_without_70c_fails():
    text = (CASES / "model_decision_log.txt").read_text().replace("drift_offset_mv 70", "drift 70")
    with pytest.raises(RecordError, match="0 and 70 C"):
        bench.drift_offsets(text)


def test_log_values_missing_name_fails():
    with pytest.raises(RecordError, match="no next_end_mv"):
        netlist.log_values("trial_end_mv = 1.0\n", ("trial_end_mv", "next_end_mv"))


def test_log_errors_found():
    assert netlist.log_errors("fine\nError: no such vector x\n") == ["Error: no such vector x"]
    assert netlist.log_errors("Timestep too small; time = 1e-6\n")


# THRESHOLD SHIFTS

def dump(name):
    return device_dump((CASES / name).read_text(), name, ("delvto",))


def test_device_dump_reads_each_device():
    devices = dump("model_show_dump.txt")
    assert devices["m.xdut.xanalog.xlatch.xm2.msky130_fd_pr__nfet_01v8_lvt"]["delvto"] == pytest.approx(-0.00447462)


def test_garbled_dump_fails():
    with pytest.raises(RecordError, match="unparsed line"):
        dump("model_show_garbled.txt")


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_threshold_check_takes_the_largest_difference_in_both_orders(first, second):
    model = dump("model_show_dump.txt")
    transistor = {name: dict(values) for name, values in model.items()}
    names = sorted(model)
    transistor[names[first]]["delvto"] += 2e-6
    transistor[names[second]]["delvto"] -= 5e-6
    worst, count = netlist.threshold_check(model, transistor)
    assert worst == pytest.approx(5e-6)
    assert count == 2


def test_threshold_check_with_a_device_in_one_run_fails():
    model = dump("model_show_dump.txt")
    transistor = dict(list(model.items())[:1])
    with pytest.raises(RecordError, match="in one run only"):
        netlist.threshold_check(model, transistor)


def test_kit_slopes_from_the_header(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n")
    header = f".param mismatch_factor=1\n.include {models}\n"
    slopes = bench.kit_slopes(header)
    assert slopes["sky130_fd_pr__nfet_01v8"] == pytest.approx(3.356e-3)
    values = {"w": 4e-6, "l": 1e-6, "m": 1.0}
    assert bench.device_sigma("m.x1.msky130_fd_pr__nfet_01v8", values, slopes) == pytest.approx(1.678e-3)


def test_header_without_the_kit_models_fails():
    with pytest.raises(RecordError, match="models_global"):
        bench.kit_slopes(".param mismatch_factor=1\n")


# HELD CONTROLLER

def held():
    return netlist.held_controller((ROOT / "spice/drosa.spice").read_text(),
                                   (ROOT / "spice/drosa_analog.spice").read_text())


def instances(text, cell):
    lines = netlist.logical_lines(text)
    start, end = netlist.subcircuit(lines, cell)
    return [line.split()[0] for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


def test_held_controller_keeps_every_kit_instance_in_order():
    text, controls = held()
    original = [name for name in instances((ROOT / "spice/drosa.spice").read_text(), "drosa")
                if not name.lower().startswith(("a", ".model"))]
    assert instances(text, "drosa_held") == original
    assert instances(text, "drosa_analog_held") == instances(
        (ROOT / "spice/drosa_analog.spice").read_text(), "drosa_analog")
    assert controls[:2] == ["l_en_bias", "l_cal"] and len(controls) == 12
    assert "d_cosim" not in text and "abridge" not in text


def test_held_controller_without_its_bridge_fails():
    top = (ROOT / "spice/drosa.spice").read_text().replace("drosa_to_analog\n", "drosa_to_something\n", 1)
    with pytest.raises(RecordError, match="output bridge"):
        netlist.held_controller(top, (ROOT / "spice/drosa_analog.spice").read_text())


def test_deck_spells_out_root_and_includes(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/part.spice").write_text('.model x d_cosim simulation="$ROOT/lib.so"\n')
    body = "* title\n.include $ROOT/spice/part.spice\nv1 a 0 1\n.end\n"
    deck = netlist.assemble(body, "h.spice", "c.spice", tmp_path)
    assert deck.startswith("* title\n.include h.spice\n.include c.spice\n")
    assert f'simulation="{tmp_path}/lib.so"' in deck
    assert deck.rstrip().endswith(".end")


def test_deck_without_its_end_fails():
    with pytest.raises(RecordError, match="ends with .end"):
        netlist.assemble("* title\nv1 a 0 1\n", "h", "c", ROOT)


def test_bench_decks_hold_the_same_top_level_order():
    # the kit instances ahead of xdut decide every later mismatch draw
    def order(name):
        lines = (ROOT / f"benches/{name}.sp").read_text().splitlines()
        return [line.split()[0] for line in lines if line.startswith("x")]
    assert order("model_sweep") == order("calibration") == order("model_decision")


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err
