import json
import math
import os

from measure.record import RecordError
from model.equations import CODES

SWEEP_CODES = (32, 0, 1, 2, 4, 8, 16, 31, 63)
CHECK_CODE = 21

# Every parameter, its shape, and the deck or run that measures it
FIELDS = {
    "corner": (str, "signoff"),
    "seed": (int, "signoff, 0 for the nominal run"),
    "temperature_c": (float, "signoff"),
    "sweep_offsets_mv": (len(SWEEP_CODES), "model_sweep.sp, op at each of SWEEP_CODES"),
    "check_offset_mv": (float, "model_sweep.sp, op at CHECK_CODE"),
    "drift_code": (int, "model_decision.sp, the code that the model holds"),
    "drift_offsets_mv": (2, "model_decision.sp, op at drift_code, 0 and 70 C"),
    "half_step_mv": (float, "model_sweep.sp, op at code 32 with the half unit in"),
    "group_ratios": (4, "model_sweep.sp, show gm gmbs at code 32"),
    "group_spreads_mv": (4, "model_sweep.sp, show delvto"),
    "group_sigmas_mv": (4, "model_sweep.sp, show w l with the kit's mismatch slopes"),
    "pair_gmb_s": (float, "model_sweep.sp, show gmbs"),
    "noise_mv": (float, "model_sweep.sp, noise at code 32"),
    "integration_gain": (float, "model_decision.sp, two integrations"),
    "reset_mv": (float, "model_decision.sp, two integrations, ota_out - vref at zero offset"),
    "latch_threshold_mv": (float, "model_decision.sp, ramp on ota_out through 300 kohm"),
    "latch_sigma_mv": (float, "model_sweep.sp, show w l of the latch pair with the kit's slope"),
    "latch_spread_mv": (float, "model_sweep.sp, show delvto of the latch pair"),
    "transistor_code": (int, "calibration.sp, held code"),
    "transistor_residual_mv": (float, "calibration.sp, residual_offset_mv"),
    "transistor_untrimmed_mv": (float, "calibration.sp, offset_untrimmed_mv"),
    "threshold_check_uv": (float, "delvto of calibration.sp against model_sweep.sp"),
}
GROUPS = ("pair", "sinks", "mirror", "tail")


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
            good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        else:
            good = (isinstance(value, list) and len(value) == kind
                    and all(isinstance(item, (int, float)) and not isinstance(item, bool)
                            and math.isfinite(item) for item in value))
        if not good:
            raise RecordError(f"the parameter record holds a garbled {name}: {value!r}")
    for name in ("drift_code", "transistor_code"):
        if not 0 <= record[name] < CODES:
            raise RecordError(f"{name} must be a code from 0 to {CODES - 1}, got {record[name]}")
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
