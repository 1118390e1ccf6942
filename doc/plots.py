"""Draws the datasheet's curves from bench runs: python3 doc/plots.py RUN_DIR MODEL_DIR, or only the phase
noise with python3 doc/plots.py noise MODEL_DIR.

RUN_DIR is the output folder of a sign-off run of signoff/cuypll.toml (build/signoff/cuypll), whose
spec/vco/CORNER folders hold the VCO sweeps and spec/acquire/tt/acquire.txt the acquisition on
transistors. MODEL_DIR is the output folder of the model bench at every corner (make model-parameters),
whose spec/model/CORNER/parameters.json hold the block parameters. The acquisition of the model is run
here from model/parameters/tt.txt. The phase noise comes from spec/model/tt/jitter_spectra.csv, the spectra
that the model bench's jitter estimate integrates. The PNG files in doc/img are written by this script.
"""

import json
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cuypll import jitter, loop, measure, model, waves  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"
ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def finish(figure, axes, name):
    for each in np.atleast_1d(axes):
        each.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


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
        if not points:
            sys.exit(f"no VCO sweeps for {corner} in {folder}")
        points.sort()
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhspan(576, 704, color="0.9", zorder=0)
    axes.axvline(0.5, color="0.6", linewidth=0.8)
    axes.axvline(1.1, color="0.6", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out (MHz)")
    axes.legend(fontsize=8)
    finish(figure, axes, "vco_tuning.png")


def per_period(edges, ref_edges):
    ref_edges = ref_edges[(ref_edges > edges[0]) & (ref_edges < edges[-1])]
    return ref_edges[1:], measure.period_frequencies(edges, ref_edges) / 1e6


def acquisition(path):
    """The transistor run from enable, with the model from the same enable beside it."""
    data = waves.read(path, ["v(clk_out)", "v(ref_in)", "v(xpll.vctrl)"])
    time = data["time"]
    vdd = data["v(ref_in)"].max()
    ref_time, frequencies = per_period(measure.crossings(time, data["v(clk_out)"], vdd / 2),
                                       measure.crossings(time, data["v(ref_in)"], vdd / 2))
    with tempfile.TemporaryDirectory() as scratch:
        record = model.run(ROOT / "model/parameters/tt.txt", Path(scratch), "acquire", time[-1])
    model_time, model_frequencies = per_period(record["vco"], record["ref"])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    upper.plot(time * 1e6, data["v(xpll.vctrl)"], linewidth=0.8, label="transistors")
    upper.plot(record["ref"] * 1e6, record["vctrl"], linewidth=0.8, linestyle="--", label="model, at ref edges")
    upper.set_ylabel("vctrl (V)")
    upper.legend(fontsize=8)
    lower.step(ref_time * 1e6, frequencies, where="pre", label="transistors")
    lower.step(model_time * 1e6, model_frequencies, where="pre", linestyle="--", label="model")
    lower.axhspan(640 * 0.998, 640 * 1.002, color="0.85")
    lower.set_ylim(500, 700)
    lower.set_ylabel("clk_out per ref period (MHz)")
    lower.set_xlabel("time (us)")
    finish(figure, (upper, lower), "acquisition.png")


def parameters(folder):
    found = {}
    for corner in CORNERS:
        path = folder / "spec/model" / corner / "parameters.json"
        if not path.exists():
            sys.exit(f"no model parameters for {corner} in {folder}")
        found[corner] = json.loads(path.read_text())
    return found


def pump(blocks):
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for index, corner in enumerate(CORNERS):
        values = blocks[corner]
        colour = f"C{index}"
        axes.plot(values["pump_control"], np.array(values["pump_up"]) * 1e6, color=colour, label=f"{corner} up")
        axes.plot(values["pump_control"], np.array(values["pump_down"]) * 1e6, color=colour, linestyle="--",
                  label=f"{corner} down")
    axes.axvspan(0.5, 1.1, color="0.93", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("pump current (uA)")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, "pump_currents.png")


def open_loop(blocks):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    for corner in CORNERS:
        linear = model.loop_at_lock(blocks[corner])
        frequency = loop.sweep(linear, 600)
        gain = loop.sampled(linear, frequency)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=corner)
        lower.semilogx(frequency, phase, label=corner)
    upper.axhline(0, color="0.5", linewidth=0.8)
    lower.axhline(-130, color="0.5", linewidth=0.8)
    upper.set_ylabel("|L| (dB)")
    lower.set_ylabel("phase of L (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    finish(figure, (upper, lower), "open_loop.png")


NOISE_LABELS = {"vco_control": "VCO control path", "vco_ring": "ring", "filter": "filter resistor",
                "pump": "pump", "reference": "reference", "total": "total"}


def phase_noise(folder):
    try:
        columns = jitter.read_spectra(folder / "spec/model/tt" / jitter.SPECTRA)
    except measure.MeasureError as error:
        sys.exit(str(error))
    missing = set(NOISE_LABELS) - set(columns)
    if missing:
        sys.exit(f"the spectra hold no {sorted(missing)}")
    frequency = columns["frequency_hz"]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for name, label in NOISE_LABELS.items():
        # single-sideband L(f) is half the single-sided phase density
        level = 10 * np.log10(np.maximum(columns[name], 1e-30) / 2)
        style = {"color": "black", "linewidth": 1.2, "linestyle": "--"} if name == "total" else {"linewidth": 1.2}
        axes.semilogx(frequency, level, label=label, **style)
    picoseconds = jitter.jitter_ps(frequency, columns["total"], high=frequency[-1])
    axes.set_ylim(-160, -60)
    axes.set_xlabel("offset from 640 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"estimate at tt from .noise shaped by the model's loop, {picoseconds:.1f} ps rms", fontsize=8)
    axes.legend(fontsize=7)
    finish(figure, axes, "phase_noise.png")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "noise":
        OUT.mkdir(exist_ok=True)
        phase_noise(Path(sys.argv[2]))
        sys.exit(0)
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    OUT.mkdir(exist_ok=True)
    run, models = Path(sys.argv[1]), Path(sys.argv[2])
    blocks = parameters(models)
    tuning(run / "spec/vco")
    acquisition(run / "spec/acquire/tt/acquire.txt")
    pump(blocks)
    open_loop(blocks)
    phase_noise(models)
