# ------------------------------------------------------------------------------
# ctrl_flow.py  swale_ctrl through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "swale_ctrl" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "swale_ctrl"
CORNERS = ("slow", "fast")
CORES = 2
TIMEOUT_S = 1800

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SLACK_LINE = re.compile(r"^(\S+)\s+(setup|hold)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")


class FlowError(RuntimeError):
    pass


# ==============================================================================
# Report readers
# ==============================================================================

def read_slacks(text):
    """{(corner, check): (ns, role, endpoint)}, the worst path group of each, from corner_slack.tcl's report."""
    worst = {}
    for count, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"line {count}: '{line.strip()}' is no slack line")
        corner, check, value, role, endpoint = match.groups()
        if not NUMBER.fullmatch(value):
            raise FlowError(f"line {count}: '{value}' is not a number")
        slack = float(value)
        if (corner, check) not in worst or slack < worst[corner, check][0]:
            worst[corner, check] = (slack, role, endpoint)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in worst:
                raise FlowError(f"no {check} slack for corner {corner}")
    return worst


def read_violations(text):
    """Violations left after the last iteration of detailed routing."""
    if "Complete detail routing" not in text:
        raise FlowError("detailed routing did not complete")
    found = [match[1] for match in map(VIOLATIONS_LINE.search, text.splitlines()) if match]
    if not found:
        raise FlowError("no 'Number of violations' line")
    if not found[-1].isdigit():
        raise FlowError(f"'{found[-1]}' is not a violation count")
    return int(found[-1])


# ==============================================================================
# Flow
# ==============================================================================

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "ctrl_flow"


def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {flow_home}")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Fresh work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", str(logs / "6_report.log")]
    environment = os.environ | {"FLOW_HOME": str(flow_home), "OMP_NUM_THREADS": "1"}
    log = work / "flow.log"
    with log.open("w") as output:
        try:
            done = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran over {TIMEOUT_S} s; see {log}")
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}; see {log}")
    return logs, work / "reports" / PLATFORM / DESIGN / "base"


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} does not exist")
    return path.read_text()


def main():
    work = work_folder()
    try:
        logs, reports = run_flow(work)
        slack_report = reports / "6_corner_slack.rpt"
        route_log = logs / "5_2_route.log"
        try:
            slacks = read_slacks(read_file(slack_report))
        except FlowError as error:
            raise FlowError(f"{slack_report}: {error}")
        try:
            violations = read_violations(read_file(route_log))
        except FlowError as error:
            raise FlowError(f"{route_log}: {error}")
    except FlowError as error:
        sys.exit(f"ctrl_flow: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ctrl_flow: {usage.ru_utime:.0f} s user and {usage.ru_stime:.0f} s system CPU time, in {work}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            slack, role, endpoint = slacks[corner, check]
            print(f"ctrl_flow: worst {check} at {corner} is {role.replace('_', ' ')} at {endpoint}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check][0]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
