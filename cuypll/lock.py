"""Locked-loop bench: a search of the VCO for its 640 MHz control voltage, then the whole loop from that preset."""

import os
import subprocess
import sys

import numpy as np

from cuypll import bench, measure, netlist, waves

TARGET_HZ = 640e6
SEARCH_STOP = 40e-9
SEARCH_FROM = 15e-9
REF_FIRST_EDGE = 20e-9
REF_PERIOD = 100e-9
RUN_AFTER_RELEASE = 3.4e-6
STEP_WINDOW = 5e-12

def flop_state(path, q, d, vdd):
    """Initial conditions on the storage nodes of a kit dfrtp, dfrtn or dfrbp with ref low and D steady."""
    level = {True: f"{vdd:.4g}", False: "0"}
    return {
        f"{path}.a_543_47#": level[not d],
        f"{path}.a_761_289#": level[d],
        f"{path}.a_1108_47#": level[q],
        f"{path}.a_1283_21#": level[not q],
    }


def start_state(vdd):
    """The sequencer past pre with ref low: counter full, PFD released, dividers waiting for the next rising ref edge."""
    sequencer = "xpll.xsequencer"
    state = {}
    for stage in range(1, 6):
        state.update(flop_state(f"{sequencer}.xcount{stage}", q=True, d=True, vdd=vdd))
    state.update(flop_state(f"{sequencer}.xpre", q=False, d=False, vdd=vdd))
    state.update(flop_state(f"{sequencer}.xpfd_release", q=True, d=True, vdd=vdd))
    state.update(flop_state(f"{sequencer}.xdiv_release", q=False, d=True, vdd=vdd))

    # one ring node held low at the operating point, so the ring starts at once
    state["xpll.osc"] = "0"
    return state


def run_ngspice(deck, folder, name, minutes):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(netlist.SPICEINIT)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=minutes * 60)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        sys.exit(f"ngspice failed on {path}; see {name}.log")


def search_deck(header, cells, values):
    lines = [f"* vco search", f".include {header}", f".include {cells}", "vsupply vdd 0 {vdd}",
             "venable enable 0 pwl(0 0 2n 0 2.2n {vdd})"]
    for index, value in enumerate(values):
        lines += [
            f"xbias{index} vdd idle_cp{index} iref{index} idle_pre{index} ok{index} vdd 0 bias",
            f"rcp{index} vdd idle_cp{index} 1",
            f"rpre{index} vdd idle_pre{index} 1",
            f"vcontrol{index} control{index} 0 {value:.6f}",
            f"xvco{index} control{index} iref{index} enable osc{index} clk{index} vdd 0 vco",
            f"cload{index} clk{index} 0 100f",
            f"xprescaler{index} osc{index} enable d2_{index} d2b{index} vdd 0 prescaler",
            f"xdivider{index} d2_{index} q_b{index} vdd 0 0 vdd vdd q{index} q_b{index} sky130_fd_sc_hd__dfrbp_1",
        ]
        lines += [f"cw_{net}{index} {net}{index} 0 5f" for net in ("control", "iref", "osc", "clk", "d2_", "d2b")]
    vectors = " ".join(f"v(clk{index})" for index in range(len(values)))
    lines += [f".tran 5p {SEARCH_STOP}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {vectors}", "run", f"wrdata search.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequencies(folder, count, vdd):
    data = waves.read(folder / "search.txt")
    waves.expect_end(data, SEARCH_STOP, "search.txt")
    result = []
    for index in range(count):
        edges = measure.within(measure.crossings(data["time"], data[f"v(clk{index})"], vdd / 2), SEARCH_FROM, SEARCH_STOP)
        if edges.size < 3:
            raise measure.MeasureError(f"control point {index}: the ring does not run")
        result.append((edges.size - 1) / (edges[-1] - edges[0]))
    return np.array(result)


def search(header, cells, folder, vdd):
    """Three rounds, each around the last interpolated crossing of 640 MHz, ending at a 0.5 mV spacing.

    Only the first divider stage loads the prescaler here, because the later stages do not reach the ring.
    """
    values = np.linspace(0.35, min(1.25, vdd - 0.1), 7)
    for round_index, (spacing, count) in enumerate([(None, 0), (10e-3, 2), (0.5e-3, 1)]):
        if spacing is not None:
            values = centre + spacing * np.arange(-count, count + 1)
        run_ngspice(search_deck(header, cells, values), folder, f"search{round_index}", 20)
        found = frequencies(folder, values.size, vdd)
        above = np.nonzero(found >= TARGET_HZ)[0]
        if above.size == 0 or above[0] == 0:
            raise measure.MeasureError(f"640 MHz is not inside the searched controls: {found / 1e6}")
        upper = above[0]
        lower = upper - 1
        slope = (found[upper] - found[lower]) / (values[upper] - values[lower])
        centre = values[lower] + (TARGET_HZ - found[lower]) / slope
    return float(centre), float(slope), float(values[1] - values[0])


def loop_deck(header, cells, vlock, stop, window_start, vdd):
    state = {"xpll.vctrl": f"{vlock:.6f}", "xpll.vc1": f"{vlock:.6f}", **start_state(vdd)}
    conditions = " ".join(f"v({node})={value}" for node, value in state.items())
    return f"""* locked loop from the preset
.include {header}
.include {cells}
.include {netlist.ROOT / 'spice/cuypll.spice'}
vsupply vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {REF_FIRST_EDGE - 100e-12:.4g} 200p 200p 49.8n 100n)
rref ref_source ref_in 50
venable enable_source 0 {{vdd}}
renable enable_source en 50
xpll vdd 0 ref_in en clk_out cuypll
cload clk_out 0 100f
vtick tick 0 pulse(0 1 {window_start:.6g} {STEP_WINDOW / 2:.3g} {STEP_WINDOW / 2:.3g} 0 {STEP_WINDOW:.3g})
rtick tick 0 1k
.ic {conditions}
.tran 10p {stop:.6g}
.control
set wr_singlescale
set wr_vecnames
save v(clk_out) v(ref_in) v(xpll.fb) v(xpll.vctrl) i(vsupply)
run
wrdata loop.txt v(clk_out) v(ref_in) v(xpll.fb) v(xpll.vctrl) i(vsupply)
.endc
.end
"""


def main():
    folder = bench.run_dir()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(bench.corner_value("vdd"))
    header = bench.corner_value("header")
    cells = folder / "loop_cells.spice"
    cells.write_text(netlist.assemble(os.environ.get("SIGNOFF_NETLIST")))

    vlock, kvco, spacing = search(header, cells, folder, vdd)
    bench.report("vlock_v", vlock)
    bench.report("kvco_ghz_per_v", kvco / 1e9)
    bench.report("search_step_mv", spacing * 1e3)

    stop = REF_FIRST_EDGE + RUN_AFTER_RELEASE + 5e-9
    window_start = REF_FIRST_EDGE + RUN_AFTER_RELEASE - 4 * REF_PERIOD - 10e-9
    run_ngspice(loop_deck(header, cells, vlock, stop, window_start, vdd), folder, "loop", 120)

    data = waves.read(folder / "loop.txt")
    waves.expect_end(data, stop, "loop.txt")
    time = data["time"]
    edges = measure.crossings(time, data["v(clk_out)"], vdd / 2)
    ref_edges = measure.crossings(time, data["v(ref_in)"], vdd / 2)
    fb_edges = measure.crossings(time, data["v(xpll.fb)"], vdd / 2)
    start, end = measure.last_periods(ref_edges, 4)
    if start < window_start:
        raise measure.MeasureError("the last four reference periods start before the 5 ps step window")
    bench.report("phase_offset_ps", measure.phase_offset(ref_edges, fb_edges, start, end) * 1e12)
    bench.report("c2c_pp_ps", measure.cycle_to_cycle(edges, start, end) * 1e12)
    bench.report("freq_error_pct", measure.frequency_error(edges, ref_edges, TARGET_HZ, start, end))
    bench.report("power_mw", measure.mean_power(time, np.full_like(time, vdd), -data["i(vsupply)"], start, end) * 1e3)
    bench.report("final_vctrl_v", float(np.interp(end, time, data["v(xpll.vctrl)"])))
    bench.report("vctrl_drift_mv", float(np.interp(end, time, data["v(xpll.vctrl)"]) - vlock) * 1e3)


if __name__ == "__main__":
    main()
