"""freq_counter through the stock OpenROAD flow on sky130hd, then its slack and routing violations."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
CORNERS = ("slow", "fast")
DESIGN = "sky130hd/freq_counter/base"
ROUTE_KEY = "detailedroute__route__drc_errors"
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def run_flow(work):
    """The stock flow from synthesis to the final database, in a fresh work folder."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    with open(work / "flow.log", "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def parse_slack(text):
    """Setup and hold slack in ns at each corner, from slack.tcl's 'slack CORNER SETUP HOLD' lines."""
    slack = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) (\S+) (\S+)", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line}")
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FlowError(f"unreadable slack line: {line}")
        # OpenSTA gives an unconstrained design a slack of about 1e30 s
        if not all(math.isfinite(value) and abs(value) < UNCONSTRAINED_NS for value in (setup, hold)):
            raise FlowError(f"no finite slack: {line}")
        if match.group(1) in slack:
            raise FlowError(f"corner {match.group(1)} reported twice")
        slack[match.group(1)] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FlowError(f"no slack at {', '.join(missing)}")
    return slack


def route_violations(metrics_path):
    """Detailed routing's last violation count, from its metrics file."""
    try:
        metrics = json.loads(pathlib.Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"no routing metrics: {error}")
    value = metrics.get(ROUTE_KEY)
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{metrics_path}: {ROUTE_KEY} is {value!r}")
    return value


def timing(work):
    results = work / "results" / DESIGN
    env = dict(os.environ, RESULTS_DIR=str(results), SDC_FILE=str(ROOT / "flow" / "constraint.sdc"))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(SLACK_SCRIPT)],
                            capture_output=True, text=True, env=env)
    (work / "slack.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError("slack.tcl failed:\n" + result.stderr[-2000:])
    return parse_slack(result.stdout)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs"
    try:
        run_flow(work)
        slack = timing(work)
        violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
    except (FlowError, OSError) as error:
        log(f"flow: {error}")
        return 1

    for corner, (setup, hold) in slack.items():
        log(f"flow: {corner} setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
