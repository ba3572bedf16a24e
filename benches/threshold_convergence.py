import argparse
import re
import sys
from pathlib import Path

from measure.record import RecordError

FACTOR = 10
OPTIONS = ("reltol", "vntol", "abstol")
STEP = "decide_step"
LIMIT_STEPS = 0.01
STEP_FIGURE = "trim_step.trim_step_ends_mv"
TIGHT = "_tight"
LOGS = ("run.log", "command.log")
SAME = "replay_trial_code"     # a model threshold replays one decision, which both runs must share
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# TIGHT TOLERANCES

def tighten(text, factor=FACTOR):
    """The tolerance file with reltol, vntol, abstol and the largest step each divided by
    factor. Each must be set exactly once, as a plain number."""
    for name in OPTIONS + (STEP,):
        directive = r"\.csparam" if name == STEP else r"\.options?"
        pattern = re.compile(rf"(?im)^({directive}\b.*?\b{name}\s*=\s*)(\S+)")
        found = pattern.findall(text)
        if len(found) != 1:
            raise RecordError(f"expected {name} set once, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0][1]):
            raise RecordError(f"{name} = {found[0][1]} is not a plain number")
        value = float(found[0][1]) / factor
        text = pattern.sub(lambda match: f"{match.group(1)}{value:.6g}", text)
    return text


# THRESHOLDS

def figure(folder, name):
    """The last value printed as 'name = number' in a run's log (run.log of a deck,
    command.log of a command); a missing or garbled one fails."""
    logs = [Path(folder) / log for log in LOGS if (Path(folder) / log).is_file()]
    if not logs:
        raise RecordError(f"{folder}: no {' or '.join(LOGS)}")
    log = logs[0]
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S*)\s*$", log.read_text())
    if not found:
        raise RecordError(f"{log}: no value of {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise RecordError(f"{log}: {name} = {found[-1]!r} is not a number")
    return float(found[-1])


def split_figure(text):
    bench, dot, name = text.partition(".")
    if not dot or not bench or not name:
        raise RecordError(f"{text}: expected BENCH.FIGURE")
    return bench, name


def runs(folder, corner):
    """Names of a bench's run folders at one corner, nominal and seeds, in seed order."""
    found = [path.name for path in Path(folder).glob(f"{corner}*")
             if re.fullmatch(rf"{re.escape(corner)}(_sample_\d+)?", path.name)]
    if not found:
        raise RecordError(f"{folder}: no run at {corner}")
    return sorted(found, key=lambda name: int(name.rpartition("_")[2]) if "_sample_" in name else 0)


def same_decision(chosen_folder, tight_folder):
    """Where a run names the decision that it replays, the tight run must replay the same."""
    try:
        chosen = figure(chosen_folder, SAME)
    except RecordError:
        return
    tight = figure(tight_folder, SAME)
    if tight != chosen:
        raise RecordError(f"{tight_folder}: replays trial code {tight:g}, not {chosen:g}")


def compare(out, thresholds, corners):
    """One row for each threshold figure and run: the threshold at the chosen tolerances, at
    the tight ones, the mean trim step of the same run and the difference in steps. A
    threshold THRESHOLD:STEP takes its step from the figure STEP in place of the trim_step
    bench's."""
    spec = Path(out) / "spec"
    rows = []
    for threshold in thresholds:
        threshold, _, step_figure = threshold.partition(":")
        bench, name = split_figure(threshold)
        step_bench, step_name = split_figure(step_figure or STEP_FIGURE)
        for corner in corners:
            for run in runs(spec / bench, corner):
                chosen = figure(spec / bench / run, name)
                tight = figure(spec / f"{bench}{TIGHT}" / run, name)
                same_decision(spec / bench / run, spec / f"{bench}{TIGHT}" / run)
                step = figure(spec / step_bench / run, step_name)
                if step <= 0:
                    raise RecordError(f"{run}: trim step {step} mV is not positive")
                rows.append({"figure": threshold, "run": run, "chosen_mv": chosen,
                             "tight_mv": tight, "step_mv": step,
                             "difference_steps": (tight - chosen) / step})
    return rows


def report(rows):
    lines = [f"{'figure':36} {'run':18} {'chosen mV':>12} {'tight mV':>12} {'step mV':>9} "
             f"{'steps':>9}"]
    for row in rows:
        lines.append(f"{row['figure']:36} {row['run']:18} {row['chosen_mv']:12.6f} "
                     f"{row['tight_mv']:12.6f} {row['step_mv']:9.4f} {row['difference_steps']:+9.5f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="threshold_convergence")
    commands = parser.add_subparsers(dest="command", required=True)
    tight = commands.add_parser("tighten", help="write the tolerance file ten times tighter")
    tight.add_argument("source")
    tight.add_argument("target")
    check = commands.add_parser("compare", help="compare the thresholds of a run folder")
    check.add_argument("out", help="--out folder of signoff sim")
    check.add_argument("thresholds", nargs="+",
                       help="BENCH.FIGURE or BENCH.FIGURE:STEPBENCH.STEPFIGURE; BENCH_tight holds the tight run")
    check.add_argument("--corners", required=True, help="comma-separated, e.g. ss_cold,ff_hot")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tighten":
            text = tighten(Path(arguments.source).read_text())
            Path(arguments.target).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.target).write_text(text)
            return 0
        corners = [corner for corner in arguments.corners.split(",") if corner]
        if not corners:
            raise RecordError("no corners given")
        rows = compare(arguments.out, arguments.thresholds, corners)
    except (RecordError, OSError) as error:
        print(f"threshold_convergence: {error}", file=sys.stderr)
        return 1

    print(report(rows))
    apart = [row for row in rows if not abs(row["difference_steps"]) <= LIMIT_STEPS]
    for row in apart:
        print(f"{row['figure']} at {row['run']} moves {row['difference_steps']:+.5f} step, "
              f"more than {LIMIT_STEPS}", file=sys.stderr)
    return 1 if apart else 0


if __name__ == "__main__":
    sys.exit(main())
