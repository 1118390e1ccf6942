"""The lock detector through the stock OpenROAD flow on sky130hd, and the figures that judge it."""

import json
import os
import re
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
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
VIEWS = ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
SLACK = re.compile(r"^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)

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


def pulse_width_slack(text):
    """The slack of the worst minimum pulse width check from OpenSTA's report_check_types -min_pulse_width -verbose."""
    if "Check: sequential_clock_pulse_width" not in text:
        raise FlowError("the pulse width report holds no check")
    found = SLACK.findall(text)
    if len(found) != 1:
        raise FlowError(f"the pulse width report holds {len(found)} slacks, not one")
    return float(found[0][0])


def pulse_width_figure(results):
    """Worst minimum pulse width slack over the slow and fast views, on the routed netlist and its parasitics.

    The flow's own reports leave this check out, and at d2's 1.67 ns an enable flip-flop at the slow view
    needs its clock high for longer than half the period."""
    worst = None
    for view in VIEWS:
        script = "\n".join([
            f"read_liberty {KIT_LIB / view}", f"read_verilog {results / '6_final.v'}", "link_design lockdet",
            f"read_sdc {results / '6_final.sdc'}", f"read_spef {results / '6_final.spef'}",
            "set_propagated_clock [all_clocks]", "report_check_types -min_pulse_width -verbose", ""])
        path = WORK / f"pulse_width_{view.split('__')[1].split('.')[0]}.tcl"
        path.write_text(script)
        try:
            done = subprocess.run(["sta", "-no_init", "-exit", str(path)], capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"sta: {error}") from error
        if done.returncode or "Error" in done.stdout + done.stderr:
            raise FlowError(f"sta failed on {path}: {(done.stdout + done.stderr)[-300:]}")
        slack = pulse_width_slack(done.stdout)
        worst = slack if worst is None else min(worst, slack)
    return worst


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
        print(f"pulse_width_slack_ns = {pulse_width_figure(WORK / 'results' / PLACE):.6g}", flush=True)
    except FlowError as error:
        sys.exit(f"lockdet_flow: {error}")


if __name__ == "__main__":
    main()
