"""Loop on transistors whose reference stops: the lock detector's gates, run on its edges, must raise lock and then
drop it on the watchdog."""

import numpy as np

from cuypll import bench, lock, measure, replay, waves

# the reference runs this many periods and then stays low; the loop needs about 20 to settle and
# the detector 16 more good ones
PERIODS = 30
AFTER_STOP = 600e-9
REF_FIRST = 20e-9


def stopping_reference(first, periods):
    """A reference of 200 ps edges that runs for a number of periods and then stays low."""
    points = ["0 0"]
    for index in range(periods):
        rise = first - 100e-12 + index * lock.REF_PERIOD
        points += [f"{rise:.12g} 0", f"{rise + 200e-12:.12g} {{vdd}}",
                   f"{rise + 50e-9:.12g} {{vdd}}", f"{rise + 50.2e-9:.12g} 0"]
    return "vref ref_source 0 pwl(" + " ".join(points) + ")"


def main():
    folder, vdd, header, cells = bench.command_start("loop_cells.spice")

    vlock, _, _, _ = lock.search(header, cells, folder, vdd)
    bench.report("vlock_v", vlock)

    # dividers and detector released by the sequencer on the first reference edge, as after pre
    last_edge = REF_FIRST + (PERIODS - 1) * lock.REF_PERIOD
    stop = last_edge + AFTER_STOP
    deck = lock.loop_deck(header, cells, vlock, vdd, stop, reference=stopping_reference(REF_FIRST, PERIODS),
                          dividers_released=False, extra=" v(d2) v(rst_div_b)")
    lock.run_ngspice(deck, folder, "loop", 120)

    data = waves.read(folder / "loop.txt")
    waves.expect_end(data, stop, "loop.txt")
    time = data["time"]
    ref_edges = measure.crossings(time, data["v(ref_in)"], vdd / 2)
    if ref_edges.size != PERIODS:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {PERIODS} expected")
    rises, falls = replay.loop(data, vdd, folder)
    if rises.size == 0 or rises[0] > ref_edges[-1]:
        raise measure.MeasureError("lock did not rise while the reference ran")
    after = falls[falls > ref_edges[-1]]
    if np.any((falls > rises[0]) & (falls < ref_edges[-1])):
        raise measure.MeasureError("lock fell while the reference ran")
    if after.size == 0:
        raise measure.MeasureError(f"lock still high {(time[-1] - ref_edges[-1]) * 1e9:.0f} ns after the last reference edge")
    bench.report("lock_rise_us", rises[0] * 1e6)
    bench.report("lock_fall_ns", (after[0] - ref_edges[-1]) * 1e9)

    # the ring slows towards its floor once only fb edges reach the detector
    edges = measure.within(measure.crossings(time, data["v(clk_out)"], vdd / 2), stop - 50e-9, stop)
    bench.report("final_mhz", (edges.size - 1) / (edges[-1] - edges[0]) / 1e6)
    bench.report("final_vctrl_v", float(data["v(xpll.vctrl)"][-1]))


if __name__ == "__main__":
    bench.guarded(main, "reference_stop")
