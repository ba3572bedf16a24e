import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.op_audit import flatten, match, schematic_devices, subcircuits, listing_lines
from measure.record import RecordError, device_dump, load_columns
from model import equations, parameters
from model.netlist import log_values, threshold_check
from model.simulate import ROOT, SimulationError, model_deck, run, signoff_environment, transistor_deck

CORE = "m.xdut.xanalog.xcore."
LATCH = "m.xdut.xanalog.xlatch."
SCHEMATIC = "build/xschem/drosa_core.spice"
OFFSET = re.compile(r"^offset_mv (\S+) (\S+) (\S+)\s*$")
DRIFT = re.compile(r"^drift_offset_mv (\S+) (\S+)\s*$")
BISECTION = re.compile(r"^bisection (\S+) (\S+) (\S+) (\S+)\s*$")
LEVEL = re.compile(r"^decision_level_mv (\S+) (\S+)\s*$")

# Matched groups of drosa_ota, each as the devices on fold_n's side (for the mirror, its
# output side) against the other. The kit's delvto raises a PMOS current and lowers an NMOS
# current, so a positive shift of a pair device or of a sink adds current into its node.
GROUP_SIDES = {
    "pair": (("x1.xm3", "x1.xm4"), ("x1.xm2", "x1.xm5")),
    "sinks": (("x1.xm7",), ("x1.xm6",)),
    "mirror": (("x1.xm11",), ("x1.xm10",)),
}
TAIL = "x1.xm1"
DUMP_SWEEP = ("delvto", "gm", "gmbs", "w", "l", "m")
LATCH_PAIR = ("xm1", "xm2")

INTEGRATION_S = 1e-6     # one integration, one clock of the controller
SEARCH_S = 24e-6         # six bits of four clocks; slower noise acts as offset
POPULATION = 100_000
POPULATION_SEED = 1

# BISECTION OF THE THRESHOLD
SPAN_LSB = 2.0           # half span around the predicted threshold
RESOLUTION_LSB = 0.001
FIT_SPAN_LSB = 0.25      # runs within this of the threshold give the level and the gain
LEAST_FIT_POINTS = 3
THRESHOLD_RUNS = 2       # a second replay only where the smallest margin moved to another decision


# SWEEP DECK

def code_offsets(text):
    """{code: (offset with the half unit out, offset with it in)} in mV from the echo lines of
    model_sweep.sp."""
    found = {}
    for line in text.splitlines():
        line_found = OFFSET.match(line)
        if not line_found:
            continue
        try:
            code = int(line_found.group(1))
            pair = (float(line_found.group(2)), float(line_found.group(3)))
        except ValueError:
            raise RecordError(f"unreadable offset line {line.strip()!r}") from None
        if not 0 <= code < equations.CODES or not all(map(np.isfinite, pair)):
            raise RecordError(f"unreadable offset line {line.strip()!r}")
        if code in found:
            raise RecordError(f"model_sweep printed code {code} twice")
        found[code] = pair
    if not found:
        raise RecordError("model_sweep printed no offset")
    return found


def sweep_offsets(offsets):
    """Offsets at SWEEP_CODES, at CHECK_CODE, and the half step at code 32."""
    missing = [code for code in (*parameters.SWEEP_CODES, parameters.CHECK_CODE) if code not in offsets]
    if missing:
        raise RecordError(f"model_sweep printed no offset at code {missing[0]}")
    out, half_in = offsets[equations.MID_CODE]
    return ([offsets[code][0] for code in parameters.SWEEP_CODES], offsets[parameters.CHECK_CODE][0],
            half_in - out)


def drift_offsets(text):
    found = {}
    for line in text.splitlines():
        line_found = DRIFT.match(line)
        if line_found:
            try:
                found[line_found.group(1)] = float(line_found.group(2))
            except ValueError:
                raise RecordError(f"unreadable drift line {line.strip()!r}") from None
    if set(found) != {"0", "70"}:
        raise RecordError("model_sweep printed no offset at 0 and 70 C")
    return [found["0"], found["70"]]


def kit_slopes(header_text):
    """Threshold mismatch slope of each device type in V um, from the kit file that the
    corner's header includes."""
    paths = re.findall(r"(?m)^\.include\s+\"?(\S*models_global\.spice)\"?", header_text)
    if len(paths) != 1:
        raise RecordError("the header includes no single models_global.spice")
    slopes = dict(re.findall(r"sw_mm_vth0_(\w+)\s*=\s*([-+0-9.eE]+)", Path(paths[0]).read_text()))
    factor = re.search(r"(?m)^\.param\s+mismatch_factor\s*=\s*([-+0-9.eE]+)", header_text)
    if not slopes or not factor:
        raise RecordError("no mismatch slopes or mismatch_factor in the kit's models")
    return {kind: float(value) * float(factor.group(1)) for kind, value in slopes.items()}


def device_kind(name):
    found = re.search(r"\.m(sky130_fd_pr__\w+)$", name)
    if not found:
        raise RecordError(f"{name} is not a kit MOSFET")
    return found.group(1)


def device_sigma(name, values, slopes):
    """Threshold spread of one device in volts. The kit divides its draw by sqrt(w l mult),
    and xschem writes mult equal to m."""
    kind = device_kind(name)
    if kind not in slopes:
        raise RecordError(f"no mismatch slope for {kind}")
    area = values["w"] * values["l"] * 1e12 * values["m"]
    return slopes[kind] / np.sqrt(area)


def core_names(listing_path):
    """ngspice names of the core's MOSFETs keyed by their path under drosa_core, and their nets."""
    cells, _ = subcircuits(listing_lines(listing_path), listing_path)
    devices = flatten(cells, "drosa_core", listing_path)
    return {key: CORE + key + ".m" + device.kind for key, device in devices.items()}, devices


def groups(devices, listing_path, schematic_path, slopes):
    """Ratio, spread and sigma of each matched group, and the pair's bulk transconductance.
    spread = (side one - side two) of sum(gm * delvto) / sum(gm), sign as in GROUP_SIDES."""
    names, simulated = core_names(listing_path)
    found = match(schematic_devices(schematic_path), simulated,
                  [name for sides in GROUP_SIDES.values() for side in sides for name in side] + [TAIL])

    def members(*schematic_names):
        """Simulated devices of the named schematic devices, each once. Devices that the
        schematic puts in parallel (xm2 and xm5) match the same fingers."""
        keys = {key for name in schematic_names for key, _ in found[name]}
        missing = [names[key] for key in keys if names[key] not in devices]
        if missing:
            raise RecordError(f"no operating point for {missing[0]}")
        return [(names[key], devices[names[key]]) for key in sorted(keys)]

    pair = [members(*side) for side in GROUP_SIDES["pair"]]
    gmb = sum(values["gmbs"] for side in pair for _, values in side) / 2
    if gmb <= 0:
        raise RecordError("the pair has no bulk transconductance")

    ratios, spreads, sigmas = [], [], []
    for group, sides in GROUP_SIDES.items():
        current = []
        variance = 0.0
        transconductance = []
        for side, sign in zip(sides, (1, -1)):
            side_devices = members(*side)
            current.append(sign * sum(values["gm"] * values["delvto"] for _, values in side_devices))
            transconductance.append(sum(values["gm"] for _, values in side_devices))
            variance += sum((values["gm"] * device_sigma(name, values, slopes)) ** 2 for name, values in side_devices)
        gm = sum(transconductance) / 2
        ratios.append(gm / gmb)
        spreads.append(sum(current) / gm * 1e3)
        sigmas.append(np.sqrt(variance) / gm * 1e3)

    # A tail shift reaches the output only through the split of its current by the pair.
    # The kit's delvto of a device also carries the corner's own shift (about -92 mV for
    # pfet_01v8_lvt at ss), which the matched groups cancel between their sides and the
    # lone tail cannot. Its mismatch part times the split is under 0.02 mV, so the tail
    # adds its sigma to the population and nothing to the sum.
    side_one, side_two = (sum(values["gm"] for _, values in side) for side in pair)
    tail = members(TAIL)
    gm_tail = sum(values["gm"] for _, values in tail)
    split = (side_one - side_two) / (side_one + side_two)
    ratios.append(gm_tail * split / gmb)
    spreads.append(0.0)
    sigmas.append(np.sqrt(sum((values["gm"] * device_sigma(name, values, slopes)) ** 2
                              for name, values in tail)) / gm_tail * 1e3)
    return ratios, spreads, sigmas, gmb


def latch_pair(devices):
    names = [name for name in devices if name.startswith(LATCH)]
    pair = [[name for name in names if name.split(".")[-2] == device] for device in LATCH_PAIR]
    if any(len(side) != 1 for side in pair):
        raise RecordError("the latch's input pair is not in the device dump")
    return [side[0] for side in pair]


def latch_sigma(devices, slopes):
    return float(np.sqrt(sum(device_sigma(name, devices[name], slopes) ** 2 for name in latch_pair(devices))) * 1e3)


def latch_spread(devices):
    """Threshold shift of the ota_out device of the latch's pair against the vref device, which
    moves the latch's threshold by as much."""
    ota_side, vref_side = latch_pair(devices)
    return (devices[ota_side]["delvto"] - devices[vref_side]["delvto"]) * 1e3


def noise_sigma(path):
    data = load_columns(path, 2, 20)
    return equations.band_noise(data[:, 0], data[:, 1], INTEGRATION_S, 1 / SEARCH_S) * 1e3


# THRESHOLD DECK

def bisection(text):
    """(offset in mV, level in mV, cmp) of each run of the bisection in model_threshold.sp."""
    runs = []
    for line in text.splitlines():
        found = BISECTION.match(line)
        if found:
            try:
                runs.append((float(found.group(2)), float(found.group(3)), float(found.group(4)) > 0.5))
            except ValueError:
                raise RecordError(f"unreadable bisection line {line.strip()!r}") from None
    if not runs:
        raise RecordError("model_threshold printed no bisection")
    if all(high for *_, high in runs) or not any(high for *_, high in runs):
        raise RecordError("the threshold lies outside the bisection's span: cmp read the same on every run")
    return runs


def threshold_values(text):
    """Series offset at the threshold, the level there and the integration gain."""
    bisection(text)
    values = log_values(text, ("threshold_offset_mv", "threshold_level_mv", "integration_gain", "fit_points"))
    if values["fit_points"] < LEAST_FIT_POINTS:
        raise RecordError(f"only {values['fit_points']:.0f} runs lie near the threshold for the gain")
    if values["integration_gain"] <= 0:
        raise RecordError(f"the integration gain came out at {values['integration_gain']:.3g}")
    return values


def replay_codes(bit, previous):
    """Codes of a replayed decision: the one before the previous trial bit was set, the
    previous trial code, the code that its decision left, and the trial code."""
    if bit == equations.BITS - 1:
        return equations.MID_CODE, equations.MID_CODE, equations.MID_CODE, previous | 1 << bit
    above = 1 << (bit + 1)
    return previous & ~above, previous | above, previous, previous | 1 << bit


def threshold_file(bit, previous, centre_mv, step_mv):
    earlier, previous_trial, previous, trial = replay_codes(bit, previous)
    span = SPAN_LSB * step_mv
    steps = int(np.ceil(np.log2(2 * span / (RESOLUTION_LSB * step_mv))))
    values = {"replay_bit": bit, "earlier_code": earlier, "previous_trial_code": previous_trial,
              "previous_code": previous, "trial_code": trial, "offset_centre": centre_mv * 1e-3,
              "offset_span": span * 1e-3, "bisection_steps": steps, "fit_span": FIT_SPAN_LSB * step_mv * 1e-3}
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()) + "\n"


# CALIBRATION DECK

def decision_levels(text):
    """ota_out - vref before lclk at each of the six decisions, in mV, first bit first."""
    found = {}
    for line in text.splitlines():
        line_found = LEVEL.match(line)
        if line_found:
            try:
                number, level = int(line_found.group(1)), float(line_found.group(2))
            except ValueError:
                raise RecordError(f"unreadable decision level {line.strip()!r}") from None
            if number in found or not np.isfinite(level):
                raise RecordError(f"unreadable decision level {line.strip()!r}")
            found[number] = level
    expected = list(range(1, equations.BITS + 1))
    if sorted(found) != expected:
        raise RecordError(f"the calibration printed decision levels {sorted(found)}, not {expected}")
    return [found[number] for number in expected]


# MEASUREMENTS

class Runs:
    """The model's deck runs in one folder, numbered, with every device dump kept."""

    def __init__(self, told, tolerances=None):
        self.told = told
        self.tolerances = tolerances
        self.folder = Path(told["dir"])
        self.count = {}
        self.dumps = []

    def deck(self, deck, codes_file, codes_text, dump):
        number = self.count[deck] = self.count.get(deck, 0) + 1
        name = deck if number == 1 else f"{deck}_{number}"
        (self.folder / codes_file).write_text(codes_text)
        text = run(model_deck(self.told, deck, self.tolerances), name, self.folder)
        self.dumps.append((self.folder / dump).rename(self.folder / f"devices_{name}.txt"))
        return text

    def sweep(self, codes, drift_code=-1):
        """Offsets at each code with the half unit out and in, and the drift at drift_code."""
        text = self.deck("model_sweep", "sweep_codes.spice",
                         f".control\nset sweep_codes = ( {' '.join(map(str, codes))} )\n"
                         f"let drift_code = {drift_code}\n.endc\n", "devices_model.txt")
        offsets = code_offsets(text)
        if sorted(offsets) != sorted(codes):
            raise RecordError(f"model_sweep printed codes {sorted(offsets)}, not {sorted(codes)}")
        return offsets, (drift_offsets(text) if drift_code >= 0 else None)

    def threshold(self, bit, previous, centre_mv, step_mv):
        text = self.deck("model_threshold", "threshold_codes.spice",
                         threshold_file(bit, previous, centre_mv, step_mv), "devices_threshold.txt")
        return threshold_values(text)


def filled(measured, table, half_mv):
    """Offsets with the half unit out and in at every code: measured where the model has them,
    from the fitted transfer elsewhere. Only the choice of codes to measure uses the fit."""
    out = {code: float(table[code]) for code in range(equations.CODES)}
    half_in = {code: value + half_mv for code, value in out.items()}
    out.update({code: pair[0] for code, pair in measured.items()})
    half_in.update({code: pair[1] for code, pair in measured.items()})
    return out, half_in


def smallest(steps):
    bit, previous, _, _ = min(steps, key=lambda step: abs(step[3]))
    return bit, previous


def predict(runs):
    """The static transfer and the replayed threshold of one draw, and the search that they
    predict."""
    # static transfer, fitted for the step, range and population
    measured, _ = runs.sweep([*parameters.SWEEP_CODES, parameters.CHECK_CODE])
    sweep, check, half = sweep_offsets(measured)
    zero, weights, curve = equations.fit_transfer(parameters.SWEEP_CODES, sweep)
    table = equations.bend(equations.code_offsets(zero, weights), curve)
    step = equations.trim_step(table)

    # Replay the decision with the smallest margin, then measure every code that the search
    # visits with that threshold. The first choice assumes a threshold of zero, so the
    # replay is made again once if the smallest margin then lies at another decision.
    threshold = 0.0
    drifts = {}
    for _ in range(THRESHOLD_RUNS):
        out, half_in = filled(measured, table, half)
        bit, previous = smallest(equations.trials(out, half_in, threshold)[0])
        trial = replay_codes(bit, previous)[3]
        found = runs.threshold(bit, previous, threshold - half_in[trial], step)
        for _ in range(equations.BITS + 2):
            out, half_in = filled(measured, table, half)
            threshold = equations.threshold(half_in[trial], found["threshold_offset_mv"])
            steps, code = equations.trials(out, half_in, threshold)
            wanted = {trial, code, *(step_trial for _, _, step_trial, _ in steps)}
            if wanted <= set(measured) and code in drifts:
                break
            new, drift = runs.sweep(sorted(wanted - set(measured)) or [code], code)
            measured.update(new)
            drifts[code] = drift
        else:
            raise RecordError("the predicted search did not settle on measured codes")
        if smallest(steps) == (bit, previous):
            break
    return {"measured": measured, "sweep": sweep, "check": check, "half": half, "step": step,
            "threshold": threshold, "found": found, "bit": bit, "previous": previous,
            "trial": trial, "code": code, "drifts": drifts}


def threshold_only(told, tolerances=None):
    """The input-referred threshold of the replayed decision and the trim step, from the sweep
    and threshold decks alone, for the convergence check of the tolerances."""
    found = predict(Runs(told, tolerances))
    return {"threshold_mv": found["threshold"], "threshold_offset_mv": found["found"]["threshold_offset_mv"],
            "threshold_level_mv": found["found"]["threshold_level_mv"],
            "integration_gain": found["found"]["integration_gain"], "trim_step_mv": found["step"],
            "replay_trial_code": found["trial"]}


def measure(told):
    """Run the decks and gather the parameter record."""
    folder = Path(told["dir"])
    header = Path(told["header"]).read_text()
    slopes = kit_slopes(header)
    runs = Runs(told)
    predicted = predict(runs)
    measured, found, code = predicted["measured"], predicted["found"], predicted["code"]
    devices = device_dump(runs.dumps[0].read_text(), runs.dumps[0], DUMP_SWEEP)
    ratios, spreads, sigmas, gmb = groups(devices, folder / "netlist_model.txt", ROOT / SCHEMATIC, slopes)

    band = noise_sigma(folder / "noise_input.txt")
    reset = equations.reset_noise(found["integration_gain"], gmb, INTEGRATION_S,
                                  273.15 + float(told["temp"])) * 1e3
    record = {
        "corner": told["corner"],
        "seed": int(told["seed"] or 0),
        "temperature_c": float(told["temp"]),
        "sweep_offsets_mv": predicted["sweep"],
        "check_offset_mv": predicted["check"],
        "half_step_mv": predicted["half"],
        "code_offsets_mv": {str(code): list(pair) for code, pair in sorted(measured.items())},
        "drift_code": code,
        "drift_offsets_mv": predicted["drifts"][code],
        "group_ratios": ratios,
        "group_spreads_mv": spreads,
        "group_sigmas_mv": sigmas,
        "pair_gmb_s": gmb,
        "noise_mv": float(np.hypot(band, reset)),
        "replay_bit": predicted["bit"],
        "replay_previous_code": predicted["previous"],
        "threshold_offset_mv": found["threshold_offset_mv"],
        "threshold_level_mv": found["threshold_level_mv"],
        "integration_gain": found["integration_gain"],
        "latch_sigma_mv": latch_sigma(devices, slopes),
        "latch_spread_mv": latch_spread(devices),
    }

    text = run(transistor_deck(told), "calibration", folder)
    values = log_values(text, ("residual_offset_mv", "offset_untrimmed_mv", "trim_code"))
    record["transistor_code"] = int(round(values["trim_code"]))
    record["transistor_residual_mv"] = values["residual_offset_mv"]
    record["transistor_untrimmed_mv"] = values["offset_untrimmed_mv"]
    record["transistor_levels_mv"] = decision_levels(text)
    transistor = device_dump((folder / "devices_transistor.txt").read_text(),
                             folder / "devices_transistor.txt", ("delvto",))
    worst = 0.0
    for path in runs.dumps:
        wanted = DUMP_SWEEP if path.name.startswith("devices_model_sweep") else ("delvto",)
        worst = max(worst, threshold_check(device_dump(path.read_text(), path, wanted), transistor)[0])
    record["threshold_check_uv"] = worst * 1e6
    return record


# FIGURES

def figures(record):
    """Every figure of the model from one parameter record, and the margins of each decision."""
    zero, weights, curve = equations.fit_transfer(parameters.SWEEP_CODES, record["sweep_offsets_mv"])
    linear = equations.code_offsets(zero, weights)
    table = equations.bend(linear, curve)
    step = equations.trim_step(table)

    # noise off, each decision from the offsets measured at its trial code
    measured = {int(code): pair for code, pair in record["code_offsets_mv"].items()}
    out = {code: pair[0] for code, pair in measured.items()}
    half_in = {code: pair[1] for code, pair in measured.items()}
    trial = replay_codes(record["replay_bit"], record["replay_previous_code"])[3]
    if trial not in half_in:
        raise RecordError(f"the record holds no offset at the replayed trial code {trial}")
    threshold = equations.threshold(half_in[trial], record["threshold_offset_mv"])
    steps, code = equations.trials(out, half_in, threshold)
    static = np.full(equations.CODES, np.nan)
    halves = np.full(equations.CODES, np.nan)
    for measured_code, (value, with_half) in measured.items():
        static[measured_code], halves[measured_code] = value, with_half - value
    if int(equations.search(static, halves, -threshold)) != code:
        raise RecordError("the search and its decisions hold different codes")
    model_residual = out[code]
    agreement = abs(model_residual - record["transistor_residual_mv"]) / step

    # the transistors' margins against the replayed threshold
    gain = record["integration_gain"]
    margins = equations.input_margin(record["transistor_levels_mv"], record["threshold_level_mv"], gain) / step
    margin_min = float(np.min(np.abs(margins)))
    model_margins = np.array([margin for *_, margin in steps]) / step

    # A transistor decision on the other side of the replayed threshold from its margin shows
    # that the threshold is off by at least that margin.
    cleared = [not record["transistor_code"] >> bit & 1 for bit in range(equations.BITS - 1, -1, -1)]
    contradicted = [abs(margin) for margin, clear in zip(margins, cleared) if (margin > 0) != clear]

    # drift with the code held
    cold, hot = record["drift_offsets_mv"]
    drift = (hot - cold) / 70.0 * 1e3

    # population with the noise on, around what the group draws leave, and the seed's own
    # latch-pair shift taken out of the threshold
    group_terms = list(zip(record["group_ratios"], record["group_spreads_mv"]))
    explained = equations.offset_before_trim(group_terms)
    sigma = equations.offset_sigma(list(zip(record["group_ratios"], record["group_sigmas_mv"])))
    latch_mean = -(threshold - record["latch_spread_mv"] / gain)
    residuals = equations.population(linear - explained, curve, record["half_step_mv"], sigma,
                                     latch_mean, record["latch_sigma_mv"] / gain,
                                     record["noise_mv"], POPULATION, POPULATION_SEED)

    fit_error = abs(table[parameters.CHECK_CODE] - record["check_offset_mv"])
    values = {
        "agreement_lsb": agreement,
        "code_miss": equations.code_miss(code, record["transistor_code"], margin_min),
        "code_difference": code - record["transistor_code"],
        "margin_min_lsb": margin_min,
        "model_margin_min_lsb": float(np.min(np.abs(model_margins))),
        "contradicted_margin_lsb": max(contradicted, default=0.0),
        "trim_step_mv": step,
        "trim_range_mv": equations.trim_range(table),
        "drift_uv_per_c": drift,
        "residual_3sigma_mv": equations.three_sigma(residuals),
        "residual_mean_mv": float(np.mean(residuals)),
        "residual_within_2mv": float(np.mean(np.abs(residuals) <= 2.0)),
        "code_model": code,
        "code_transistor": record["transistor_code"],
        "residual_model_mv": model_residual,
        "residual_transistor_mv": record["transistor_residual_mv"],
        "offset_code32_mv": record["sweep_offsets_mv"][parameters.SWEEP_CODES.index(equations.MID_CODE)],
        "offset_untrimmed_transistor_mv": record["transistor_untrimmed_mv"],
        "offset_groups_mv": explained,
        "offset_sigma_mv": sigma,
        "dnl_max_steps": float(np.max(np.abs(equations.dnl(table)))),
        "bend_per_v": curve * 1e3,
        "half_step_mv": record["half_step_mv"],
        "threshold_mv": threshold,
        "threshold_level_mv": record["threshold_level_mv"],
        "integration_gain": gain,
        "replay_bit": record["replay_bit"],
        "noise_uv": record["noise_mv"] * 1e3,
        "fit_error_uv": fit_error * 1e3,
        "drift_code": record["drift_code"],
        "vth_check_uv": record["threshold_check_uv"],
    }
    for name, (ratio, spread) in zip(parameters.GROUPS, group_terms):
        values[f"offset_{name}_mv"] = equations.group_offset(ratio, spread)
    decisions = {"model": model_margins, "transistor": margins}
    return values, residuals, decisions


def trial_codes(code):
    """Trial code of each decision of a search that held code, first bit first."""
    return [(code >> bit << bit) | 1 << bit for bit in range(equations.BITS - 1, -1, -1)]


def decision_lines(record, values, margins):
    """One line a decision, not a figure: the bit, and the trial code and margin in steps of
    the model and of the transistors."""
    lines = ["decision_margin_lsb bit model_trial model transistor_trial transistor"]
    rows = zip(range(equations.BITS - 1, -1, -1), trial_codes(values["code_model"]), margins["model"],
               trial_codes(record["transistor_code"]), margins["transistor"])
    for bit, model_trial, model, transistor_trial, transistor in rows:
        lines.append(f"decision_margin_lsb {bit} {model_trial} {model:.4f} {transistor_trial} {transistor:.4f}")
    return lines


def offset_groups(told):
    """Offset at code 32 and each group's part of it, from the sweep deck alone."""
    folder = Path(told["dir"])
    slopes = kit_slopes(Path(told["header"]).read_text())
    runs = Runs(told)
    offsets, _ = runs.sweep([*parameters.SWEEP_CODES, parameters.CHECK_CODE])
    devices = device_dump(runs.dumps[0].read_text(), runs.dumps[0], DUMP_SWEEP)
    ratios, spreads, sigmas, _ = groups(devices, folder / "netlist_model.txt", ROOT / SCHEMATIC, slopes)
    values = {"offset_code32_mv": offsets[equations.MID_CODE][0],
              "offset_groups_mv": equations.offset_before_trim(list(zip(ratios, spreads))),
              "offset_sigma_mv": equations.offset_sigma(list(zip(ratios, sigmas)))}
    for name, ratio, spread, sigma in zip(parameters.GROUPS, ratios, spreads, sigmas):
        values[f"offset_{name}_mv"] = equations.group_offset(ratio, spread)
        values[f"ratio_{name}"] = ratio
        values[f"sigma_{name}_mv"] = ratio * sigma
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yield model of the offset trim, with its own block decks")
    parser.add_argument("--record", help="figures from this parameter record, without simulating")
    parser.add_argument("--offset-only", action="store_true",
                        help="the offset at code 32 and its groups, from the sweep deck alone")
    parser.add_argument("--threshold-only", action="store_true",
                        help="the replayed threshold and the trim step, from the sweep and threshold decks alone")
    parser.add_argument("--tolerances", help="a tolerance file in place of benches/tolerances.spice")
    args = parser.parse_args(argv)
    decisions = []
    try:
        if args.tolerances and not args.threshold_only:
            raise RecordError("--tolerances serves --threshold-only alone")
        if args.offset_only:
            values = offset_groups(signoff_environment())
        elif args.threshold_only:
            values = threshold_only(signoff_environment(), args.tolerances)
        else:
            if args.record:
                record = parameters.read(args.record)
            else:
                told = signoff_environment()
                record = measure(told)
                parameters.write(record, Path(told["dir"]) / "model_parameters.json")
            values, residuals, margins = figures(record)
            decisions = decision_lines(record, values, margins)
            if not args.record:
                np.savetxt(Path(told["dir"]) / "population.txt", residuals, fmt="%.5f")
    except (RecordError, SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(*decisions, sep="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
