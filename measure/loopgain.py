import argparse
import sys

import numpy as np

from measure.record import RecordError, load_columns, record_path


# RECORD
# One row a frequency: f, then real and imaginary parts of v(a) and v(b) with the voltage
# injected, and of i(vinj) with the current injected. Node a is the driver's side of the
# break, b the load's, and vinj is the 0 V source from b to a.
COLUMNS = 7


def read_record(path):
    data = load_columns(path, COLUMNS, least_rows=4)
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise RecordError(f"{path}: frequencies must be positive")
    v_a = data[:, 1] + 1j * data[:, 2]
    v_b = data[:, 3] + 1j * data[:, 4]
    i_inj = data[:, 5] + 1j * data[:, 6]
    return frequency, v_a, v_b, i_inj


# LOOP GAIN
def loop_gain(v_a, v_b, i_inj):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv is the voltage ratio -v(a)/v(b) under voltage injection. Under current injection a
    unit current enters node a, -i(vinj) of it flows on into the load and the rest into the
    driver, and Ti is the ratio of the driver's share to the load's.
    """
    ratio_v = -v_a / v_b
    into_load = -i_inj
    ratio_i = (1 - into_load) / into_load
    return (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)


def margins(frequency, gain):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees."""
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if np.cos(np.radians(phase_deg[0])) <= 0:
        raise RecordError("loop gain at the lowest frequency is not negative feedback")
    below = np.nonzero(magnitude_db < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise RecordError("loop gain does not cross 0 dB inside the sweep")
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    share = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
    ugf = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at_ugf = phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
    phase_at_ugf -= 360 * np.round(phase_deg[0] / 360)
    return magnitude_db[0], ugf, 180 + phase_at_ugf


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain by double injection")
    parser.add_argument("record", nargs="?", default="loop_injection.txt",
                        help="record, relative to $SIGNOFF_DIR when that is set")
    args = parser.parse_args(argv)

    path = record_path(args.record)
    try:
        frequency, v_a, v_b, i_inj = read_record(path)
        dc_gain, ugf, phase_margin = margins(frequency, loop_gain(v_a, v_b, i_inj))
    except RecordError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    print(f"dc_gain_db = {dc_gain:.2f}")
    print(f"ugf_mhz = {ugf / 1e6:.4f}")
    print(f"phase_margin_deg = {phase_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
