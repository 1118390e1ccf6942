"""Draws the datasheet's curves from bench runs: python3 doc/plots.py VCO_SPEC_DIR ACQUIRE_TXT.

VCO_SPEC_DIR holds one folder per corner of a vco bench run (for example build/vco/spec/vco),
ACQUIRE_TXT is the waveform file of an acquire run. The PNG files in doc/img are written by this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cuypll import measure, waves  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def tuning(folder):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        points = []
        for path in sorted((folder / corner).glob("sweep_*")):
            data = waves.read(path, ["v(clk_out)", "v(vctrl)", "v(vdd)"])
            keep = data["time"] >= 10e-9
            level = data["v(vdd)"].mean() / 2
            edges = measure.within(measure.crossings(data["time"], data["v(clk_out)"], level), 10e-9, data["time"][-1])
            points.append((data["v(vctrl)"][keep].mean(), (edges.size - 1) / (edges[-1] - edges[0]) / 1e6))
        points.sort()
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhspan(576, 704, color="0.9", zorder=0)
    axes.axvline(0.5, color="0.6", linewidth=0.8)
    axes.axvline(1.1, color="0.6", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out (MHz)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "vco_tuning.png")


def acquisition(path):
    data = waves.read(path, ["v(clk_out)", "v(ref_in)", "v(xpll.vctrl)"])
    time = data["time"]
    vdd = data["v(ref_in)"].max()
    edges = measure.crossings(time, data["v(clk_out)"], vdd / 2)
    ref_edges = measure.crossings(time, data["v(ref_in)"], vdd / 2)
    ref_edges = ref_edges[(ref_edges > edges[0]) & (ref_edges < edges[-1])]
    frequencies = measure.period_frequencies(edges, ref_edges) / 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    upper.plot(time * 1e6, data["v(xpll.vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    lower.step(ref_edges[1:] * 1e6, frequencies, where="pre")
    lower.axhspan(640 * 0.998, 640 * 1.002, color="0.85")
    lower.set_ylim(500, 700)
    lower.set_ylabel("clk_out per ref period (MHz)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "acquisition.png")


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    tuning(Path(sys.argv[1]))
    acquisition(Path(sys.argv[2]))
