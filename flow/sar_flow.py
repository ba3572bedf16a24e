import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"ss": "SLOW_LIB_FILES", "ff": "FAST_LIB_FILES"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(RuntimeError):
    pass


def read_figures(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"unreadable figure: {line.strip()}")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"figures missing: {', '.join(missing)}")
    return values


def route_violations(metrics_file):
    metrics = json.loads(Path(metrics_file).read_text())
    try:
        return int(metrics["detailedroute__route__drc_errors"])
    except (KeyError, TypeError, ValueError):
        raise FlowError(f"{metrics_file}: no count of routing violations") from None


def flow_make(work, *targets, log=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", f"SAR_ROOT={ROOT}", "NUM_CORES=1", *targets]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if log:
        Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-30:])
        raise FlowError(f"make {' '.join(targets)} failed\n{tail}")
    return result.stdout


def flow_variables(work, names):
    text = flow_make(work, *[f"print-{name}" for name in names])
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables missing: {', '.join(missing)}")
    return values


def corner_slack(results, library):
    environment = dict(os.environ, SAR_LIB=library, SAR_ODB=str(results / "6_final.odb"),
                       SAR_SPEF=str(results / "6_final.spef"),
                       SAR_SDC=str(ROOT / "flow/sar_ctrl.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow/timing.tcl")],
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    if result.returncode != 0:
        raise FlowError(f"timing on {library} failed\n{result.stdout[-2000:]}")
    return read_figures(result.stdout, ["setup_slack_ns", "hold_slack_ns"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    args = parser.parse_args()

    work = Path(args.work).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        flow_make(work, "finish", log=work / "flow.log")
        variables = flow_variables(work, ["RESULTS_DIR", "LOG_DIR", *CORNERS.values()])
        violations = route_violations(Path(variables["LOG_DIR"]) / "5_2_route.json")
        results = Path(variables["RESULTS_DIR"])
        slack = {corner: corner_slack(results, variables[key]) for corner, key in CORNERS.items()}
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1

    # FIGURES
    print(f"route_violations = {violations}")
    for corner, figures in slack.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
