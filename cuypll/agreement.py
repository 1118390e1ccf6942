"""Model against transistors: the control voltage's change over four reference periods from 20 mV below lock."""

import numpy as np

from cuypll import bench, characterise, lock, measure, model, waves

BELOW_LOCK = 20e-3
PERIODS = 4
REF_PERIOD = lock.REF_PERIOD

# The figure compares the change of vctrl that a 3% frequency error drives, so the coarser step of
# the search's first round, which moves the ring by under 0.1%, serves here and saves a third of the
# CPU time.
STEP = lock.COARSE_STEP

# vctrl is read this long before each reference edge's midpoint, ahead of the 200 ps edge and of the
# pump pulse that it starts
SAMPLE_BEFORE = 200e-12


def samples(time, value, ref_edges):
    return np.interp(np.asarray(ref_edges) - SAMPLE_BEFORE, time, value)


def start_state(time, vctrl, vc1, fb_first, parameters):
    """The model's state half a VCO period before the VCO edge that makes the first fb edge.

    That edge reaches fb through the prescaler and the divider, so it lies their two delays before fb.
    The model then starts with the divider one d2 edge short of its terminal count."""
    control = float(np.interp(fb_first, time, vctrl))
    frequency = float(np.interp(control, parameters["vco_control"], parameters["vco_frequency"]))
    start = fb_first - parameters["divider_delay"] - parameters["prescaler_delay"] - 0.5 / frequency
    if start <= time[0]:
        raise measure.MeasureError("the first fb edge comes too soon after the start of the run")
    return {"time": start, "vctrl": float(np.interp(start, time, vctrl)), "vc1": float(np.interp(start, time, vc1)),
            "phase": -0.5, "count": model.DIVIDE_D2 - 1}


def change(ref_edges, values):
    """Change of the control voltage over PERIODS reference periods from the first edge."""
    if ref_edges.size < PERIODS + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {PERIODS + 1} needed")
    return float(values[PERIODS] - values[0])


def main():
    folder, vdd, header, cells = bench.command_start("agreement_cells.spice")

    parameters = characterise.characterise(header, cells, folder, vdd)
    parameter_file = folder / "model_parameters.txt"
    model.write_parameters(parameters, parameter_file)
    preset = parameters["lock_control"] - BELOW_LOCK
    bench.report("lock_control_v", parameters["lock_control"])
    bench.report("preset_v", preset)

    # the first fb edge from the preset, with the loop held open, places the reference on it
    opened = folder / "open"
    opened.mkdir(exist_ok=True)
    lock.run_ngspice(lock.loop_deck(header, cells, preset, vdd, lock.OPEN_STOP, released=False, step=STEP),
                     opened, "loop", 20)
    ref_first = lock.first_fb_edge(opened, vdd)
    bench.report("first_ref_ns", ref_first * 1e9)

    # transistors
    stop = ref_first + PERIODS * REF_PERIOD + 1e-9
    lock.run_ngspice(lock.loop_deck(header, cells, preset, vdd, stop, ref_first, step=STEP), folder, "loop", 60)
    data = waves.read(folder / "loop.txt")
    waves.expect_end(data, stop, "loop.txt")
    time = data["time"]
    ref_edges = measure.within(measure.crossings(time, data["v(ref_in)"], vdd / 2), 0, stop)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    if fb_edges.size == 0:
        raise measure.MeasureError("no fb edge in the transistor run")
    transistor = change(ref_edges, samples(time, data["v(xpll.vctrl)"], ref_edges))

    # model from the transistors' state at the first divider edge
    start = start_state(time, data["v(xpll.vctrl)"], data["v(xpll.vc1)"], fb_edges[0], parameters)
    record = model.run(parameter_file, folder, "agreement", stop, ref_first=ref_first, start=start)
    modelled = change(record["ref"], record["vctrl"])
    first_model_fb = record["fb"][0] if record["fb"].size else np.nan

    bench.report("fb_first_error_ps", (first_model_fb - fb_edges[0]) * 1e12)
    bench.report("transistor_dvctrl_mv", transistor * 1e3)
    bench.report("model_dvctrl_mv", modelled * 1e3)
    if abs(transistor) < 1e-3:
        raise measure.MeasureError(f"the transistor loop moved vctrl by only {transistor * 1e3:.3g} mV")
    bench.report("dvctrl_error_pct", abs(modelled - transistor) / abs(transistor) * 100)


if __name__ == "__main__":
    bench.guarded(main, "agreement")
