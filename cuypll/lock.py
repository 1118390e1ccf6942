"""Locked-loop bench: the VCO's 640 MHz control voltage, then the whole loop started in step from it."""

import os
import subprocess
import sys

import numpy as np

from cuypll import bench, measure, netlist, waves

TARGET_HZ = 640e6
REF_PERIOD = 100e-9

# One time-step limit for the fine search rounds and the loop. The ring's frequency moves with the step
# (0.2% between 10 ps and free steps at tt), so a search at another step would preset the filter off the
# loop's voltage. The drawn ring's lone period variation reads 0.02 to 0.51 ps at 12 ps over the five
# corners, against 0.02 to 0.40 ps at 10 ps, for 17% fewer time points.
MAX_STEP = 12e-12

# The first search round only brackets 640 MHz for a round at 10 mV spacing; its coarser step moves the
# frequency by under 0.1%, about 0.5 mV of control.
COARSE_STEP = 20e-12

# With the step held, the default relative tolerance and KLU cut the CPU time by a third.
OPTIONS = ".option reltol=1e-3 klu"

SEARCH_FROM = 12e-9
SEARCH_STOP = 40e-9
OPEN_FROM = 30e-9
OPEN_STOP = 80e-9
DIVIDER_PRESET = 3
OFFSET_SKEWS = (-200e-12, -50e-12, 100e-12)
OFFSET_FIRST = 20e-9
OFFSET_FROM = 110e-9
OFFSET_STOP = 210e-9
# The copy whose inner nodes preset the loop's detector and pump, and the time they are read, just
# before its second reference edge
STATE_COPY = 1
STATE_AT = OFFSET_FIRST + REF_PERIOD - 1e-9
PERIODS = int(os.environ.get("CUYPLL_LOCK_PERIODS", "10"))
IDLE_SETTLE = 40e-9
TOP_FILES = ("spice/cuypll_top.spice", "spice/lockdet.spice")
POWER_PERIODS = 4


def top_corners(arguments):
    """The corners of --top-at CORNER[,CORNER...], none without it."""
    if not arguments:
        return set()
    if len(arguments) != 2 or arguments[0] != "--top-at" or not arguments[1]:
        raise measure.MeasureError(f"lock takes --top-at CORNER[,CORNER], not {' '.join(arguments)}")
    return set(arguments[1].split(","))


def flop_state(path, q, d, vdd):
    """Initial conditions on the storage nodes of a kit dfrtp, dfrtn or dfrbp as extracted from its layout:
    master holding d, slave holding q."""
    level = {True: f"{vdd:.4g}", False: "0"}
    return {
        f"{path}.a_543_47": level[not d],
        f"{path}.a_761_289": level[d],
        f"{path}.a_1108_47": level[q],
        f"{path}.a_1283_21": level[not q],
    }


def divider_state(path, value, clock_high, vdd):
    """The ripple divider holding value, where a stage toggles on the rising edge of the stage before it.

    A stage whose clock is low has its master open to D (the inverted output); one whose clock is high
    has the master holding the output.
    """
    state = {}
    clock = clock_high
    for stage in range(5):
        q = bool(value >> stage & 1)
        state.update(flop_state(f"{path}.xstage{stage + 1}", q=q, d=q if clock else not q, vdd=vdd))
        clock = q
    return state


def loop_paths(top=False):
    """Paths in a loop deck to the analog loop and to its nets d2, fb and rst_div_b, in the analog loop alone
    or in the top cell with the lock detector's gates."""
    if top:
        return {"loop": "xtop.xloop", "d2": "xtop.d2", "fb": "xtop.fb", "rst_div_b": "xtop.rst_div_b"}
    return {"loop": "xpll", "d2": "d2", "fb": "fb", "rst_div_b": "rst_div_b"}


def start_state(vdd, released=True, dividers_released=True, top=False):
    """The loop past its start-up sequence, with ref low and every latch in a known state.

    The detector is idle (up and dn low), the prescaler output low and the divider three d2 edges
    from its wrap, so that the first fb edge comes within a few VCO periods of the start. With
    released false the detector is still held in reset, which leaves the loop open while ref is low.
    With dividers_released false the dividers and the lock detector are held in reset until the
    sequencer releases them on the first rising reference edge.
    """
    high, low = f"{vdd:.4g}", "0"
    paths = loop_paths(top)
    loop = paths["loop"]
    sequencer = f"{loop}.xsequencer"
    state = {}
    for stage in range(1, 6):
        state.update(flop_state(f"{sequencer}.xcount{stage}", q=True, d=True, vdd=vdd))
    state.update(flop_state(f"{sequencer}.xpre", q=False, d=False, vdd=vdd))
    # the release flop is falling-edge, so with ref low its slave is open and its master sets Q
    state.update(flop_state(f"{sequencer}.xpfd_release", q=released, d=released, vdd=vdd))
    state.update(flop_state(f"{sequencer}.xdiv_release", q=dividers_released, d=True, vdd=vdd))

    for side, (first, second, third, out) in {"r": ("ra", "rb", "rc", "ru"), "f": ("fa", "fbl", "fc", "fu")}.items():
        state.update({f"{loop}.xpfd.{first}": high, f"{loop}.xpfd.{second}": low, f"{loop}.xpfd.{third}": high,
                      f"{loop}.xpfd.{out}": low})

    state.update({f"{loop}.xprescaler.master": high, f"{loop}.xprescaler.master_b": low,
                  f"{loop}.xprescaler.slave": low, f"{loop}.xprescaler.slave_b": high, paths["d2"]: low})
    state.update(divider_state(f"{loop}.xdiv32", DIVIDER_PRESET if dividers_released else 0, clock_high=False, vdd=vdd))

    # one ring node held low at the operating point, so the ring starts at once
    state[f"{loop}.osc"] = low
    return state


def inner_nodes(text, cell):
    """Nets of a subcircuit other than its ports, from its device lines."""
    ports, nets = None, set()
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = set(words[2:])
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise measure.MeasureError(f"{cell}: continuation lines are not read")
        params = [index for index, word in enumerate(words) if "=" in word]
        end = params[0] if params else len(words)
        kind = words[0][0].lower()
        if kind in "xm":
            nets.update(words[1:end - 1])
        elif kind in "rc":
            nets.update(words[1:3])
    if ports is None:
        raise measure.MeasureError(f"no subcircuit {cell} in the loop's netlist")
    return sorted(nets - ports - {"0"})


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


def vco_copy(index, control, load="flop"):
    """A VCO with its own bias at a fixed control, and the nets that carry wire loads.

    load is "flop" for the prescaler and the divider's first stage, "prescaler" for the prescaler alone
    (the caller adds the divider), or None for a bare ring."""
    lines = [
        f"xbias{index} vdd idle_cp{index} iref{index} idle_pre{index} ok{index} vdd 0 bias",
        f"rcp{index} vdd idle_cp{index} 1",
        f"rpre{index} vdd idle_pre{index} 1",
        f"vcontrol{index} control{index} 0 {control:.6f}",
        f"xvco{index} control{index} iref{index} enable vdd osc{index} clk{index} vdd 0 vco",
        f"cload{index} clk{index} 0 100f",
    ]
    nets = ["control", "iref", "osc", "clk"]
    if load is not None:
        lines.append(f"xprescaler{index} osc{index} enable d2_{index} d2b{index} vdd 0 prescaler")
        nets += ["d2_", "d2b"]
    if load == "flop":
        lines.append(f"xdivider{index} d2_{index} q_b{index} vdd 0 0 vdd vdd q{index} q_b{index} sky130_fd_sc_hd__dfrbp_1")
    return lines, nets


def wires(nets, suffix=""):
    """Estimated wire loads, 5 fF on each net."""
    return [f"cw_{net}{suffix} {net}{suffix} 0 5f" for net in nets]


def search_deck(header, cells, values, bare=None, step=MAX_STEP):
    """VCO copies at fixed controls, each with its own bias running from the operating point.

    A bare copy at the control given, with no prescaler, follows the others; it has no even and odd
    split of its periods, so its cycle-to-cycle variation is what the simulator adds.
    """
    lines = ["* vco search", f".include {header}", OPTIONS, f".include {cells}", "vsupply vdd 0 {vdd}",
             "venable enable 0 {vdd}"]
    copies = [(value, "flop") for value in values] + ([(bare, None)] if bare is not None else [])
    for index, (value, load) in enumerate(copies):
        copy, nets = vco_copy(index, value, load)
        lines += copy + wires(nets, index)
    vectors = " ".join(f"v(clk{index})" for index in range(len(copies)))
    # The copies run from the operating point with osc held low at the start, in place of an enable edge,
    # because the vco's floor and clamp bias filter would take about 150 ns to charge after one.
    lines.append(".ic " + " ".join(f"v(osc{index})=0" for index in range(len(copies))))
    lines += [f".tran {step:.3g} {SEARCH_STOP:.4g}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {vectors}", "run", f"wrdata search.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_edges(folder, count, vdd):
    data = waves.read(folder / "search.txt")
    waves.expect_end(data, SEARCH_STOP, "search.txt")
    result = []
    for index in range(count):
        edges = measure.within(measure.crossings(data["time"], data[f"v(clk{index})"], vdd / 2), SEARCH_FROM, SEARCH_STOP)
        if edges.size < 8:
            raise measure.MeasureError(f"control point {index}: the ring does not run")
        result.append(edges)
    return result


def search(header, cells, folder, vdd):
    """Two rounds, the second around the first's interpolated crossing of 640 MHz at a 10 mV spacing.

    Over 10 mV the curve bends by well under 0.1 mV of control, and the open loop corrects what is left.

    Only the first divider stage loads the prescaler here, because the later stages do not reach the ring.
    The last round also gives the numerical floor of the period variation at this step limit, from a
    bare copy over its last 20 ns.
    """
    values = np.linspace(0.35, min(1.25, vdd - 0.1), 7)
    rounds = [(None, 0), (10e-3, 2)]
    for round_index, (spacing, count) in enumerate(rounds):
        if spacing is not None:
            values = centre + spacing * np.arange(-count, count + 1)
        bare = centre if round_index == len(rounds) - 1 else None
        step = COARSE_STEP if spacing is None else MAX_STEP
        run_ngspice(search_deck(header, cells, values, bare, step), folder, f"search{round_index}", 20)
        edges = search_edges(folder, values.size + (bare is not None), vdd)
        found = np.array([(edge.size - 1) / (edge[-1] - edge[0]) for edge in edges[:values.size]])
        above = np.nonzero(found >= TARGET_HZ)[0]
        if above.size == 0 or above[0] == 0:
            raise measure.MeasureError(f"640 MHz is not inside the searched controls: {found / 1e6}")
        upper = above[0]
        lower = upper - 1
        slope = (found[upper] - found[lower]) / (values[upper] - values[lower])
        centre = values[lower] + (TARGET_HZ - found[lower]) / slope
    floor = measure.cycle_to_cycle(edges[-1], SEARCH_STOP - 20e-9, SEARCH_STOP)
    return float(centre), float(slope), float(values[1] - values[0]), floor


def loop_deck(header, cells, vlock, vdd, stop, ref_first=None, enable_off=None, released=True, inner=None,
              reference=None, dividers_released=True, extra="", step=MAX_STEP, top=False):
    """The whole loop from the preset; with no ref_first the reference stays low, which times the first fb edge.

    reference, if given, is the reference source's line in place of a pulse from ref_first. With top, the deck
    holds the top cell, whose subcircuits cells must define, and inner's paths are those of loop_paths(True)."""
    paths = loop_paths(top)
    loop = paths["loop"]
    state = {f"{loop}.vctrl": f"{vlock:.6f}", f"{loop}.vc1": f"{vlock:.6f}",
             **start_state(vdd, released, dividers_released, top), **(inner or {})}
    conditions = " ".join(f"v({node})={value}" for node, value in state.items())
    if reference is None and ref_first is None:
        reference = "vref ref_source 0 0"
    elif reference is None:
        reference = f"vref ref_source 0 pulse(0 {{vdd}} {ref_first - 100e-12:.12g} 200p 200p 49.8n 100n)"
    if enable_off is None:
        enable = "venable enable_source 0 {vdd}"
    else:
        enable = f"venable enable_source 0 pwl(0 {{vdd}} {enable_off:.12g} {{vdd}} {enable_off + 200e-12:.12g} 0)"
    vectors = f"v(clk_out) v(ref_in) v({paths['fb']}) v({loop}.vctrl) v({loop}.vc1) i(vsupply)" + extra
    if top:
        instance = "xtop vdd 0 ref_in en clk_out lock cuypll"
    else:
        instance = "xpll vdd 0 ref_in en clk_out d2 fb rst_div_b cuypll_loop"
    return f"""* locked loop from the preset
.include {header}
{OPTIONS}
.include {cells}
.include {netlist.ROOT / 'spice/cuypll.spice'}
vsupply vdd 0 {{vdd}}
{reference}
rref ref_source ref_in 50
{enable}
renable enable_source en 50
{instance}
cload clk_out 0 100f
.ic {conditions}
.tran {step:.3g} {stop:.12g}
.control
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata loop.txt {vectors}
.endc
.end
"""


def offset_deck(header, cells, vlock, vdd, inner):
    """Detector, pump and filter copies at fixed skews of fb against ref, for the skew of zero net charge.

    fb comes through two kit inverters, the output stage of the divider's last flip-flop, so that its
    edge has the loop's shape. One copy also keeps the inner nodes of its detector and pump, which
    preset the loop.
    """
    lines = ["* pump charge against skew", f".include {header}", OPTIONS, f".include {cells}", "vsupply vdd 0 {vdd}"]
    conditions = []
    saved = []
    for index, skew in enumerate(OFFSET_SKEWS):
        lines += [
            f"vref{index} ref_source{index} 0 pulse(0 {{vdd}} {OFFSET_FIRST - 100e-12:.6g} 200p 200p 49.8n 100n)",
            f"rref{index} ref_source{index} ref{index} 50",
            f"vfb{index} fb_source{index} 0 pulse(0 {{vdd}} {OFFSET_FIRST - 100e-12 + skew:.6g} 100p 100p 49.9n 100n)",
            f"xfb_a{index} fb_source{index} 0 0 vdd vdd fb_mid{index} sky130_fd_sc_hd__inv_1",
            f"xfb_b{index} fb_mid{index} 0 0 vdd vdd fb{index} sky130_fd_sc_hd__inv_1",
            f"xbias{index} vdd iref{index} idle_vco{index} iref_pre{index} ok{index} vdd 0 bias",
            f"rvco{index} vdd idle_vco{index} 1",
            f"xprecharge{index} iref_pre{index} 0 filter{index} vc1{index} vdd 0 precharge",
            f"xpfd{index} ref{index} fb{index} vdd up{index} up_b{index} dn{index} dn_b{index} vdd 0 pfd",
            f"xcp{index} up{index} up_b{index} dn{index} dn_b{index} iref{index} vdd vctrl{index} vc1{index} vdd 0 cp",
            f"vsense{index} vctrl{index} filter{index} 0",
            f"xlpf{index} filter{index} vc1{index} 0 lpf",
        ]
        lines += [f"cw_{net}{index} {net}{index} 0 5f" for net in ("ref", "fb", "iref", "vctrl", "vc1", "up", "up_b", "dn", "dn_b")]
        conditions += [f"v(filter{index})={vlock:.6f}", f"v(vc1{index})={vlock:.6f}"]
        conditions += [f"v(xpfd{index}.{node})={value}" for node, value in
                       zip(("ra", "rb", "rc", "ru", "fa", "fbl", "fc", "fu"), (vdd, 0, vdd, 0, vdd, 0, vdd, 0))]
        saved += [f"v(ref{index})", f"v(fb{index})", f"i(vsense{index})"]
        if index == STATE_COPY:
            saved += [f"v(x{cell}{index}.{node})" for cell in ("pfd", "cp") for node in inner[cell]]
    lines += [".ic " + " ".join(conditions), f".tran {MAX_STEP:.3g} {OFFSET_STOP:.4g}", ".control",
              "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}", "run",
              f"wrdata offset.txt {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inner_state(folder, inner, top=False):
    """The inner nodes of the detector and pump of one offset copy after a whole period, as the loop's preset.

    The operating point leaves the series nodes of the detector's gates and the pump's switch nodes where
    a long idle puts them, up to 0.6 V from where a period in lock leaves them, and the charge that they
    share at the first edge moved fb by 22 ps at ss_hot, which took about 1 us to settle.
    """
    data = waves.read(folder / "offset.txt")
    waves.expect_end(data, OFFSET_STOP, "offset.txt")
    state = {}
    for cell, nodes in inner.items():
        for node in nodes:
            state[f"{loop_paths(top)['loop']}.x{cell}.{node}"] = f"{float(np.interp(STATE_AT, data['time'], data[f'v(x{cell}{STATE_COPY}.{node})'])):.6f}"
    return state


def zero_charge_skew(folder, vdd):
    """fb minus ref at the detector inputs where the pump's net charge per period is zero, from a line fit."""
    data = waves.read(folder / "offset.txt")
    waves.expect_end(data, OFFSET_STOP, "offset.txt")
    time = data["time"]
    end = OFFSET_STOP - 10e-9
    keep = (time >= OFFSET_FROM) & (time <= end)
    skews, charges = [], []
    for index in range(len(OFFSET_SKEWS)):
        ref = measure.within(measure.crossings(time, data[f"v(ref{index})"], vdd / 2), OFFSET_FROM, end)
        fb = measure.crossings(time, data[f"v(fb{index})"], vdd / 2)
        skews.append(measure.mean_offset(ref, fb, OFFSET_FROM, end))
        charges.append(np.trapezoid(data[f"i(vsense{index})"][keep], time[keep]) / ref.size)
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise measure.MeasureError("the pump's charge does not rise as fb falls behind ref")
    return -intercept / slope, slope


def open_loop_frequency(folder, vdd):
    """Output frequency of the loop held open with the filter at its preset, in the loop's own surroundings."""
    data = waves.read(folder / "loop.txt")
    waves.expect_end(data, OPEN_STOP, "loop.txt")
    edges = measure.within(measure.crossings(data["time"], data["v(clk_out)"], vdd / 2), OPEN_FROM, OPEN_STOP)
    if edges.size < 20:
        raise measure.MeasureError("the open loop gives fewer than 20 output edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def first_fb_edge(folder, vdd):
    """The first fb edge of the open loop; before it the detector has seen no edge, so released or not, the loop
    runs alike up to there."""
    data = waves.read(folder / "loop.txt")
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if edges.size == 0 or edges[0] > OPEN_FROM:
        raise measure.MeasureError(f"no fb edge in the first {OPEN_FROM * 1e9:g} ns")
    return float(edges[0])


def power_run(header, cells, vlock, vdd, ref_first, inner, folder):
    """Supply power of the top cell in lock, with the lock detector's gates running, over POWER_PERIODS reference
    periods after one that lets the detector come out of reset, and the width of the detector's skew pulse."""
    window_start = ref_first + REF_PERIOD
    window_end = window_start + POWER_PERIODS * REF_PERIOD
    stop = window_end + 1e-9
    run_ngspice(loop_deck(header, cells, vlock, vdd, stop, ref_first, inner=inner, extra=" v(xtop.xlockdet.skew)",
                          step=COARSE_STEP, top=True), folder, "loop", 60)

    data = waves.read(folder / "loop.txt")
    waves.expect_end(data, stop, "loop.txt")
    time = data["time"]
    ref_edges = measure.within(measure.crossings(time, data["v(ref_in)"], vdd / 2), window_start - 1e-9, stop)
    if ref_edges.size != POWER_PERIODS + 1:
        raise measure.MeasureError(f"{ref_edges.size} reference edges in the power window, {POWER_PERIODS + 1} expected")
    start, end = ref_edges[0], ref_edges[-1]
    power = measure.mean_power(time, np.full_like(time, vdd), -data["i(vsupply)"], start, end)

    # In lock the skew pulse is as wide as the clear path of the two pulse registers, which narrows the band
    # of errors that the detector always accepts.
    widths = measure.pulse_widths(time, data["v(xtop.xlockdet.skew)"], vdd / 2, start - REF_PERIOD / 2,
                                  end - REF_PERIOD / 2)
    if widths.size != POWER_PERIODS:
        raise measure.MeasureError(f"{widths.size} skew pulses of the lock detector in {POWER_PERIODS} periods")
    return power, float(np.mean(widths))


def main():
    top = bench.corner_value("corner") in top_corners(sys.argv[1:])
    folder, vdd, header, cells = bench.command_start("loop_cells.spice", TOP_FILES if top else ())

    vlock, kvco, spacing, floor = search(header, cells, folder, vdd)
    bench.report("vlock_v", vlock)
    bench.report("kvco_ghz_per_v", kvco / 1e9)
    bench.report("search_step_mv", spacing * 1e3)
    bench.report("step_floor_ps", floor * 1e12)

    # The copies of the search miss the loop's surroundings by a few tenths of a millivolt, and each
    # 0.1 mV left on C1 needs tens of ps of phase error over the slow pole to remove. The loop held
    # open at the preset gives the correction.
    opened = folder / "open"
    opened.mkdir(exist_ok=True)
    run_ngspice(loop_deck(header, cells, vlock, vdd, OPEN_STOP, released=False), opened, "loop", 20)
    open_frequency = open_loop_frequency(opened, vdd)
    correction = (TARGET_HZ - open_frequency) / kvco
    vlock += correction
    bench.report("preset_correction_mv", correction * 1e3)
    bench.report("preset_v", vlock)

    # The reference is placed where the pump's net charge is zero, so the loop starts at its own
    # offset. Started in phase, a 240 ps offset took about 1 us to settle.
    charge = folder / "offset"
    charge.mkdir(exist_ok=True)
    text = cells.read_text()
    inner = {cell: inner_nodes(text, cell) for cell in ("pfd", "cp")}
    run_ngspice(offset_deck(header, cells, vlock, vdd, inner), charge, "offset", 20)
    offset, gain = zero_charge_skew(charge, vdd)
    preset = inner_state(charge, inner)
    bench.report("expected_offset_ps", offset * 1e12)
    bench.report("pump_gain_ua", gain * 1e6)

    # The first fb edge of the open loop sets where the reference edges go. At the corrected preset the
    # ring runs at TARGET_HZ in place of open_frequency, a few parts in 10^4 apart, so the edge time is
    # scaled by their ratio (a few ps); scaling the ring's start-up as well errs by a fraction of that.
    ref_first = first_fb_edge(opened, vdd) * open_frequency / TARGET_HZ - offset
    bench.report("first_ref_ns", ref_first * 1e9)

    window_end = ref_first + PERIODS * REF_PERIOD
    enable_off = window_end + 2e-9
    stop = enable_off + IDLE_SETTLE + REF_PERIOD
    run_ngspice(loop_deck(header, cells, vlock, vdd, stop, ref_first, enable_off, inner=preset), folder, "loop", 120)

    data = waves.read(folder / "loop.txt")
    waves.expect_end(data, stop, "loop.txt")
    time = data["time"]
    locked = time <= enable_off
    edges = measure.crossings(time[locked], data["v(clk_out)"][locked], vdd / 2)
    ref_edges = measure.crossings(time[locked], data["v(ref_in)"][locked], vdd / 2)
    fb_edges = measure.crossings(time[locked], data["v(fb)"][locked], vdd / 2)
    if ref_edges.size != PERIODS + 1 or abs(ref_edges[-1] - window_end) > 1e-9:
        raise measure.MeasureError(f"{ref_edges.size} reference edges, {PERIODS + 1} expected")
    start, end = measure.last_periods(ref_edges, 4)
    supply = -data["i(vsupply)"]
    bench.report("phase_offset_ps", measure.phase_offset(ref_edges, fb_edges, start, end) * 1e12)
    bench.report("mean_offset_ps", measure.mean_offset(ref_edges, fb_edges, start, end) * 1e12)
    bench.report("offset_change_ps", abs(measure.offset_change(ref_edges, fb_edges, 4)) * 1e12)
    bench.report("c2c_pp_ps", measure.cycle_to_cycle(edges, start, end) * 1e12)
    bench.report("freq_error_pct", measure.frequency_error(edges, ref_edges, TARGET_HZ, start, end))
    bench.report("loop_power_mw", measure.mean_power(time, np.full_like(time, vdd), supply, start, end) * 1e3)
    bench.report("final_vc1_v", float(np.interp(end, time, data["v(xpll.vc1)"])))
    bench.report("vc1_drift_mv", float(np.interp(end, time, data["v(xpll.vc1)"]) - vlock) * 1e3)

    # supply current with en low after the loop has run, over one whole period of the running reference
    idle_start = enable_off + IDLE_SETTLE
    bench.report("idle_ua", measure.mean_power(time, np.ones_like(time), supply, idle_start,
                                               min(idle_start + REF_PERIOD, time[-1])) * 1e6)

    # The power row takes the whole circuit, so at the corners of --top-at a run of the top cell from the
    # same preset adds the lock detector's gates and their clock buffer. It costs about four times the
    # analog loop for each time point, so it runs apart from the locked run, for the power window only
    # and at the coarser step, which moves the ring by under 0.1%.
    if top:
        powered = folder / "top"
        powered.mkdir(exist_ok=True)
        power, pulse = power_run(header, cells, vlock, vdd, ref_first, inner_state(charge, inner, top=True), powered)
        bench.report("power_mw", power * 1e3)
        bench.report("lockdet_pulse_ps", pulse * 1e12)


if __name__ == "__main__":
    bench.guarded(main, "lock")
