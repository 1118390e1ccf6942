"""Figures of the prescaler bench: miscounts, worst low level of the ratioed nodes and delay."""

import os
import sys
from pathlib import Path

import numpy as np

from cuypll import measure, waves

SETTLE = 10
CYCLES = 40
RATIOED = ["v(xpre.master)", "v(xpre.master_b)", "v(xpre.slave)", "v(xpre.slave_b)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = waves.read(folder / "prescaler", ["v(osc)", "v(d2)", "v(vdd)", "v(q1)"] + RATIOED)
        time = data["time"]
        level = float(np.mean(data["v(vdd)"])) / 2
        inputs = measure.crossings(time, data["v(osc)"], level)
        falling_inputs = measure.crossings(time, data["v(osc)"], level, rising=False)
        outputs = measure.crossings(time, data["v(d2)"], level)
        print(f"miscounts = {measure.miscounts(inputs, outputs, SETTLE, CYCLES)}", flush=True)

        start, stop = inputs[SETTLE], inputs[SETTLE + CYCLES]
        lows = []
        for name in RATIOED:
            try:
                lows.append(measure.worst_low(time, data[name], level, start, stop))
            except measure.MeasureError:
                # a node that never falls through mid-supply reports the lowest value it reached
                inside = (time >= start) & (time <= stop)
                lows.append(float(data[name][inside].min()))
        print(f"low_mv = {max(lows) * 1e3:.6g}")

        # the slave follows the master while the input is low, so outputs trail falling input edges
        changes = np.sort(np.concatenate([outputs, measure.crossings(time, data["v(d2)"], level, rising=False)]))
        changes = measure.within(changes, start, stop)
        delays = []
        for change in changes:
            before = falling_inputs[falling_inputs < change]
            if before.size:
                delays.append(change - before[-1])
        if delays:
            print(f"delay_ps = {np.mean(delays) * 1e12:.6g}")
        else:
            print("prescaler: no output edge in the window, so no delay is printed", file=sys.stderr)

        try:
            first_stage = measure.miscounts(outputs, measure.crossings(time, data["v(q1)"], level), 4, 20)
            print(f"div_miscounts = {first_stage}")
        except measure.MeasureError as error:
            print(f"prescaler: first divider stage not checked: {error}", file=sys.stderr)
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"prescaler: {error}", file=sys.stderr)
        return 1

    return 0


if __name__ == "__main__":
    sys.exit(main())
