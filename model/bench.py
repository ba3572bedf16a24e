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
OFFSET = re.compile(r"^offset_mv (\S+) (\S+)\s*$")
DRIFT = re.compile(r"^drift_offset_mv (\S+) (\S+)\s*$")
RAMP = re.compile(r"^ramp_decision (\S+) (\S+) (\S+)\s*$")

# Matched groups of drosa_ota, each as the devices on fold_n's side (for the mirror, its
# output side) against the other. The kit's delvto raises a PMOS current and lowers an NMOS
# current, so a positive shift of a pair device or of a sink adds current into its node.
GROUP_SIDES = {
    "pair": (("x1.xm3", "x1.xm4"), ("x1.xm2", "x1.xm5")),
    "sinks": (("x1.xm7",), ("x1.xm6",)),
    "mirror": (("x1.xm11",), ("x1.xm10",)),
}
TAIL = "x1.xm1"
LATCH_PAIR = ("xm1", "xm2")

INTEGRATION_S = 1e-6     # one integration, one clock of the controller
SEARCH_S = 24e-6         # six bits of four clocks; slower noise acts as offset
POPULATION = 100_000
POPULATION_SEED = 1


# SWEEP DECK

def sweep_offsets(text):
    """{label: offset in mV} from the echo lines of model_sweep.sp; the codes of SWEEP_CODES
    and CHECK_CODE come back by code."""
    found = {}
    for line in text.splitlines():
        line_found = OFFSET.match(line)
        if line_found:
            try:
                found[line_found.group(1)] = float(line_found.group(2))
            except ValueError:
                raise RecordError(f"unreadable offset line {line.strip()!r}") from None
    labels = {f"vcode{bit}": 1 << bit for bit in range(equations.BITS - 1)}
    labels |= {f"vcode{equations.BITS - 1}": equations.MID_CODE, "code0": 0, "code31": 31, "code63": 63,
               f"code{parameters.CHECK_CODE}": parameters.CHECK_CODE, "half": "half"}
    missing = [label for label in [*labels, "code32"] if label not in found]
    if missing:
        raise RecordError(f"model_sweep printed no offset at {missing[0]}")
    offsets = {labels[label]: found[label] for label in labels}
    if abs(found["code32"] - offsets[equations.MID_CODE]) > 0.01:
        raise RecordError("model_sweep read two different offsets at code 32")
    offsets["half"] -= found["code32"]
    return offsets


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
    side_one, side_two = (sum(values["gm"] for _, values in side) for side in pair)
    tail = members(TAIL)
    gm_tail = sum(values["gm"] for _, values in tail)
    split = (side_one - side_two) / (side_one + side_two)
    ratios.append(gm_tail * split / gmb)
    spreads.append(sum(values["gm"] * values["delvto"] for _, values in tail) / gm_tail * 1e3)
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


# DECISION DECK

def ramp_threshold(text):
    """Middle of the last 2 mV step that left cmp low and the first that set it."""
    points = []
    for line in text.splitlines():
        found = RAMP.match(line)
        if found:
            try:
                points.append((float(found.group(2)), float(found.group(3))))
            except ValueError:
                raise RecordError(f"unreadable ramp line {line.strip()!r}") from None
    if len(points) < 3:
        raise RecordError("model_decision printed fewer than three ramp decisions")
    levels = np.array([level for level, _ in points])
    high = np.array([flag > 0.5 for _, flag in points])
    if np.any(np.diff(levels) <= 0):
        raise RecordError("the forced ramp on ota_out does not rise")
    if high[0] or not high[-1]:
        raise RecordError(f"the latch threshold lies outside the ramp of {levels[0]:.1f} to {levels[-1]:.1f} mV")
    first = int(np.argmax(high))
    if not np.all(high[first:]):
        raise RecordError("cmp fell again higher up the ramp")
    return float((levels[first - 1] + levels[first]) / 2)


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
        raise RecordError("model_decision printed no offset at 0 and 70 C")
    return [found["0"], found["70"]]


def decision_deck(told, trial, following):
    deck = model_deck(told, "model_decision")
    return deck.replace("\n.include drosa_held.spice\n",
                        f"\n.include drosa_held.spice\n.param trial_code={trial} next_code={following}\n", 1)


# MEASUREMENTS

def measure(told):
    """Run the three decks and gather the parameter record."""
    folder = Path(told["dir"])
    header = Path(told["header"]).read_text()
    slopes = kit_slopes(header)

    text = run(model_deck(told), "model_sweep", folder)
    offsets = sweep_offsets(text)
    devices = device_dump((folder / "devices_model.txt").read_text(), folder / "devices_model.txt",
                          ("delvto", "gm", "gmbs", "w", "l", "m"))
    ratios, spreads, sigmas, gmb = groups(devices, folder / "netlist_model.txt", ROOT / SCHEMATIC, slopes)
    record = {
        "corner": told["corner"],
        "seed": int(told["seed"] or 0),
        "temperature_c": float(told["temp"]),
        "sweep_offsets_mv": [offsets[code] for code in parameters.SWEEP_CODES],
        "check_offset_mv": offsets[parameters.CHECK_CODE],
        "half_step_mv": offsets["half"],
        "group_ratios": ratios,
        "group_spreads_mv": spreads,
        "group_sigmas_mv": sigmas,
        "pair_gmb_s": gmb,
        "latch_sigma_mv": latch_sigma(devices, slopes),
        "latch_spread_mv": latch_spread(devices),
    }

    # decision terms and drift at the code that the model holds
    zero, weights, curve = equations.fit_transfer(parameters.SWEEP_CODES, record["sweep_offsets_mv"])
    linear = equations.code_offsets(zero, weights)
    table = equations.bend(linear, curve)
    trial = int(equations.search(linear, record["half_step_mv"], bend_per_mv=curve))
    following = trial + 1 if trial < equations.CODES - 1 else trial - 1
    text = run(decision_deck(told, trial, following), "model_decision", folder)
    ends = log_values(text, ("trial_end_mv", "next_end_mv"))
    gain = equations.integration_gain(ends["trial_end_mv"], ends["next_end_mv"], table[trial], table[following])
    if gain <= 0:
        raise RecordError(f"the integration gain came out at {gain:.3g}")
    record["integration_gain"] = gain
    record["reset_mv"] = equations.reset_error(ends["trial_end_mv"], gain, table[trial], record["half_step_mv"])
    record["latch_threshold_mv"] = ramp_threshold(text)
    record["drift_code"] = trial
    record["drift_offsets_mv"] = drift_offsets(text)
    band = noise_sigma(folder / "noise_input.txt")
    reset = equations.reset_noise(gain, gmb, INTEGRATION_S, 273.15 + record["temperature_c"]) * 1e3
    record["noise_mv"] = float(np.hypot(band, reset))

    text = run(transistor_deck(told), "calibration", folder)
    values = log_values(text, ("residual_offset_mv", "offset_untrimmed_mv", "trim_code"))
    record["transistor_code"] = int(round(values["trim_code"]))
    record["transistor_residual_mv"] = values["residual_offset_mv"]
    record["transistor_untrimmed_mv"] = values["offset_untrimmed_mv"]
    transistor = device_dump((folder / "devices_transistor.txt").read_text(),
                             folder / "devices_transistor.txt", ("delvto",))
    worst, _ = threshold_check(devices, transistor)
    record["threshold_check_uv"] = worst * 1e6
    return record


# FIGURES

def figures(record):
    """Every figure of the model from one parameter record."""
    zero, weights, curve = equations.fit_transfer(parameters.SWEEP_CODES, record["sweep_offsets_mv"])
    linear = equations.code_offsets(zero, weights)
    table = equations.bend(linear, curve)
    step = equations.trim_step(table)
    latch = equations.latch_term(record["latch_threshold_mv"], record["reset_mv"], record["integration_gain"])

    # noise off, against the transistors on the same draw
    code = int(equations.search(linear, record["half_step_mv"], latch, bend_per_mv=curve))
    model_residual = float(equations.residual(linear, code, bend_per_mv=curve))
    agreement = abs(model_residual - record["transistor_residual_mv"]) / step

    # drift with the code held
    cold, hot = record["drift_offsets_mv"]
    drift = (hot - cold) / 70.0 * 1e3

    # population with the noise on, around what the group draws leave
    group_terms = list(zip(record["group_ratios"], record["group_spreads_mv"]))
    explained = equations.offset_before_trim(group_terms)
    sigma = equations.offset_sigma(list(zip(record["group_ratios"], record["group_sigmas_mv"])))
    gain = record["integration_gain"]
    latch_mean = equations.latch_term(record["latch_threshold_mv"] - record["latch_spread_mv"],
                                      record["reset_mv"], gain)
    residuals = equations.population(linear - explained, curve, record["half_step_mv"], sigma,
                                     latch_mean, record["latch_sigma_mv"] / gain,
                                     record["noise_mv"], POPULATION, POPULATION_SEED)

    fit_error = abs(table[parameters.CHECK_CODE] - record["check_offset_mv"])
    values = {
        "agreement_lsb": agreement,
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
        "integration_gain": gain,
        "latch_threshold_mv": record["latch_threshold_mv"],
        "reset_mv": record["reset_mv"],
        "decision_term_mv": latch,
        "noise_uv": record["noise_mv"] * 1e3,
        "fit_error_uv": fit_error * 1e3,
        "drift_code": record["drift_code"],
        "vth_check_uv": record["threshold_check_uv"],
    }
    for name, (ratio, spread) in zip(parameters.GROUPS, group_terms):
        values[f"offset_{name}_mv"] = equations.group_offset(ratio, spread)
    return values, residuals


def offset_groups(told):
    """Offset at code 32 and each group's part of it, from the sweep deck alone."""
    folder = Path(told["dir"])
    slopes = kit_slopes(Path(told["header"]).read_text())
    offsets = sweep_offsets(run(model_deck(told), "model_sweep", folder))
    devices = device_dump((folder / "devices_model.txt").read_text(), folder / "devices_model.txt",
                          ("delvto", "gm", "gmbs", "w", "l", "m"))
    ratios, spreads, sigmas, _ = groups(devices, folder / "netlist_model.txt", ROOT / SCHEMATIC, slopes)
    values = {"offset_code32_mv": offsets[equations.MID_CODE],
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
    args = parser.parse_args(argv)
    try:
        if args.offset_only:
            values = offset_groups(signoff_environment())
        else:
            if args.record:
                record = parameters.read(args.record)
            else:
                told = signoff_environment()
                record = measure(told)
                parameters.write(record, Path(told["dir"]) / "model_parameters.json")
            values, residuals = figures(record)
            if not args.record:
                np.savetxt(Path(told["dir"]) / "population.txt", residuals, fmt="%.5f")
    except (RecordError, SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
