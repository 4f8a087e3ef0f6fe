import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import cputime

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"

NUM_CORES = 2
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("results", "logs", "objects", "reports")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# a slack this large means no path was timed
SLACK_LIMIT_NS = 1000.0


class FlowError(RuntimeError):
    pass


# parsing

def parse_figure(text, name):
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{name}: {len(matches)} lines in the report, expected one")
    try:
        value = float(matches[0])
    except ValueError:
        raise FlowError(f"{name}: unparsed value {matches[0]!r}") from None
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FlowError(f"{name}: {matches[0]} ns, no timed path")
    return value


def parse_figure_count(text, name):
    matches = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{name}: {len(matches)} lines in the report, expected one")
    return int(matches[0])


def read_slacks(text):
    """Setup and hold slack in ns from one corner's timing log."""
    # a port or clock that the SDC names but the layout lacks only warns, and drops its constraint
    complaints = [line for line in text.splitlines() if re.match(r"\s*(\[(WARNING|ERROR) (STA|ODB|ORD)|Error)", line)]
    if complaints:
        raise FlowError("timing log: " + "; ".join(complaints[:3]))
    if parse_figure_count(text, "clocks") != 2:
        raise FlowError("timing log: the SDC did not give both clocks")
    return parse_figure(text, "setup_slack_ns"), parse_figure(text, "hold_slack_ns")


def read_violations(text):
    """Detailed-route violations from the flow's route metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"route metrics: {ROUTE_METRIC} is {count!r}")
    return count


def parse_make_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("flow variables not printed: " + ", ".join(missing))
    return values


# running

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    return Path(home)


def make_command(work, *targets):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}", *targets]


def run_logged(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def run_flow(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    started = time.monotonic()
    run_logged(make_command(work), work / "flow.log")
    minutes = (time.monotonic() - started) / 60

    names = ("RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    printed = subprocess.run(make_command(work, *(f"print-{name}" for name in names)),
                             capture_output=True, text=True)
    if printed.returncode != 0:
        raise FlowError("the flow's variables could not be printed")
    return parse_make_variables(printed.stdout, names), minutes


def corner_slack(work, variables, corner):
    liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
    if len(liberty) != 1:
        raise FlowError(f"{corner}: expected one Liberty file, got {liberty}")
    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=liberty[0], FLOW_SDC=str(SDC))
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(SLACK_SCRIPT)]
    text = run_logged(command, work / f"slack_{corner}.log", env=env)
    return min(read_slacks(text))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m lorgyrotank.flow", file=sys.stderr)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        variables, minutes = run_flow(work)
        metrics = Path(variables["LOG_DIR"]) / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError("the flow wrote no detailed-route metrics")
        violations = read_violations(metrics.read_text())
        slacks = {corner: corner_slack(work, variables, corner) for corner in CORNERS}
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    print(f"route_violations = {violations}")
    print(f"flow: {minutes:.1f} min on {NUM_CORES} cores", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(cputime.timed(main))
