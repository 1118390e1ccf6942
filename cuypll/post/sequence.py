"""Figures of the sequence bench from sequence.txt in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from cuypll import bench, measure, waves

STOP = 1100e-9
PRE_PERIODS = 4
PRE_TOLERANCE = 1e-9
EDGE_TOLERANCE = 2e-9
OUTPUTS = ("pre", "rst_b", "rst_div_b")


def first_after(edges, time):
    if time is None:
        return None
    later = edges[edges > time]
    return float(later[0]) if later.size else None


def follows(edge, cause):
    return edge is not None and cause is not None and 0 <= edge - cause <= EDGE_TOLERANCE


def stays_low(data, name, level, start, stop):
    time = data["time"]
    keep = (time >= start) & (time <= stop)
    return not np.any(data[f"v({name})"][keep] > level)


class Case:
    def __init__(self, data, suffix, level):
        self.data, self.suffix, self.level = data, suffix, level
        time = data["time"]
        self.ref_rise = measure.crossings(time, data["v(ref)"], level, True)
        self.ref_fall = measure.crossings(time, data["v(ref)"], level, False)
        if self.ref_rise.size < 2:
            raise measure.MeasureError("fewer than two reference edges")
        self.period = float(np.median(np.diff(self.ref_rise)))
        en, ok = self.edges("en", True), self.edges("bias_ok", True)
        if en.size == 0 or ok.size == 0:
            raise measure.MeasureError(f"en{suffix} or bias_ok{suffix} never rises")
        self.enable = float(en[0])
        self.start = max(self.enable, float(ok[0]))

    def edges(self, name, rising):
        return measure.crossings(self.data["time"], self.data[f"v({name}{self.suffix})"], self.level, rising)

    def errors(self):
        """Violated steps of the enable sequence, and the pre length and release time where they exist."""
        pre_rise = first_after(self.edges("pre", True), -1.0)
        pre_fall = first_after(self.edges("pre", False), pre_rise)
        pfd_release = first_after(self.edges("rst_b", True), -1.0)
        div_release = first_after(self.edges("rst_div_b", True), -1.0)
        falling_ref = first_after(self.ref_fall, pre_fall)
        rising_ref = first_after(self.ref_rise, falling_ref)

        steps = [
            stays_low(self.data, f"pre{self.suffix}", self.level, 0, self.start)
            and follows(pre_rise, first_after(self.ref_rise, self.start)),
            pre_fall is not None and abs(pre_fall - pre_rise - PRE_PERIODS * self.period) <= PRE_TOLERANCE,
            follows(pfd_release, falling_ref),
            follows(div_release, rising_ref),
            pre_fall is not None
            and all(stays_low(self.data, f"{name}{self.suffix}", self.level, 0, pre_fall) for name in OUTPUTS[1:]),
        ]
        # a missing release or pre end is a broken order, not a broken run, so it reads as the rest of the run
        pre_length = None if pre_rise is None else (STOP if pre_fall is None else pre_fall) - pre_rise
        release = (STOP if div_release is None else div_release) - self.enable
        return steps.count(False), pre_length, release

    def disable_errors(self):
        """Outputs still high one reference period after en falls."""
        fall = self.edges("en", False)
        if fall.size == 0:
            raise measure.MeasureError(f"en{self.suffix} never falls")
        start = float(fall[0]) + self.period
        return sum(not stays_low(self.data, f"{name}{self.suffix}", self.level, start, STOP) for name in OUTPUTS)


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "sequence.txt"
    names = ["supply", "v(ref)"] + [f"v({name}{suffix})" for suffix in ("", "_ramp")
                                      for name in ("en", "bias_ok") + OUTPUTS]
    data = waves.read(path, names)
    waves.expect_end(data, STOP, str(path))
    level = float(data["supply"][-1]) / 2

    enable = Case(data, "", level)
    ramp = Case(data, "_ramp", level)
    errors, pre_length, release = enable.errors()
    ramp_errors, _, _ = ramp.errors()
    errors += ramp_errors + enable.disable_errors()

    print(f"order_errors = {errors}")
    if pre_length is None:
        sys.exit("sequence: pre never rises")
    print(f"pre_ns = {pre_length * 1e9:.3f}")
    print(f"release_ns = {release * 1e9:.2f}")


if __name__ == "__main__":
    bench.guarded(main, "sequence")
