"""Figures of the pfd bench from pfd.txt in $SIGNOFF_DIR."""

import os
from pathlib import Path

from cuypll import bench, measure, waves

STOP = 126e-9
WINDOW = (100e-9, STOP)
HELD = (2e-9, 70e-9)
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
    """Outputs of the hold case that leave their reset level while rst_b is low."""
    held = (data["time"] >= HELD[0]) & (data["time"] <= HELD[1])
    errors = 0
    for output in OUTPUTS:
        value = data[f"v({output}_hold)"][held]
        errors += bool(value.min() < level) if output.endswith("_b") else bool(value.max() > level)
    return errors


def release_error(data, level):
    """Largest difference between the pulses of the hold case after its release and those of the phase case."""
    return max(abs(width(data, f"{output}_hold", level) - width(data, f"{output}_phase", level)) for output in ("up", "dn"))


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
    print(f"release_ps = {release_error(data, level) * 1e12:.2f}")


if __name__ == "__main__":
    bench.guarded(main, "pfd")
