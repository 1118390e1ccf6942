"""Figures of the pfd bench from pfd.txt in $SIGNOFF_DIR."""

import os
from pathlib import Path

from cuypll import bench, measure, waves

STOP = 126e-9
WINDOW = (100e-9, STOP)
ERROR = 1e-9
CASES = ("phase", "lag", "lead")
OUTPUTS = ("up", "up_b", "dn", "dn_b")


def width(data, name, level):
    widths = measure.pulse_widths(data["time"], data[f"v({name})"], level, *WINDOW)
    if widths.size != 1:
        raise measure.MeasureError(f"{name}: {widths.size} pulses after the last reference edge")
    return float(widths[0])


def skew(data, true, complement, level):
    time = data["time"]
    worst = 0.0
    for rising in (True, False):
        edges = measure.within(measure.crossings(time, data[f"v({true})"], level, rising), 10e-9, STOP)
        others = measure.within(measure.crossings(time, data[f"v({complement})"], level, not rising), 10e-9, STOP)
        worst = max(worst, measure.edge_skew(edges, others))
    return worst


def hold_errors(data, level):
    errors = 0
    for output in OUTPUTS:
        value = data[f"v({output}_hold)"]
        errors += bool(value.min() < level) if output.endswith("_b") else bool(value.max() > level)
    return errors


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "pfd.txt"
    names = ["supply"] + [f"v({output}_{case})" for case in CASES + ("hold",) for output in OUTPUTS]
    data = waves.read(path, names)
    waves.expect_end(data, STOP, str(path))
    level = float(data["supply"][0]) / 2

    widths = {(case, output): width(data, f"{output}_{case}", level) for case in CASES for output in ("up", "dn")}
    reset = (widths["phase", "up"] + widths["phase", "dn"]) / 2

    # up minus dn must move by exactly twice the phase error between the lag and the lead case
    gain_error = (widths["lag", "up"] - widths["lag", "dn"]) - (widths["lead", "up"] - widths["lead", "dn"]) - 2 * ERROR

    worst_skew = max(skew(data, f"{side}_{case}", f"{side}_b_{case}", level) for case in CASES for side in ("up", "dn"))

    print(f"reset_ps = {reset * 1e12:.1f}")
    print(f"up_ps = {widths['lag', 'up'] * 1e12:.1f}")
    print(f"dn_ps = {widths['lead', 'dn'] * 1e12:.1f}")
    print(f"gain_error_ps = {gain_error * 1e12:.2f}")
    print(f"skew_ps = {worst_skew * 1e12:.2f}")
    print(f"hold_errors = {hold_errors(data, level)}")


if __name__ == "__main__":
    bench.guarded(main, "pfd")
