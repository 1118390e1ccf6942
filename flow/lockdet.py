"""The lock detector through the stock OpenROAD flow on sky130hd, and the figures that judge it."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/lockdet/config.mk"
WORK = ROOT / "build/flow"
PLACE = Path("sky130hd/lockdet/base")
MINUTES = 30
CORES = 2

# metric file and key of each printed figure; the timing keys are the worst over both corners
FIGURES = {
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
}


class FlowError(Exception):
    pass


def figures(logs):
    """The three figures from the flow's metric files in logs; a missing file, key or number is an error."""
    found = {}
    for name, (file, key) in FIGURES.items():
        path = Path(logs) / file
        try:
            metrics = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise FlowError(f"{path}: {error}") from error
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise FlowError(f"{path}: no number under {key}")
        found[name] = value
    if found["route_violations"] != int(found["route_violations"]):
        raise FlowError(f"route violations read {found['route_violations']}, not a count")
    return found


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # every run starts clean, so that a changed constraint or configuration is never skipped
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / part / PLACE, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"]
    log = WORK / "lockdet_flow.log"
    with log.open("w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"make: {error}") from error
    if done.returncode:
        raise FlowError(f"the flow exited with {done.returncode}; see {log}")


def main():
    try:
        if "--report-only" not in sys.argv[1:]:
            run_flow()
        for name, value in figures(WORK / "logs" / PLACE).items():
            print(f"{name} = {value:.6g}", flush=True)
    except FlowError as error:
        sys.exit(f"lockdet_flow: {error}")


if __name__ == "__main__":
    main()
