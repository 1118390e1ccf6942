"""Lock time from enable, read from the acquisition run."""

import numpy as np

from cuypll import bench, measure, replay, waves

TARGET_HZ = 640e6
TOLERANCE = 0.002
STOP_S = 4.3e-6


def main():
    folder = bench.run_dir()
    vdd = float(bench.corner_value("vdd"))
    data = waves.read(folder / "acquire.txt", ["v(clk_out)", "v(ref_in)", "v(en)", "v(xpll.vctrl)", "v(d2)",
                                               "v(fb)", "v(rst_div_b)"])
    waves.expect_end(data, STOP_S, "acquire.txt")
    time = data["time"]

    enable = measure.crossings(time, data["v(en)"], vdd / 2)
    if enable.size != 1:
        raise measure.MeasureError(f"expected one enable edge, found {enable.size}")
    edges = measure.crossings(time, data["v(clk_out)"], vdd / 2)
    ref_edges = measure.crossings(time, data["v(ref_in)"], vdd / 2)
    if edges.size < 100:
        raise measure.MeasureError(f"only {edges.size} output edges")

    lock = measure.lock_time(edges, ref_edges, TARGET_HZ, TOLERANCE, start=enable[0], stop=time[-1])
    if lock >= time[-1] - enable[0] - 1e-12:
        raise measure.MeasureError(f"no lock shown with {measure.LOCK_MARGIN * 1e6:g} us to spare by {STOP_S * 1e6:g} us")
    bench.report("lock_time_us", lock * 1e6)
    bench.report("final_vctrl_v", data["v(xpll.vctrl)"][-1])

    # the lock port: the detector's gates on this run's edges; lock must rise once the output is within
    # 0.2% and stay high, and a run that ends with lock low has no figure to give
    rises, falls = replay.loop(data, vdd, folder)
    rises = rises[rises > enable[0]]
    if rises.size == 0:
        raise measure.MeasureError(f"lock did not rise by {time[-1] * 1e6:g} us")
    if np.any(falls > rises[0]):
        raise measure.MeasureError(f"lock fell at {falls[falls > rises[0]][0] * 1e6:.3f} us after rising")
    bench.report("lock_rise_us", (rises[0] - enable[0]) * 1e6)
    bench.report("lock_after_frequency_us", (rises[0] - enable[0] - lock) * 1e6)
    window = measure.last_periods(ref_edges, 4)
    bench.report("final_error_pct", measure.frequency_error(edges, ref_edges, TARGET_HZ, *window))


if __name__ == "__main__":
    bench.guarded(main, "acquire")
