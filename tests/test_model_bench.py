import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from measure.record import RecordError, device_dump
from model import bench, equations, netlist, parameters, simulate
from model.simulate import SimulationError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# FIGURES OF THE RECORDED RUN
# model_parameters.json is the record of `signoff sim signoff/drosa.toml model --corner tt
# --samples 0` on the extracted core. The figures below are worked from its fields by hand.
STEP_MV = 1.01999                          # trim_step_mv, from the fit of the nine codes
THRESHOLD_MV = -0.374397 + 0.328079        # offset at code 32 with the half unit in, plus the series offset
LEVEL_MV = -4.21413                        # threshold_level_mv
GAIN = 90.3246                             # integration_gain
RESIDUAL_3SIGMA_MV = 0.910691              # population of the record, seed 1
RESIDUAL_MEAN_MV = -0.045439


def recorded():
    return parameters.read(CASES / "model_parameters.json")


def transistors_held(record, code, last_level_mv, residual_mv):
    """A record built from the recorded run by changing the transistors' side alone: their
    held code, the level before lclk at the last decision and their residual."""
    record = copy.deepcopy(record)
    record["transistor_code"] = code
    record["transistor_levels_mv"][-1] = last_level_mv
    record["transistor_residual_mv"] = residual_mv
    return parameters.check(record)


def margin_lsb(level_mv):
    return (level_mv - LEVEL_MV) / GAIN / STEP_MV


def test_recorded_run_gives_every_figure():
    values, residuals, margins = bench.figures(recorded())
    assert values["code_model"] == values["code_transistor"] == 32
    assert values["threshold_mv"] == pytest.approx(THRESHOLD_MV, abs=1e-9)
    assert values["agreement_lsb"] == pytest.approx(abs(0.135059 - 0.135306) / STEP_MV, rel=1e-4)
    assert values["margin_min_lsb"] == pytest.approx(abs(margin_lsb(-33.8312)), rel=1e-4)
    assert values["model_margin_min_lsb"] == pytest.approx((0.374397 + THRESHOLD_MV) / STEP_MV, rel=1e-4)
    assert values["code_miss"] == 0
    assert values["drift_uv_per_c"] == pytest.approx((0.228781 - 0.0901094) / 70 * 1e3)
    assert values["trim_step_mv"] == pytest.approx(STEP_MV, rel=1e-5)
    assert values["residual_3sigma_mv"] == pytest.approx(RESIDUAL_3SIGMA_MV, rel=1e-4)
    assert values["residual_mean_mv"] == pytest.approx(RESIDUAL_MEAN_MV, rel=1e-4)
    assert residuals.size == bench.POPULATION
    assert margins["model"] == pytest.approx(
        (np.array([-0.374397, 15.9957, 7.79028, 3.70322, 1.66327, 0.644161]) - THRESHOLD_MV) / STEP_MV, rel=1e-4)


def test_recorded_miss_at_ss_cold():
    # model_parameters_ss_cold_4.json is the record of seed 4 at ss_cold from `signoff sim
    # signoff/drosa.toml model --corner ss_cold --samples 7 -j 2`. The transistors clear bit 2
    # at trial code 36 with ota_out 1.26 mV below the replayed threshold's level, so they hold
    # 35 where the model holds 36.
    values, _, margins = bench.figures(parameters.read(CASES / "model_parameters_ss_cold_4.json"))
    threshold = 0.13507 + 0.0118644
    step = 0.893785
    assert values["threshold_mv"] == pytest.approx(threshold, abs=1e-9)
    assert margins["model"] == pytest.approx(
        (np.array([-3.43002, 10.9092, 3.77724, 0.13507, 1.93142, 1.01208]) - threshold) / step, rel=1e-4)
    assert (values["code_model"], values["code_transistor"], values["code_difference"]) == (36, 35, 1)
    assert values["agreement_lsb"] == pytest.approx((0.589562 + 0.308546) / step, rel=1e-4)
    bit2 = (13.7671 - 15.0277) / 104.472 / step
    assert margins["transistor"][3] == pytest.approx(bit2, rel=1e-4)
    assert values["margin_min_lsb"] == values["contradicted_margin_lsb"] == pytest.approx(-bit2, rel=1e-4)
    assert values["code_miss"] == 1
    assert values["residual_3sigma_mv"] == pytest.approx(0.798064, rel=1e-4)
    assert values["residual_mean_mv"] == pytest.approx(0.1303, rel=1e-3)


def test_transistors_one_code_up_is_a_miss():
    # Constructed from the recorded run: the transistors keep bit 0 with ota_out 32 mV below
    # vref before lclk, hold 33 and leave 1.1545 mV. The model's side is the record's.
    record = transistors_held(recorded(), 33, -32.0, 1.1545)
    values, residuals, margins = bench.figures(record)
    assert values["code_model"] == 32
    assert values["code_transistor"] == 33
    assert values["code_difference"] == -1
    assert values["agreement_lsb"] == pytest.approx(abs(0.135059 - 1.1545) / STEP_MV, rel=1e-4)
    assert values["margin_min_lsb"] == pytest.approx(abs(margin_lsb(-32.0)), rel=1e-4)
    assert values["code_miss"] == 1
    assert values["contradicted_margin_lsb"] == 0
    assert margins["transistor"][-1] == pytest.approx(margin_lsb(-32.0), rel=1e-4)
    assert values["threshold_mv"] == pytest.approx(THRESHOLD_MV, abs=1e-9)
    assert values["residual_3sigma_mv"] == pytest.approx(RESIDUAL_3SIGMA_MV, rel=1e-4)
    assert values["residual_mean_mv"] == pytest.approx(RESIDUAL_MEAN_MV, rel=1e-4)


def test_transistor_decision_against_its_margin_is_reported():
    # Constructed from the recorded run: the transistors hold 33, keeping bit 0, while their
    # level before that compare lies 0.675 step above the replayed threshold's.
    record = transistors_held(recorded(), 33, 57.9647, 1.1545)
    values, _, _ = bench.figures(record)
    assert values["contradicted_margin_lsb"] == pytest.approx(margin_lsb(57.9647), rel=1e-4)
    assert bench.figures(recorded())[0]["contradicted_margin_lsb"] == 0


def test_transistors_below_the_threshold_error_are_no_miss():
    # Constructed from the recorded run: the transistors keep bit 0 with ota_out 0.3 mV below
    # its level at the threshold, a margin of 0.003 step, and hold 33.
    record = transistors_held(recorded(), 33, LEVEL_MV - 0.3, 1.1545)
    values, _, _ = bench.figures(record)
    assert values["code_difference"] == -1
    assert values["margin_min_lsb"] == pytest.approx(0.3 / GAIN / STEP_MV, rel=1e-4)
    assert values["margin_min_lsb"] < equations.THRESHOLD_ERROR_LSB
    assert values["code_miss"] == 0


def test_threshold_moves_the_model_code():
    # Constructed from the recorded run: a series offset of 1.072397 mV at the threshold puts
    # it at +0.698 mV, above the 0.644 mV of code 33 with the half unit in, so bit 0 is kept.
    record = copy.deepcopy(recorded())
    record["threshold_offset_mv"] = 1.072397
    values, _, margins = bench.figures(parameters.check(record))
    assert values["threshold_mv"] == pytest.approx(0.698, abs=1e-9)
    assert values["code_model"] == 33
    assert values["residual_model_mv"] == pytest.approx(1.1539)
    assert margins["model"][-1] == pytest.approx((0.644161 - 0.698) / STEP_MV, rel=1e-4)


def test_population_takes_out_the_seed_latch_shift():
    # With the seed's latch pair shifted by exactly the threshold, the population decides at
    # zero, as it does for a record whose threshold is zero with no shift.
    shifted = copy.deepcopy(recorded())
    shifted["latch_spread_mv"] = THRESHOLD_MV * GAIN
    centred = copy.deepcopy(recorded())
    centred["threshold_offset_mv"] = 0.374397
    _, first, _ = bench.figures(parameters.check(shifted))
    _, second, _ = bench.figures(parameters.check(centred))
    assert np.allclose(first, second, atol=1e-9)
    _, unshifted, _ = bench.figures(recorded())
    assert not np.allclose(first, unshifted, atol=1e-3)


def test_record_without_a_visited_code_fails():
    record = copy.deepcopy(recorded())
    del record["code_offsets_mv"]["33"]
    with pytest.raises(ValueError, match="no offset at code 33"):
        bench.figures(parameters.check(record))


@pytest.mark.parametrize("case, message", [
    ("model_parameters_missing.json", "lacks threshold_level_mv"),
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


@pytest.mark.parametrize("name, value, message", [
    ("transistor_code", 64, "transistor_code must be a code"),
    ("replay_bit", 6, "replay_bit must be a bit"),
    ("transistor_levels_mv", [1.0] * 5, "garbled transistor_levels_mv"),
    ("code_offsets_mv", {"33": [1.0]}, "garbled code_offsets_mv"),
    ("code_offsets_mv", {"64": [1.0, 0.5]}, "garbled code_offsets_mv"),
])
def test_field_out_of_range_fails(name, value, message):
    record = json.loads((CASES / "model_parameters.json").read_text())
    record[name] = value
    with pytest.raises(RecordError, match=message):
        parameters.check(record)


def test_bad_record_ends_the_command_non_zero(capsys):
    assert bench.main(["--record", str(CASES / "model_parameters_missing.json")]) == 1
    assert "lacks threshold_level_mv" in capsys.readouterr().err


def test_record_prints_figures_and_one_data_line_a_decision(capsys):
    assert bench.main(["--record", str(CASES / "model_parameters.json")]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = [line for line in printed if re.match(r"^\w+ = \S+$", line)]
    assert {"agreement_lsb", "code_miss", "code_difference", "margin_min_lsb"} <= {line.split()[0] for line in figures}
    decisions = [line.split() for line in printed if line.startswith("decision_margin_lsb ")]
    assert [row[1] for row in decisions[1:]] == ["5", "4", "3", "2", "1", "0"]
    assert decisions[-1][2:] == ["33", f"{(0.644161 - THRESHOLD_MV) / STEP_MV:.4f}", "33",
                                 f"{margin_lsb(57.9647):.4f}"]


# SWEEP DECK

def test_code_offsets_out_and_in():
    offsets = bench.code_offsets((CASES / "model_sweep_log.txt").read_text())
    assert offsets[0] == (-32.2391, -32.7425)
    assert offsets[21] == (-11.0384, -11.5451)
    sweep, check, half = bench.sweep_offsets(offsets)
    assert sweep[0] == 0.135059 and sweep[-1] == 32.0328
    assert check == -11.0384
    assert half == pytest.approx(-0.374397 - 0.135059)


def test_sweep_with_a_missing_code_fails():
    text = (CASES / "model_sweep_log.txt").read_text().replace("offset_mv 63 ", "offset 63 ")
    with pytest.raises(RecordError, match="no offset at code 63"):
        bench.sweep_offsets(bench.code_offsets(text))


@pytest.mark.parametrize("line, message", [
    ("offset_mv 32 0.1 0.2", "code 32 twice"),
    ("offset_mv 33 1.15 nan", "unreadable offset line"),
    ("offset_mv 33 1.15 x", "unreadable offset line"),
    ("offset_mv 64 1.15 0.6", "unreadable offset line"),
])
def test_garbled_sweep_line_fails(line, message):
    text = (CASES / "model_sweep_log.txt").read_text() + line + "\n"
    with pytest.raises(RecordError, match=message):
        bench.code_offsets(text)


def test_sweep_without_offsets_fails():
    with pytest.raises(RecordError, match="no offset"):
        bench.code_offsets("offset at code 32\n")


def test_drift_offsets_at_both_ends():
    assert bench.drift_offsets((CASES / "model_sweep_path_log.txt").read_text()) == [0.0901094, 0.228781]


def test_drift_without_70c_fails():
    text = (CASES / "model_sweep_path_log.txt").read_text().replace("drift_offset_mv 70", "drift 70")
    with pytest.raises(RecordError, match="0 and 70 C"):
        bench.drift_offsets(text)


# THRESHOLD DECK

def test_threshold_values_from_the_log():
    values = bench.threshold_values((CASES / "model_threshold_log.txt").read_text())
    assert values["threshold_offset_mv"] == 0.328079
    assert values["threshold_level_mv"] == LEVEL_MV
    assert values["integration_gain"] == GAIN


def test_bisection_that_never_sets_cmp_fails():
    text = re.sub(r"(?m)^(bisection \S+ \S+ \S+) 1$", r"\1 0", (CASES / "model_threshold_log.txt").read_text())
    with pytest.raises(RecordError, match="outside the bisection's span"):
        bench.threshold_values(text)


def test_threshold_without_its_level_fails():
    text = (CASES / "model_threshold_log.txt").read_text().replace("threshold_level_mv", "level")
    with pytest.raises(RecordError, match="no threshold_level_mv"):
        bench.threshold_values(text)


@pytest.mark.parametrize("name, value, message", [
    ("fit_points", "2", "only 2 runs"),
    ("integration_gain", "-90.3", "integration gain came out"),
])
def test_threshold_with_a_bad_fit_fails(name, value, message):
    text = re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", (CASES / "model_threshold_log.txt").read_text())
    with pytest.raises(RecordError, match=message):
        bench.threshold_values(text)


@pytest.mark.parametrize("bit, previous, codes", [
    (5, 32, (32, 32, 32, 32)),
    (0, 32, (32, 34, 32, 33)),
    (2, 40, (32, 40, 40, 44)),
    (2, 32, (32, 40, 32, 36)),
])
def test_replay_codes(bit, previous, codes):
    assert bench.replay_codes(bit, previous) == codes


def test_threshold_file_resolves_a_thousandth_of_a_step():
    text = bench.threshold_file(0, 32, -0.7, 0.9)
    values = dict(item.split("=") for item in text.split()[1:])
    assert values["trial_code"] == "33" and values["previous_trial_code"] == "34"
    assert float(values["offset_centre"]) == pytest.approx(-0.7e-3)
    span = 2 * float(values["offset_span"])
    assert span / 2 ** int(values["bisection_steps"]) <= 0.001 * 0.9e-3
    assert span / 2 ** (int(values["bisection_steps"]) - 1) > 0.001 * 0.9e-3


# CALIBRATION DECK

def test_decision_levels_first_bit_first():
    assert bench.decision_levels((CASES / "calibration_log.txt").read_text()) == [
        -33.8312, 522.863, 474.888, 322.783, 148.988, 57.9647]


@pytest.mark.parametrize("old, new, message", [
    ("decision_level_mv 4 ", "decision level 4 ", r"not \[1, 2, 3, 4, 5, 6\]"),
    ("decision_level_mv 6 ", "decision_level_mv 5 ", "unreadable decision level"),
    ("decision_level_mv 2 522.863", "decision_level_mv 2 nan", "unreadable decision level"),
])
def test_garbled_decision_levels_fail(old, new, message):
    text = (CASES / "calibration_log.txt").read_text().replace(old, new)
    with pytest.raises(RecordError, match=message):
        bench.decision_levels(text)


def test_trial_codes_of_a_held_code():
    assert bench.trial_codes(33) == [32, 48, 40, 36, 34, 33]
    assert bench.trial_codes(0) == [32, 16, 8, 4, 2, 1]


# DECK LOGS

def test_log_values_missing_name_fails():
    with pytest.raises(RecordError, match="no integration_gain"):
        netlist.log_values("threshold_level_mv = 1.0\n", ("threshold_level_mv", "integration_gain"))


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

def held(offset=False):
    return netlist.held_controller((ROOT / "spice/drosa.spice").read_text(),
                                   (ROOT / "spice/drosa_analog.spice").read_text(), offset=offset)


def instances(text, cell):
    lines = netlist.logical_lines(text)
    start, end = netlist.subcircuit(lines, cell)
    return [line.split()[0] for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("offset", [False, True])
def test_held_controller_keeps_every_kit_instance_in_order(offset):
    text, controls = held(offset)
    original = [name for name in instances((ROOT / "spice/drosa.spice").read_text(), "drosa")
                if not name.lower().startswith(("a", ".model"))]
    assert instances(text, "drosa_held") == original
    analog = instances((ROOT / "spice/drosa_analog.spice").read_text(), "drosa_analog")
    assert instances(text, "drosa_analog_held") == analog + ["voffset"] * offset
    assert controls[:2] == ["l_en_bias", "l_cal"] and len(controls) == 12
    assert "d_cosim" not in text and "abridge" not in text


def test_offset_source_feeds_the_core_alone():
    text, _ = held(True)
    lines = netlist.logical_lines(text)
    core = next(line.split() for line in lines if line.split() and line.split()[-1] == "drosa_core")
    switches = next(line.split() for line in lines if line.split() and line.split()[-1] == "drosa_switches")
    assert core[3] == "inp_core" and "inp_int" not in core
    assert "inp_int" in switches
    assert "voffset inp_core inp_int {offset}" in lines


def test_offset_without_a_core_instance_fails():
    analog = (ROOT / "spice/drosa_analog.spice").read_text().replace(" drosa_core\n", " drosa_ota\n")
    with pytest.raises(RecordError, match="one instance of drosa_core"):
        netlist.held_controller((ROOT / "spice/drosa.spice").read_text(), analog, offset=True)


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
    assert order("model_sweep") == order("calibration") == order("model_threshold")


@pytest.mark.parametrize("name", ["model_sweep", "model_threshold"])
def test_model_decks_take_the_shared_tolerances(name):
    assert ".include $ROOT/benches/tolerances.spice" in (ROOT / f"benches/{name}.sp").read_text().splitlines()


def test_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# RUNS OF THE DECKS

class IdealCircuit:
    """Stands in for ngspice on the model's decks: an ideal DAC of 1 mV steps whose offset at
    code 32 is 0.3 mV, a half step of -0.5 mV and a decision threshold of +0.7 mV."""

    BASE_MV, HALF_MV, THRESHOLD_MV = 0.3, -0.5, 0.7
    DUMP = "".join(f"m.xdut.xanalog.xlatch.{name}.msky130_fd_pr__nfet_01v8_lvt:\n     delvto 0.001\n"
                   for name in ("xm1", "xm2"))
    DUMP_SWEEP = "".join(f"m.xdut.xanalog.xlatch.{name}.msky130_fd_pr__nfet_01v8_lvt:\n     delvto 0.001\n"
                         + "".join(f"     {field} 1e-6\n" for field in ("gm", "gmbs", "w", "l", "m"))
                         for name in ("xm1", "xm2"))

    def __init__(self):
        self.replays = []

    def offset(self, code, half=False):
        return code - 32 + self.BASE_MV + (self.HALF_MV if half else 0.0)

    def __call__(self, text, name, folder):
        folder = Path(folder)
        if name.startswith("model_sweep"):
            codes_file = (folder / "sweep_codes.spice").read_text()
            codes = [int(code) for code in re.search(r"\( (.*) \)", codes_file).group(1).split()]
            drift = int(re.search(r"drift_code = (-?\d+)", codes_file).group(1))
            (folder / "devices_model.txt").write_text(self.DUMP_SWEEP)
            lines = [f"offset_mv {code} {self.offset(code)} {self.offset(code, True)}" for code in codes]
            if drift >= 0:
                lines += [f"drift_offset_mv 0 {self.offset(drift)}", f"drift_offset_mv 70 {self.offset(drift) + 0.1}"]
            return "\n".join(lines) + "\n"
        if name.startswith("model_threshold"):
            values = dict(item.split("=") for item in (folder / "threshold_codes.spice").read_text().split()[1:])
            self.replays.append((int(values["replay_bit"]), int(values["previous_code"])))
            series = self.THRESHOLD_MV - self.offset(int(values["trial_code"]), True)
            (folder / "devices_threshold.txt").write_text(self.DUMP)
            return (f"bisection 0 {series + 0.5} 45.0 1\nbisection 1 {series - 0.5} -45.0 0\n"
                    f"threshold_offset_mv = {series}\nthreshold_level_mv = -4.0\n"
                    "integration_gain = 90.0\nfit_points = 8\n")
        (folder / "devices_transistor.txt").write_text(self.DUMP)
        return ("residual_offset_mv = 0.31\noffset_untrimmed_mv = 0.3\ntrim_code = 32\n"
                + "".join(f"decision_level_mv {number} {level}\n"
                          for number, level in enumerate([-85.0, 500.0, 500.0, 300.0, 100.0, 5.0], start=1)))


def simulated(folder, monkeypatch, circuit):
    """The bench's record with the decks run on an ideal circuit and the device terms fixed."""
    monkeypatch.setattr(bench, "run", circuit)
    monkeypatch.setattr(bench, "kit_slopes", lambda header: {})
    monkeypatch.setattr(bench, "groups", lambda *args: ([4.0, 1.0, 1.0, 0.0], [0.0] * 4, [1.0] * 4, 3e-5))
    monkeypatch.setattr(bench, "latch_sigma", lambda devices, slopes: 3.0)
    monkeypatch.setattr(bench, "latch_spread", lambda devices: 0.0)
    monkeypatch.setattr(bench, "noise_sigma", lambda path: 0.05)
    (folder / "header.spice").write_text("* header\n")
    told = {"dir": str(folder), "header": str(folder / "header.spice"), "netlist": "cells.spice",
            "corner": "tt", "temp": "27", "seed": "3"}
    return parameters.check(bench.measure(told))


def test_measure_replays_once_where_the_smallest_margin_stays(tmp_path, monkeypatch):
    circuit = IdealCircuit()
    circuit.THRESHOLD_MV = 0.1
    record = simulated(tmp_path, monkeypatch, circuit)
    assert circuit.replays == [(5, 32)]
    assert record["threshold_offset_mv"] == pytest.approx(0.1 + 0.2)


def test_measure_replays_again_where_the_smallest_margin_moves(tmp_path, monkeypatch):
    # With no threshold the smallest margin is bit 5's (-0.2 mV), and with the replayed
    # threshold of 0.7 mV it is bit 0's (code 33 at 0.8 mV less 0.7 mV), so that decision is
    # replayed too.
    circuit = IdealCircuit()
    record = simulated(tmp_path, monkeypatch, circuit)
    assert circuit.replays == [(5, 32), (0, 32)]
    assert (record["replay_bit"], record["replay_previous_code"]) == (0, 32)
    assert {32, 48, 40, 36, 34, 33} <= {int(code) for code in record["code_offsets_mv"]}
    values, _, margins = bench.figures(record)
    assert values["threshold_mv"] == pytest.approx(0.7)
    assert values["code_model"] == 32 and values["drift_code"] == 32
    assert margins["model"] == pytest.approx([-0.9, 15.1, 7.1, 3.1, 1.1, 0.1])
    assert values["code_miss"] == 0 and values["vth_check_uv"] == 0
    assert sorted(path.name for path in tmp_path.glob("devices_model*")) == [
        "devices_model_sweep.txt", "devices_model_sweep_2.txt", "devices_model_threshold.txt",
        "devices_model_threshold_2.txt"]


def test_failed_simulation_ends_the_command_non_zero(tmp_path, monkeypatch, capsys):
    def failed(text, name, folder):
        raise SimulationError(f"{name}: Timestep too small")
    monkeypatch.setattr(bench, "run", failed)
    for key, value in {"DIR": tmp_path, "HEADER": CASES / "model_sweep_log.txt", "NETLIST": "cells.spice",
                       "CORNER": "tt", "TEMP": "27", "VDD": "1.2"}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    monkeypatch.setattr(bench, "kit_slopes", lambda header: {})
    assert bench.main([]) == 1
    assert "model_sweep: Timestep too small" in capsys.readouterr().err


# TOLERANCES OF THE CONVERGENCE CHECK

DECK = "* title\n.include $ROOT/spice/drosa_analog.spice\n.include $ROOT/benches/tolerances.spice\nv1 a 0 1\n.end\n"


def test_tolerances_swapped_for_another_file(tmp_path):
    tight = tmp_path / "tight.spice"
    tight.write_text(".options reltol=1e-5\n")
    text = simulate.swap_tolerances(DECK, tight)
    assert f".include {tight.resolve()}\n" in text
    assert "benches/tolerances.spice" not in text
    assert ".include $ROOT/spice/drosa_analog.spice\n" in text


def test_tolerances_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such tolerance file"):
        simulate.swap_tolerances(DECK, tmp_path / "none.spice")


@pytest.mark.parametrize("body, count", [
    (DECK.replace(".include $ROOT/benches/tolerances.spice\n", ""), 0),
    (DECK.replace("v1 a 0 1\n", ".include $ROOT/benches/tolerances.spice\n"), 2),
])
def test_tolerances_include_not_once_fails(tmp_path, body, count):
    tight = tmp_path / "tight.spice"
    tight.write_text(".options reltol=1e-5\n")
    with pytest.raises(RecordError, match=f"found {count}"):
        simulate.swap_tolerances(body, tight)


def test_tolerances_only_with_threshold_only(capsys):
    assert bench.main(["--tolerances", "tight.spice"]) == 1
    assert "--threshold-only" in capsys.readouterr().err
