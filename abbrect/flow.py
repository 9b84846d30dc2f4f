import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "flow" / "run.sh"
DESIGN_PATH = Path("sky130hd/tune_search/base")
CORNER_LIBRARIES = {"slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TIMEOUT_S = 600  # the flow takes about a minute on two cores


class FlowError(Exception):
    pass


def run_flow(folder):
    log = folder / "flow.log"
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    with open(log, "w") as out:
        process = subprocess.Popen([str(RUNNER)], cwd=ROOT, env=env, stdout=out,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow ran past {TIMEOUT_S} s, see {log}")
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"flow failed with exit code {code}, see {log}")


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"can't read {path}: {error}")


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path} has no number under {key}")
    # OpenSTA reports a slack of 1e30 where no path is constrained.
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{key} in {path} is {value}, so no path was timed")
    return value


def check_corners(log):
    read = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", read_text(log), re.MULTILINE))
    found = {corner: Path(library).name for corner, library in read.items()}
    if found != CORNER_LIBRARIES:
        raise FlowError(f"{log} timed the corners {found}, not {CORNER_LIBRARIES}")


def routing_violations(logs, reports):
    count = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^violation type:", read_text(reports / "5_route_drc.rpt"), re.MULTILINE))
    if count != listed:
        raise FlowError(f"the router counted {count} violations, but 5_route_drc.rpt lists {listed}")
    return int(count)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logs = folder / "logs" / DESIGN_PATH
    reports = folder / "reports" / DESIGN_PATH
    try:
        run_flow(folder)
        check_corners(logs / "6_report.log")
        setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
        hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
        violations = routing_violations(logs, reports)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
