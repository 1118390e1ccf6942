"""Figures of the vco bench: tuning points, slope and lock voltage, and the even and odd period split."""

import os
import sys
from pathlib import Path

import numpy as np

from cuypll import measure, waves

SETTLE = 10e-9
TARGET = 640e6


def load(folder, name):
    data = waves.read(folder / name, ["v(clk_out)", "v(vctrl)", "v(vdd)"])
    keep = data["time"] >= SETTLE
    if not keep.any():
        raise waves.WaveError(f"{name}: nothing after {SETTLE:g} s")
    control = float(np.mean(data["v(vctrl)"][keep]))
    level = float(np.mean(data["v(vdd)"])) / 2
    edges = measure.within(measure.crossings(data["time"], data["v(clk_out)"], level), SETTLE, data["time"][-1])
    if edges.size < 4:
        raise measure.MeasureError(f"{name}: fewer than four clk_out edges after {SETTLE:g} s")
    return control, edges


def frequency(edges):
    return (edges.size - 1) / (edges[-1] - edges[0])


def even_odd(edges):
    periods = np.diff(edges)
    if periods.size < 20:
        raise measure.MeasureError("fewer than 20 periods for the even and odd split")
    periods = periods[: periods.size // 2 * 2]
    return abs(float(periods[0::2].mean() - periods[1::2].mean()))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for label, name in [("freq_0v5_mhz", "sweep_0.5"), ("freq_1v1_mhz", "sweep_1.1"),
                            ("freq_vdd_mhz", "sweep_vdd"), ("floor_mhz", "sweep_0")]:
            figures[label] = frequency(load(folder, name)[1]) / 1e6

        low_control, low_edges = load(folder, "kvco_lo")
        high_control, high_edges = load(folder, "kvco_hi")
        low_frequency, high_frequency = frequency(low_edges), frequency(high_edges)
        if high_control - low_control < 5e-3:
            raise measure.MeasureError("the two slope points lie under 5 mV apart")
        slope = (high_frequency - low_frequency) / (high_control - low_control)
        if slope <= 0:
            raise measure.MeasureError("the frequency does not rise with the control")
        lock = low_control + (TARGET - low_frequency) / slope
        if abs(lock - (low_control + high_control) / 2) > 0.03:
            raise measure.MeasureError("640 MHz lies over 30 mV from the slope points")
        figures["kvco_ghz_per_v"] = slope / 1e9
        figures["vlock_v"] = lock

        figures["even_odd_ps"] = even_odd(load(folder, "lock")[1]) * 1e12
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1

    for label, value in figures.items():
        print(f"{label} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
