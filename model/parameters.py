import json
import math
import os

from measure.record import RecordError
from model.equations import BITS, CODES

SWEEP_CODES = (32, 0, 1, 2, 4, 8, 16, 31, 63)
CHECK_CODE = 21

# Every parameter, its shape, and the deck or run that measures it
FIELDS = {
    "corner": (str, "signoff"),
    "seed": (int, "signoff, 0 for the nominal run"),
    "temperature_c": (float, "signoff"),
    "sweep_offsets_mv": (len(SWEEP_CODES), "model_sweep.sp, op at each of SWEEP_CODES"),
    "check_offset_mv": (float, "model_sweep.sp, op at CHECK_CODE"),
    "half_step_mv": (float, "model_sweep.sp, op at code 32 with the half unit in and out"),
    "code_offsets_mv": ("codes", "model_sweep.sp, op at each code that the search visits, half unit out and in"),
    "drift_code": (int, "model_sweep.sp, the code that the model holds"),
    "drift_offsets_mv": (2, "model_sweep.sp, op at drift_code, 0 and 70 C"),
    "group_ratios": (4, "model_sweep.sp, show gm gmbs at code 32"),
    "group_spreads_mv": (4, "model_sweep.sp, show delvto"),
    "group_sigmas_mv": (4, "model_sweep.sp, show w l with the kit's mismatch slopes"),
    "pair_gmb_s": (float, "model_sweep.sp, show gmbs"),
    "noise_mv": (float, "model_sweep.sp, noise at code 32"),
    "replay_bit": (int, "model_threshold.sp, the bit whose decision it replays"),
    "replay_previous_code": (int, "model_threshold.sp, the code before that bit's trial"),
    "threshold_offset_mv": (float, "model_threshold.sp, series offset at which cmp flips"),
    "threshold_level_mv": (float, "model_threshold.sp, ota_out - vref before lclk at the threshold"),
    "integration_gain": (float, "model_threshold.sp, change of that level per mV of input"),
    "latch_sigma_mv": (float, "model_sweep.sp, show w l of the latch pair with the kit's slope"),
    "latch_spread_mv": (float, "model_sweep.sp, show delvto of the latch pair"),
    "transistor_code": (int, "calibration.sp, held code"),
    "transistor_residual_mv": (float, "calibration.sp, residual_offset_mv"),
    "transistor_untrimmed_mv": (float, "calibration.sp, offset_untrimmed_mv"),
    "transistor_levels_mv": (BITS, "calibration.sp, ota_out - vref before lclk at each decision"),
    "threshold_check_uv": (float, "delvto of calibration.sp against every run of the model's decks"),
}
GROUPS = ("pair", "sinks", "mirror", "tail")


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check(record):
    """A parameter record with every field, each of its shape and finite; anything else fails."""
    if not isinstance(record, dict):
        raise RecordError("the parameter record is not a table")
    missing = [name for name in FIELDS if name not in record]
    if missing:
        raise RecordError(f"the parameter record lacks {missing[0]} ({FIELDS[missing[0]][1]})")
    extra = [name for name in record if name not in FIELDS]
    if extra:
        raise RecordError(f"the parameter record has an unknown field {extra[0]}")
    for name, (kind, _) in FIELDS.items():
        value = record[name]
        if kind is str:
            good = isinstance(value, str) and value
        elif kind is int:
            good = isinstance(value, int) and not isinstance(value, bool)
        elif kind is float:
            good = finite(value)
        elif kind == "codes":
            good = isinstance(value, dict) and value and all(
                isinstance(key, str) and key.isdigit() and int(key) < CODES
                and isinstance(pair, list) and len(pair) == 2 and all(map(finite, pair))
                for key, pair in value.items())
        else:
            good = isinstance(value, list) and len(value) == kind and all(map(finite, value))
        if not good:
            raise RecordError(f"the parameter record holds a garbled {name}: {value!r}")
    for name in ("drift_code", "transistor_code", "replay_previous_code"):
        if not 0 <= record[name] < CODES:
            raise RecordError(f"{name} must be a code from 0 to {CODES - 1}, got {record[name]}")
    if not 0 <= record["replay_bit"] < BITS:
        raise RecordError(f"replay_bit must be a bit from 0 to {BITS - 1}, got {record['replay_bit']}")
    if record["integration_gain"] <= 0:
        raise RecordError(f"integration_gain must be positive, got {record['integration_gain']}")
    for name in ("group_sigmas_mv", "noise_mv", "latch_sigma_mv", "pair_gmb_s"):
        values = record[name] if isinstance(record[name], list) else [record[name]]
        if any(value < 0 for value in values):
            raise RecordError(f"{name} must not be negative")
    return record


def write(record, path):
    check(record)
    with open(path, "w") as file:
        json.dump(record, file, indent=1)
        file.write("\n")


def read(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no parameter record")
    try:
        with open(path) as file:
            record = json.load(file)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: unreadable parameter record ({error})") from None
    return check(record)
