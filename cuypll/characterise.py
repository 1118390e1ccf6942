"""Block runs at one corner that give the loop model its parameters."""

import math
import resource
import sys

import numpy as np
from scipy import optimize

from cuypll import lock, measure, waves
from cuypll.lock import wires

TARGET_HZ = lock.TARGET_HZ
D2_PERIOD = 2 / TARGET_HZ

TABLE_SPACING = 0.1
TABLE_STEP = lock.COARSE_STEP
TABLE_GROUP = 4

# Each ring starts from the operating point with osc held low. Its first two periods run about 0.2%
# short while the starving mirrors settle, so they are left out. The floor (310 to 390 MHz) puts the
# fourth edge near 13 ns.
SETTLE_EDGES = 2
TABLE_STOP = 14e-9
LONG_STOP = 40e-9

# The first edge comes about 1.2 periods after the start, so two periods after the settling ones end
# near 5.2 periods.
TABLE_PERIODS = 5.6

# Relative fall of the tuning curve taken as numerical. On the floor, with the control device off, the
# points differ by under 0.01%, and the 20 ps step moves a frequency by up to 0.05%.
FLAT = 5e-4

PAIR_SPACING = 10e-3
# At the table's step the divider delay read 6 to 14 ps long against a 5 ps step. At the lock bench's
# step it reads 3 ps long, and the pair gives that bench's own crossing.
PAIR_STEP = lock.MAX_STEP
PAIR_STOP = 13e-9
RELEASE_AT = 4e-9
RELEASE_EDGE = 200e-12

PUMP_SPACING = 0.05

PFD_FIRST = 10e-9
PFD_PERIOD = 100e-9
PFD_STOP = PFD_FIRST + PFD_PERIOD + 10e-9
PFD_CONTROL = 0.8

PRE_START = 1e-9
PRE_END = 401e-9
VCO_ENABLE = 395e-9

ENABLE_AT = 5e-9
BIAS_STOP = 600e-9

FILTER_FROM = 1e3
FILTER_TO = 1e9
FIT_LIMIT = 0.03

MIRROR_LOAD = "sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(deck, folder, minutes=10):
    """One deck in its own folder, named after the folder; the CPU time goes to stderr."""
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    lock.run_ngspice(deck, folder, folder.name, minutes)
    print(f"characterise: {folder.name} took {cpu_seconds() - start:.1f} s of CPU", file=sys.stderr, flush=True)


def deck_text(title, header, cells, body, analysis, output, vectors, saved=None):
    lines = [f"* {title}", f".include {header}", lock.OPTIONS, f".include {cells}", "vsupply vdd 0 {vdd}", *body,
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved or vectors)}", analysis,
             f"wrdata {output} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_nodeset(path, vdd):
    """Start values that keep the operating point off the bias's zero-current solution."""
    return (f".nodeset v({path}.pgp)={vdd - 0.8:.4g} v({path}.pgc)={vdd - 0.85:.4g} v({path}.ap)=0.63 "
            f"v({path}.xc)=0.62 v({path}.gc)=1.4 v({path}.nb)=0.77")


def controls_to(vdd, spacing):
    """Equal steps from 0 V to exactly vdd, none wider than spacing."""
    count = math.ceil(vdd / spacing - 1e-9)
    return [round(vdd * index / count, 9) for index in range(count + 1)]


# vco copies

def ring_lines(index, control, release=None):
    """A copy of the lock bench's search; with a release time, the whole divider in place of its first stage."""
    lines, nets = lock.vco_copy(index, control, "flop" if release is None else "prescaler")
    if release is not None:
        # whole divider, released through its own source, with a held detector as the load on fb
        lines += [
            f"vreset{index} reset_source{index} 0 pwl(0 0 {release:.6g} 0 {release + RELEASE_EDGE:.6g} {{vdd}})",
            f"rreset{index} reset_source{index} rst_div{index} 50",
            f"xdiv{index} d2_{index} rst_div{index} fb{index} vdd 0 div32",
            f"xpfd{index} 0 fb{index} 0 up{index} up_b{index} dn{index} dn_b{index} vdd 0 pfd",
        ]
        nets += ["rst_div", "fb", "up", "up_b", "dn", "dn_b"]
    return lines + wires(nets, index)


def ring_deck(header, cells, controls, stop, releases=(), step=TABLE_STEP):
    """VCO copies as in the lock bench's search, each with its own bias, started at once from the operating
    point; releases adds copies with the whole divider, as (control, release time) pairs."""
    body = ["venable enable_source 0 {vdd}", "renable enable_source enable 50"]
    starts, vectors = [], []
    copies = [(control, None) for control in controls] + list(releases)
    for index, (control, release) in enumerate(copies):
        body += ring_lines(index, control, release)
        starts.append(f"v(osc{index})=0")
        vectors.append(f"v(clk{index})")
        if release is not None:
            vectors += [f"v(osc{index})", f"v(d2_{index})", f"v(rst_div{index})", f"v(fb{index})"]
            vectors += [f"v(xdiv{index}.q{stage})" for stage in range(1, 5)]
    body += [".ic " + " ".join(starts), f".tran {step:.3g} {stop:.9g}"]
    return deck_text("vco copies at fixed controls", header, cells, body, "run", "rings.txt", vectors)


def ring_frequency(time, clock, level):
    """Mean frequency over the whole periods after the settling ones, an even number where there are two or more."""
    edges = measure.crossings(time, clock, level)[SETTLE_EDGES:]
    periods = edges.size - 1
    if periods < 1:
        raise measure.MeasureError(f"{edges.size + SETTLE_EDGES} clock edges, too few for a period")
    if periods >= 2:
        periods -= periods % 2
    return float(periods / (edges[periods] - edges[0]))


def read_rings(path, count, stop, vdd):
    """Frequencies of the copies in a rings file, None for a copy with too few edges."""
    data = waves.read(path, [f"v(clk{index})" for index in range(count)])
    waves.expect_end(data, stop, str(path))
    found = []
    for index in range(count):
        try:
            found.append(ring_frequency(data["time"], data[f"v(clk{index})"], vdd / 2))
        except measure.MeasureError:
            found.append(None)
    return found


def check_table(controls, frequencies, flat=FLAT):
    """The table with numerical dips on the floor lifted; a larger fall fails."""
    frequencies = np.asarray(frequencies, float)
    highest = np.maximum.accumulate(frequencies)
    fall = (highest - frequencies) / highest
    if np.any(fall > flat):
        worst = int(np.argmax(fall))
        raise measure.MeasureError(f"the tuning curve falls by {fall[worst] * 100:.3g}% at {controls[worst]:.3g} V")
    return [float(value) for value in highest]


def crossing(controls, frequencies, target=TARGET_HZ):
    """Control where the curve first reaches target, interpolated between the two points around it."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    above = np.nonzero(frequencies >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasureError(f"{target / 1e6:g} MHz lies outside {frequencies.min() / 1e6:.1f} to "
                                   f"{frequencies.max() / 1e6:.1f} MHz")
    upper = above[0]
    lower = upper - 1
    slope = (frequencies[upper] - frequencies[lower]) / (controls[upper] - controls[lower])
    return float(controls[lower] + (target - frequencies[lower]) / slope)


def pair_crossing(controls, frequencies, target=TARGET_HZ):
    """Control of target and the slope, from two points, within them or just beyond."""
    (low, high), (low_frequency, high_frequency) = controls, frequencies
    slope = (high_frequency - low_frequency) / (high - low)
    if not slope > 0:
        raise measure.MeasureError("the pair around the crossing does not rise")
    return float(low + (target - low_frequency) / slope), float(slope)


def vco_table(header, cells, folder, vdd):
    """The tuning curve from the bottom up, a few copies a deck.

    One deck of every copy took 0.43 s of CPU per copy and ns, against 0.22 s in decks of four, because
    each step waits for the copy that converges last. Each deck stops when the fastest ring of the decks
    below has passed the edges it needs; the curve rises, so no ring of the deck is slower.
    """
    controls = controls_to(vdd, TABLE_SPACING)
    frequencies = []
    for first in range(0, len(controls), TABLE_GROUP):
        group = controls[first:first + TABLE_GROUP]
        stop = min(TABLE_STOP, TABLE_PERIODS / max(frequencies)) if frequencies else TABLE_STOP
        run = folder / f"table{first // TABLE_GROUP}"
        simulate(ring_deck(header, cells, group, stop), run)
        found = read_rings(run / "rings.txt", len(group), stop, vdd)

        # a ring under about 300 MHz, or slower than the curve below it, is run again for longer
        for index, value in enumerate(found):
            if value is None:
                run = folder / f"long{first + index}"
                simulate(ring_deck(header, cells, [group[index]], LONG_STOP), run)
                found[index] = read_rings(run / "rings.txt", 1, LONG_STOP, vdd)[0]
                if found[index] is None:
                    raise measure.MeasureError(f"control {group[index]:.3g} V: the ring does not run")
        frequencies += found
    return controls, check_table(controls, frequencies)


# prescaler and divider

def last_before(edges, times):
    """The latest edge before each time, nan where there is none."""
    edges = np.asarray(edges, float)
    times = np.atleast_1d(np.asarray(times, float))
    index = np.searchsorted(edges, times, side="left") - 1
    found = np.full(times.shape, np.nan)
    found[index >= 0] = edges[index[index >= 0]]
    return found


def prescaler_delays(osc_rising, osc_falling, d2_rising, start):
    """Delay from the rising osc edge to each d2 rising edge after start.

    The slave passes the master while osc is low, so d2 follows a falling osc edge. The delay is taken
    from the rising edge before that one, the VCO edge that the loop model counts.
    """
    d2 = measure.within(d2_rising, start, np.inf)
    rising = last_before(osc_rising, last_before(osc_falling, d2))
    keep = np.isfinite(rising)
    if not keep.any():
        raise measure.MeasureError("no d2 edge after a whole osc period")
    return d2[keep] - rising[keep]


def divider_cause(fb_edge, stages):
    """The d2 edge that sets off fb_edge, traced back through the ripple.

    stages holds the rising edges of each stage's clock, from the last stage's (q4) back to d2.
    """
    edge = fb_edge
    for edges in stages:
        edge = last_before(edges, edge)[0]
        if not np.isfinite(edge):
            raise measure.MeasureError(f"no clock edge before the divider edge at {fb_edge:.6g} s")
    return float(edge)


def divider_start(release, d2_rising, cause):
    """d2 rising edges from the reset's release up to the one that sets off the first fb edge, that one included."""
    if cause <= release:
        raise measure.MeasureError("the first fb edge comes from a d2 edge before the release")
    d2 = np.asarray(d2_rising, float)
    return int(np.count_nonzero((d2 > release) & (d2 <= cause)))


def read_pair(path, vdd, controls):
    """Crossing, slope, prescaler and divider delays and the divider's first count from the two divider copies.

    The divider's delay and count come from the copy whose release lies further from a d2 edge, because a
    release just before an edge can slow the first stage.
    """
    names = [f"v({name}{index})" for index in range(2) for name in ("clk", "osc", "d2_", "rst_div", "fb")]
    data = waves.read(path, names + [f"v(xdiv{index}.q{stage})" for index in range(2) for stage in range(1, 5)])
    waves.expect_end(data, PAIR_STOP, str(path))
    time, level = data["time"], vdd / 2

    def edges(name, rising=True):
        return measure.crossings(time, data[f"v({name})"], level, rising)

    frequencies, prescaler, starts = [], [], []
    for index in range(2):
        frequencies.append(ring_frequency(time, data[f"v(clk{index})"], level))
        d2 = edges(f"d2_{index}")
        prescaler.append(np.mean(prescaler_delays(edges(f"osc{index}"), edges(f"osc{index}", False), d2, RELEASE_AT)))
        release, fb = edges(f"rst_div{index}"), edges(f"fb{index}")
        if release.size != 1 or fb.size == 0:
            raise measure.MeasureError(f"divider copy {index}: {release.size} releases and {fb.size} fb edges")
        cause = divider_cause(fb[0], [edges(f"xdiv{index}.q{stage}") for stage in (4, 3, 2, 1)] + [d2])
        clearance = float(np.min(np.abs(d2 - release[0]))) if d2.size else 0.0
        starts.append((clearance, fb[0] - cause, divider_start(release[0], d2, cause)))
    lock_control, kvco = pair_crossing(controls, frequencies)
    _, divider, first = max(starts)
    return lock_control, kvco, float(np.mean(prescaler)), float(divider), first


def pair_and_delays(header, cells, folder, vdd, centre):
    """Two copies 10 mV either side of the table's crossing, each with the whole divider.

    The second release lies half a d2 period after the first, so at least one of them is clear of a d2 edge.
    """
    controls = [centre - PAIR_SPACING, centre + PAIR_SPACING]
    releases = [(controls[0], RELEASE_AT), (controls[1], RELEASE_AT + D2_PERIOD / 2)]
    run = folder / "pair"
    simulate(ring_deck(header, cells, [], PAIR_STOP, releases, PAIR_STEP), run)
    return read_pair(run / "rings.txt", vdd, controls)


# pump

def pump_deck(header, cells, vdd, controls):
    """Two pumps as in the pump bench, one with up on and one with dn on, on one swept control."""
    body = ["venable enable_source 0 {vdd}", "renable enable_source en 50", "vcontrol sweep 0 0",
            ".subckt mirror_load iout vdd", f"xm iout iout vdd vdd {MIRROR_LOAD}", ".ends"]
    level = {True: "{vdd}", False: "0"}
    for side, up in (("up", True), ("dn", False)):
        body += [
            f"xbias_{side} en iref_{side} iref_vco_{side} iref_pre_{side} ok_{side} vdd 0 bias",
            f"xload_vco_{side} iref_vco_{side} vdd mirror_load",
            f"xload_pre_{side} iref_pre_{side} vdd mirror_load",
            f"vup_{side} up_source_{side} 0 {level[up]}",
            f"vup_b_{side} up_b_source_{side} 0 {level[not up]}",
            f"vdn_{side} dn_source_{side} 0 {level[not up]}",
            f"vdn_b_{side} dn_b_source_{side} 0 {level[up]}",
        ]
        body += [f"r{port}_{side} {port}_source_{side} {port}_{side} 50" for port in ("up", "up_b", "dn", "dn_b")]
        body += [
            f"xcp_{side} up_{side} up_b_{side} dn_{side} dn_b_{side} iref_{side} en vctrl_{side} vc1_{side} vdd 0 cp",
            f"xlpf_{side} vctrl_{side} vc1_{side} 0 lpf",
            f"vsense_{side} sweep sense_{side} 0",
            f"rsense_{side} sense_{side} vctrl_{side} 1",
        ]
        body += wires(("iref", "vctrl", "vc1", "up", "up_b", "dn", "dn_b"), f"_{side}")
        body += [bias_nodeset(f"xbias_{side}", vdd),
                 f".nodeset v(iref_{side})={vdd - 0.8:.4g} v(xcp_{side}.pcas)={vdd - 1.1:.4g} "
                 f"v(xcp_{side}.ncas)=0.95 v(xcp_{side}.nb)=0.69"]

    # the stop lies a quarter step past vdd, so that rounding neither drops nor repeats the last point
    step = controls[1] - controls[0]
    analysis = f"dc vcontrol 0 {vdd + step / 4:.9g} {step:.9g}"
    return deck_text("pump current against the control", header, cells, body, analysis, "pump.txt",
                     ["i(vsense_up)", "i(vsense_dn)"])


def read_pump(path, controls):
    """Up current into the control node and down current out of it, both positive when the pump works."""
    data = waves.read(path, ["v-sweep", "i(vsense_up)", "i(vsense_dn)"])
    sweep = data["v-sweep"]
    if sweep.size != len(controls) or np.max(np.abs(sweep - np.asarray(controls))) > 1e-6:
        raise measure.MeasureError(f"{path}: the sweep holds {sweep.size} points, not {len(controls)} from 0 to "
                                   f"{controls[-1]} V")
    return [float(value) for value in -data["i(vsense_up)"]], [float(value) for value in data["i(vsense_dn)"]]


def pump_sweep(header, cells, folder, vdd):
    controls = controls_to(vdd, PUMP_SPACING)
    run = folder / "pump"
    simulate(pump_deck(header, cells, vdd, controls), run)
    return (controls, *read_pump(run / "pump.txt", controls))


# detector

def pfd_deck(header, cells):
    """The detector's in-phase case as in its bench: a pump with its bias as the load, the control held at 0.8 V."""
    pulse = f"pulse(0 {{vdd}} {PFD_FIRST - 100e-12:.6g} 200p 200p {PFD_PERIOD / 2 - 200e-12:.6g} {PFD_PERIOD:.6g})"
    body = [
        f"vref ref_source 0 {pulse}", "rref ref_source ref 50",
        f"vfb fb_source 0 {pulse}", "rfb fb_source fb 50",
        "vrun run_source 0 pwl(0 0 5n 0 5.2n {vdd})", "rrun run_source rst_b 50",
        "xpfd ref fb rst_b up up_b dn dn_b vdd 0 pfd",
        "xbias vdd iref idle_vco idle_pre ok vdd 0 bias",
        f"xidle_vco idle_vco idle_vco vdd vdd {MIRROR_LOAD}",
        f"xidle_pre idle_pre idle_pre vdd vdd {MIRROR_LOAD}",
        f"vcontrol control 0 {PFD_CONTROL}", "rcontrol control vctrl 1",
        "xcp up up_b dn dn_b iref vdd vctrl vc1 vdd 0 cp",
        "cvc1 vc1 0 1p",
        *wires(("ref", "fb", "rst_b", "up", "up_b", "dn", "dn_b", "iref")),
        ".nodeset v(xbias.pgp)={vdd-0.7} v(xbias.pgc)={vdd-0.75} v(xbias.ap)=0.6 v(xbias.xc)=0.58 v(xbias.gc)=1.3 "
        "v(xbias.nb)=0.75",
        f".tran 5p {PFD_STOP:.4g} 0 20p",
    ]
    return deck_text("detector reset with ref and fb in phase", header, cells, body, "run", "pfd.txt",
                     ["v(up)", "v(dn)"])


def reset_width(time, up, down, level, start, stop):
    """Mean width of the up and dn pulses that rise between start and stop, one of each."""
    widths = []
    for name, value in (("up", up), ("dn", down)):
        found = measure.pulse_widths(time, value, level, start, stop)
        if found.size != 1:
            raise measure.MeasureError(f"{name}: {found.size} pulses after the reference edge")
        widths.append(found[0])
    return float(np.mean(widths))


def read_pfd(path, vdd):
    """The pulse of the second reference edge; the first, 10 ns after the operating point, is 9 ps wider at tt."""
    data = waves.read(path, ["v(up)", "v(dn)"])
    waves.expect_end(data, PFD_STOP, str(path))
    return reset_width(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, PFD_FIRST + PFD_PERIOD - 1e-9, PFD_STOP)


def pfd_reset(header, cells, folder, vdd):
    run = folder / "pfd"
    simulate(pfd_deck(header, cells), run)
    return read_pfd(run / "pfd.txt", vdd)


# precharge

def precharge_deck(header, cells):
    """The precharge bench's set-up up to the end of pre."""
    body = [
        "xbias vdd vdd iref_vco iref_pre bias_ok vdd 0 bias",
        f"vpre pre_source 0 pwl(0 0 {PRE_START:.6g} 0 {PRE_START + 0.2e-9:.6g} {{vdd}} {PRE_END:.6g} {{vdd}})",
        "rpre pre_source pre 50",
        f"venable enable_source 0 pwl(0 0 {VCO_ENABLE:.6g} 0 {VCO_ENABLE + 0.2e-9:.6g} {{vdd}})",
        "renable enable_source en 50",
        "xprecharge iref_pre pre vctrl vc1 vdd 0 precharge",
        "xlpf vctrl vc1 0 lpf",
        "xvco vctrl iref_vco en 0 osc clk_out vdd 0 vco",
        "xprescaler osc en d2 d2_b vdd 0 prescaler",
        "xdiv32 d2 rst_b fb vdd 0 div32",
        "vreset reset_source 0 pwl(0 0 1n 0 1.1n {vdd})", "rreset reset_source rst_b 50",
        "cload clk_out 0 100f",
        *wires(("vctrl", "vc1", "iref_pre", "osc", "d2", "d2_b", "fb", "pre")),
        # en low discharges the loop's filter, so pre starts from 0 V and not from where leakage leaves it
        ".ic v(vctrl)=0 v(vc1)=0",
        f".tran 20p {PRE_END:.6g} 0 1n",
    ]
    return deck_text("filter precharge from the control-device replica", header, cells, body, "run",
                     "precharge.txt", ["v(pre)", "v(vctrl)", "v(vc1)"])


def settling(time, value, start, stop):
    """Final value, time constant and start of the exponential that the approach after start ends on,
    fitted to the samples up to stop. The start is the time after start at which that exponential
    leaves 0 V.

    The replica slews at first and its local time constant drifts until the last 2% of the change, so the
    fit takes the part after the value has made 1 - 1/e^4 of the change seen by stop. A fit that misses a
    sample by more than 0.1% of the change fails. Where the time constant is long against that stretch
    the final value is a long extrapolation, but the model reads the curve only up to the fall of pre,
    which is where the run ends.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    initial, last = np.interp(start, time, value), np.interp(stop, time, value)
    change = last - initial
    if change < 1e-3:
        raise measure.MeasureError(f"the voltage rises by {change * 1e3:.3g} mV only")
    inside = (time >= start) & (time <= stop)
    found = measure.crossings(time[inside], value[inside], initial + (1 - math.exp(-4)) * change)
    if found.size == 0:
        raise measure.MeasureError("the voltage does not make 98% of its change")
    tail = inside & (time >= found[0])
    if np.count_nonzero(tail) < 8:
        raise measure.MeasureError(f"{np.count_nonzero(tail)} samples after the slew, too few to fit")
    t, v = time[tail] - found[0], value[tail]

    # start from three points equally spaced over the tail, exact for an exponential
    span = t[-1]
    a, b, c = np.interp([0, span / 2, span], t, v)
    ratio = (c - b) / (b - a) if b != a else 0.0
    if not 0 < ratio < 1:
        raise measure.MeasureError("the tail does not settle")
    final = c + (c - b) * ratio / (1 - ratio)
    guess = [final, final - a, -span / 2 / math.log(ratio)]

    def curve(x, final, amplitude, tau):
        return final - amplitude * np.exp(-x / tau)

    try:
        (final, amplitude, tau), _ = optimize.curve_fit(curve, t, v, p0=guess, maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise measure.MeasureError(f"the exponential fit fails: {error}") from None
    worst = float(np.max(np.abs(curve(t, final, amplitude, tau) - v)))
    if not tau > 0 or worst > 1e-3 * change or final <= initial or amplitude <= 0:
        raise measure.MeasureError(f"the tail is not a rising exponential (time constant {tau * 1e9:.3g} ns over "
                                   f"{span * 1e9:.3g} ns, worst miss {worst * 1e3:.3g} mV)")
    leaves = found[0] - start + tau * math.log(amplitude / (final - initial))
    return float(final), float(tau), float(leaves)


def read_precharge(path, vdd):
    """Final values, time constants and starts of vctrl and vc1 from the rise of pre."""
    data = waves.read(path, ["v(pre)", "v(vctrl)", "v(vc1)"])
    waves.expect_end(data, PRE_END, str(path))
    time = data["time"]
    rises = measure.crossings(time, data["v(pre)"], vdd / 2)
    if rises.size != 1:
        raise measure.MeasureError(f"pre rises {rises.size} times")
    return {"control": settling(time, data["v(vctrl)"], rises[0], PRE_END),
            "c1": settling(time, data["v(vc1)"], rises[0], PRE_END)}


def precharge(header, cells, folder, vdd):
    run = folder / "precharge"
    simulate(precharge_deck(header, cells), run)
    return read_precharge(run / "precharge.txt", vdd)


# bias

def bias_deck(header, cells):
    """The bias from an en edge with the consumers of the start-up bench and the sequencer on bias_ok."""
    body = [
        f"venable enable_source 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 0.2e-9:.6g} {{vdd}})",
        "renable enable_source en 50",
        "vref ref_source 0 0", "rref ref_source ref 50",
        "xbias en iref_cp iref_vco iref_pre bias_ok vdd 0 bias",
        "xsequencer en bias_ok ref rst_b rst_div_b pre vdd 0 sequencer",
        "xcp 0 vdd 0 vdd iref_cp en pump_out pump_c1 vdd 0 cp",
        "rpump pump_out hold 1k", "cpump pump_c1 0 1p", "vhold hold 0 0.8",
        "xvco hold iref_vco 0 0 osc clk vdd 0 vco", "cclk clk 0 100f",
        "xprecharge iref_pre 0 pre_out pre_c1 vdd 0 precharge",
        "cpre_out pre_out 0 1p", "cpre_c1 pre_c1 0 1p",
        *wires(("en", "ref", "iref_cp", "iref_vco", "iref_pre", "bias_ok", "rst_b", "rst_div_b", "pre")),
        f".tran 0.5n {BIAS_STOP:.4g} 0 1n",
    ]
    return deck_text("bias start-up from an en edge", header, cells, body, "run", "bias.txt", ["v(en)", "v(bias_ok)"])


def first_rise(time, value, level, after, what):
    edges = measure.within(measure.crossings(time, value, level), after, np.inf)
    if edges.size == 0:
        raise measure.MeasureError(f"{what} never rises")
    return float(edges[0])


def read_bias(path, vdd):
    data = waves.read(path, ["v(en)", "v(bias_ok)"])
    waves.expect_end(data, BIAS_STOP, str(path))
    time = data["time"]
    enable = first_rise(time, data["v(en)"], vdd / 2, 0.0, "en")
    return first_rise(time, data["v(bias_ok)"], vdd / 2, enable, "bias_ok") - enable


def bias_delay(header, cells, folder, vdd):
    run = folder / "bias"
    simulate(bias_deck(header, cells), run)
    return read_bias(run / "bias.txt", vdd)


# filter

def filter_deck(header, cells, bias):
    body = [f"vtest vctrl 0 dc {bias:.6f} ac 1", "xlpf vctrl vc1 0 lpf",
            f".ac dec 20 {FILTER_FROM:.4g} {FILTER_TO:.4g}"]
    analysis = "run\nlet conductance = real(-i(vtest))\nlet susceptance = imag(-i(vtest))"
    return deck_text("filter admittance at vctrl", header, cells, body, analysis, "filter.txt",
                     ["conductance", "susceptance"], ["i(vtest)"])


def admittance(frequency, r, c1, c2):
    omega = 2j * np.pi * np.asarray(frequency, float)
    return omega * c2 + omega * c1 / (1 + omega * r * c1)


def fit_filter(frequency, measured):
    """R, C1 and C2, fitted by least squares on the relative error, and the worst relative residual.

    A linear fit of Y (1 + jwRC1) = jw(C1 + C2) - w^2 R C1 C2 starts a Gauss-Newton fit in the logarithms
    of the three values.
    """
    frequency, measured = np.asarray(frequency, float), np.asarray(measured, complex)
    if frequency.size < 6 or frequency.size != measured.size or np.any(measured == 0):
        raise measure.MeasureError("too few admittance points to fit")
    omega = 2 * np.pi * frequency
    weight = 1 / np.abs(measured)
    columns = np.column_stack([1j * omega, -omega ** 2 + 0j, -1j * omega * measured]) * weight[:, None]
    system = np.vstack([columns.real, columns.imag])
    target = np.concatenate([(measured * weight).real, (measured * weight).imag])

    # the columns differ by tens of decades, so they are solved at unit norm
    norms = np.linalg.norm(system, axis=0)
    solution, *_ = np.linalg.lstsq(system / norms, target, rcond=None)
    total, product, series = solution / norms
    c2 = product / series if series > 0 else -1.0
    c1 = total - c2
    if total <= 0 or product <= 0 or series <= 0 or c1 <= 0:
        raise measure.MeasureError("the admittance does not have the shape of the filter")
    values = np.log([series / c1, c1, c2])

    def residual(logs):
        error = admittance(frequency, *np.exp(logs)) / measured - 1
        return np.concatenate([error.real, error.imag])

    for _ in range(50):
        error = residual(values)
        jacobian = np.empty((error.size, 3))
        for column in range(3):
            shifted = values.copy()
            shifted[column] += 1e-6
            jacobian[:, column] = (residual(shifted) - error) / 1e-6
        change, *_ = np.linalg.lstsq(jacobian, -error, rcond=None)
        values += change
        if np.max(np.abs(change)) < 1e-10:
            break
    r, c1, c2 = np.exp(values)
    worst = float(np.max(np.abs(admittance(frequency, r, c1, c2) / measured - 1)))
    return float(r), float(c1), float(c2), worst


def read_filter(path):
    data = waves.read(path, ["conductance", "susceptance"])
    frequency = data["frequency"]
    if frequency[0] > FILTER_FROM * 1.01 or frequency[-1] < FILTER_TO * 0.99:
        raise measure.MeasureError(f"{path}: the sweep does not cover {FILTER_FROM:g} to {FILTER_TO:g} Hz")
    r, c1, c2, worst = fit_filter(frequency, data["conductance"] + 1j * data["susceptance"])
    print(f"characterise: filter fit, worst relative residual {worst * 100:.3g}%", file=sys.stderr, flush=True)
    if worst > FIT_LIMIT:
        raise measure.MeasureError(f"the filter fit misses the admittance by {worst * 100:.3g}%")
    return r, c1, c2


def filter_values(header, cells, folder, bias):
    run = folder / "filter"
    simulate(filter_deck(header, cells, bias), run)
    return read_filter(run / "filter.txt")


def characterise(header, cells, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    controls, frequencies = vco_table(header, cells, folder, vdd)
    lock_control, kvco, prescaler_delay, divider_delay, divider_first = pair_and_delays(
        header, cells, folder, vdd, crossing(controls, frequencies))
    pump_control, pump_up, pump_down = pump_sweep(header, cells, folder, vdd)
    reset = pfd_reset(header, cells, folder, vdd)
    landing = precharge(header, cells, folder, vdd)
    bias_ok = bias_delay(header, cells, folder, vdd)
    filter_r, filter_c1, filter_c2 = filter_values(header, cells, folder, lock_control)
    print(f"characterise: {cpu_seconds() - start:.1f} s of CPU in all", file=sys.stderr, flush=True)
    return {
        "vdd": float(vdd),
        "vco_control": controls,
        "vco_frequency": frequencies,
        "lock_control": lock_control,
        "kvco": kvco,
        "pump_control": pump_control,
        "pump_up": pump_up,
        "pump_down": pump_down,
        "pfd_reset": reset,
        "prescaler_delay": prescaler_delay,
        "divider_delay": divider_delay,
        "divider_first": divider_first,
        "precharge_control": landing["control"][0],
        "precharge_tau": landing["control"][1],
        "precharge_start": landing["control"][2],
        "precharge_c1": landing["c1"][0],
        "precharge_c1_tau": landing["c1"][1],
        "precharge_c1_start": landing["c1"][2],
        "bias_ok": bias_ok,
        "filter_r": filter_r,
        "filter_c1": filter_c1,
        "filter_c2": filter_c2,
    }
