import argparse
import sys

import numpy as np

from doc.plots.common import figure, save
from measure import loopgain
from measure.record import RecordError


def response(path):
    frequency, v_a, v_b, i_inj = loopgain.read_record(path)
    gain = loopgain.loop_gain(v_a, v_b, i_inj)
    return frequency, gain, loopgain.margins(frequency, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain and phase of the follower, schematic against extracted")
    parser.add_argument("schematic", help="loop_injection.txt of the run on the schematic")
    parser.add_argument("extracted", help="loop_injection.txt of the run on the extracted core")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    try:
        views = [("schematic", *response(args.schematic)), ("extracted core", *response(args.extracted))]
    except RecordError as error:
        print(f"plot loop: {error}", file=sys.stderr)
        return 1

    plot, (magnitude, phase) = figure(rows=2, height_in=4.4)
    for (name, frequency, gain, (dc_gain, ugf, margin)), style in zip(views, ["--", "-"]):
        label = f"{name}: {dc_gain:.1f} dB, {ugf / 1e6:.2f} MHz, {margin:.1f} deg"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style)
    magnitude.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_ylim(-360, 10)
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_ylim(-60, 80)
    phase.set_xlim(10, 1e8)
    magnitude.legend(loc="lower left")
    magnitude.set_title(f"Follower loop gain at {args.corner}, 2 pF load", fontsize=9)
    save(plot, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
