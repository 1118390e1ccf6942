"""The top cell, every block and the lock detector's gates from their SPICE, held disabled: lock must stay
low and the macro must draw leakage only."""

import os

import numpy as np

from cuypll import bench, characterise, lock, measure, netlist, waves

FILES = ("spice/cuypll.spice", "spice/cuypll_top.spice", "spice/lockdet.spice")
REF_FIRST = 30e-9
FROM = 20e-9
STOP = 80e-9


def deck(header, cells):
    pulse = f"pulse(0 {{vdd}} {REF_FIRST:.6g} 200p 200p 49.8n 100n)"
    body = [
        f"vref ref_source 0 {pulse}", "rref ref_source ref_in 50",
        "ven en_source 0 0", "ren en_source en 50",
        "xtop vdd 0 ref_in en clk_out lock cuypll",
        "cload clk_out 0 100f",
        "cload_lock lock 0 5f",
        f".tran 0.1n {STOP:.6g}",
    ]
    return characterise.deck_text("cuypll top cell with en low", header, cells, body, "run", "top.txt",
                                  ["v(lock)", "v(ref_in)", "i(vsupply)"])


def read_top(path, vdd):
    """Largest magnitude of lock and mean supply current from FROM to STOP, with a reference edge inside."""
    data = waves.read(path, ["v(lock)", "v(ref_in)", "i(vsupply)"])
    waves.expect_end(data, STOP, str(path))
    time = data["time"]
    inside = (time >= FROM) & (time <= STOP)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} samples from {FROM * 1e9:g} ns on")
    if measure.within(measure.crossings(time, data["v(ref_in)"], vdd / 2), FROM, STOP).size != 1:
        raise measure.MeasureError("no single reference edge inside the window")
    current = -np.trapezoid(data["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return float(np.max(np.abs(data["v(lock)"][inside]))), float(current)


def main():
    folder = bench.run_dir()
    folder.mkdir(parents=True, exist_ok=True)
    vdd, header = float(bench.corner_value("vdd")), bench.corner_value("header")
    cells = folder / "top_cells.spice"
    cells.write_text(netlist.assemble(os.environ.get("SIGNOFF_NETLIST"), FILES))
    lock.run_ngspice(deck(header, cells), folder, "top", 10)
    level, current = read_top(folder / "top.txt", vdd)
    bench.report("lock_mv", level * 1e3)
    bench.report("idle_ua", current * 1e6)


if __name__ == "__main__":
    bench.guarded(main, "top")
