"""Estimated rms jitter of the locked loop at its output, from .noise runs of the VCO's control path and the
pump, a closed form for the ring's own white noise, and the linearised loop.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate. Spectra are single-sided throughout: a voltage or current density S (V^2/Hz, A^2/Hz) as ngspice's
.noise gives it, and a phase density S_phi (rad^2/Hz) that is twice the single-sideband L(f). The rms jitter
is sqrt(integral of S_phi from 10 kHz to 5 MHz) / (2 pi 640 MHz).
"""

import re
import resource
from pathlib import Path

import numpy as np

from cuypll import lock, loop as linear, measure, probe, waves
from cuypll.bias_loops import FROM_SUPPLY, NODESET

BOLTZMANN = 1.380649e-23
OUTPUT_HZ = 640e6
BAND_LOW = 10e3
BAND_HIGH = 5e6
POINTS_PER_DECADE = 20
GRID_POINTS = 1500
CELL = "vco"
HELD = "vco_held"
RING_POWER = "vco_ring"

# ring white noise after Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators"
# (IEEE JSSC, 1999), its expression for a single-ended ring, with eta near 1 and Vchar = Vdsat / gamma
ETA = 1.0
VDSAT = 0.2
# gamma of 1 rather than the long-channel 2/3 leaves margin for the excess noise of short devices
GAMMA = 1.0

# The reference's edge rises over 200 ps from the 50 Ohm source into at least the 5 fF wire load at ref_in.
# Its noise is taken as kT/C on that wire load alone, the largest value that the real load can give.
REFERENCE_EDGE = 200e-12
REFERENCE_LOAD = 5e-15

TRANSIENT_STEP = 12e-12
TRANSIENT_FROM = 20e-9
TRANSIENT_STOP = 40e-9

SPARSE = "Using SPARSE"
BIAS_GATE = re.compile(r"^bias_gate (\S+)\s*$", re.MULTILINE)
# the bias's output mirror gate sits near 0.7 V while it runs and near 0 in its zero-current state
BIAS_RUNNING = 0.4
FAILURE = re.compile(r"(?i)\berror\b|singular|timestep too small|klu")
HIGH_VOLTAGE = re.compile(r"(?i)g5v0d10v5")
# a device's own total: a MOSFET's vector without a part suffix, a resistor's body and head without theirs
DEVICE_VECTOR = re.compile(r"^onoise[._][mr]\.(.+?)\.(?:msky130_fd_pr__\w+|x0\.r(?:body|head))$")
SPECTRA = "jitter_spectra.csv"


# spectra and integration

def integrate(frequency, density, low=None, high=None):
    """Integral of a density over frequency, exact on each interval where it is a power law of frequency.

    Sums of a white and a 1/f^2 part are integrated to well under 1% on 20 points a decade."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise measure.MeasureError("frequency and density differ in length or hold under two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("frequencies are not positive and rising")
    check_spectrum(density, "integrand")
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise measure.MeasureError(f"{low:g} to {high:g} Hz is not inside the spectrum")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    values = power_interpolate(frequency, density, grid)

    f1, f2, s1, s2 = grid[:-1], grid[1:], values[:-1], values[1:]
    total = 0.0
    for a, b, sa, sb in zip(f1, f2, s1, s2):
        if sa <= 0 or sb <= 0:
            total += (sa + sb) / 2 * (b - a)
            continue
        slope = np.log(sb / sa) / np.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += sa * a * np.log(b / a)
        else:
            total += sa * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return float(total)


def power_interpolate(frequency, density, points):
    """Log-log interpolation, linear where a density reaches zero."""
    frequency, density, points = (np.asarray(item, float) for item in (frequency, density, points))
    if np.all(density > 0):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    return np.interp(points, frequency, density)


def check_spectrum(density, name):
    density = np.asarray(density, float)
    if density.size == 0 or not np.all(np.isfinite(density)):
        raise measure.MeasureError(f"{name}: the spectrum is empty or not finite")
    if np.any(density < 0):
        raise measure.MeasureError(f"{name}: the spectrum is negative")
    return density


def control_to_phase(frequency, control_density, kvco):
    """Phase density (rad^2/Hz) of a VCO whose control carries control_density (V^2/Hz), Kvco in Hz/V.

    The phase is 2 pi Kvco / s times the control, so S_phi(f) = (2 pi Kvco)^2 S_v(f) / (2 pi f)^2,
    which is Kvco^2 S_v(f) / f^2."""
    frequency = np.asarray(frequency, float)
    return (2 * np.pi * kvco) ** 2 * np.asarray(control_density, float) / (2 * np.pi * frequency) ** 2


def ring_phase(frequency, power, vdd, temperature, output=OUTPUT_HZ):
    """Phase density (rad^2/Hz) of the ring's own white noise, twice L(f) of Hajimiri, Limotyrakis and Lee:
    L(f) = 8 / (3 eta) (k T / P) (Vdd / Vchar) (f0 / f)^2, with P the ring's supply power in W."""
    if power <= 0:
        raise measure.MeasureError(f"the ring's power is {power:g} W")
    characteristic = VDSAT / GAMMA
    single = 8 / (3 * ETA) * BOLTZMANN * (temperature + 273.15) / power * vdd / characteristic
    return 2 * single * (output / np.asarray(frequency, float)) ** 2


def pump_to_reference(current_density, duty, pump):
    """Reference phase density (rad^2/Hz) of the pump's output current noise (A^2/Hz).

    The sources reach the filter only during the common pulse in lock, so the density is scaled by its duty
    cycle, which is exact for white noise and an upper bound for 1/f noise. A charge error of one Icp times
    t is a phase error of 2 pi t / Tref, so the current is referred by 2 pi / Icp."""
    return np.asarray(current_density, float) * duty * (2 * np.pi / pump) ** 2


def reference_phase(vdd, temperature, reference=linear.REFERENCE_HZ):
    """White phase density (rad^2/Hz) of the reference from the kT/C noise of its 50 Ohm source.

    Each edge is shifted by the noise voltage over its slope, vdd / 200 ps, once a period, so the sampled
    phase has variance (2 pi fref sigma_t)^2 spread over 0 to fref / 2."""
    variance = BOLTZMANN * (temperature + 273.15) / REFERENCE_LOAD
    sigma = np.sqrt(variance) / (vdd / REFERENCE_EDGE)
    return 2 * (2 * np.pi * reference * sigma) ** 2 / reference


def filter_control(frequency, loop, temperature):
    """Density (V^2/Hz) at vctrl of the thermal noise of the filter's R, a source of 4kTR in series with it.

    With the pump off, R, C1 and C2 form one series loop, so vctrl takes C1 / (C1 + C2 + s R C1 C2) of it."""
    s = 2j * np.pi * np.asarray(frequency, float)
    divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)
    return 4 * BOLTZMANN * (temperature + 273.15) * loop.r * np.abs(divider) ** 2


def jitter_ps(frequency, phase_density, output=OUTPUT_HZ, low=BAND_LOW, high=BAND_HIGH):
    return float(np.sqrt(integrate(frequency, phase_density, low, high)) / (2 * np.pi * output) * 1e12)


# ngspice files

def read_noise(path, names):
    """{name: density} from a wrdata file of a noise run, every named vector present, finite and not negative."""
    try:
        data = waves.read(path, names)
    except waves.WaveError as error:
        raise measure.MeasureError(str(error)) from None
    if "frequency" not in data:
        raise measure.MeasureError(f"{path}: no frequency scale")
    for name in names:
        check_spectrum(data[name.lower()], f"{path}: {name}")
    return data


def check_log(path):
    """Fail on any error in an ngspice log, and unless the run used the default sparse solver."""
    text = Path(path).read_text(errors="replace")
    found = FAILURE.search(text.replace("reltol", ""))
    if found:
        raise measure.MeasureError(f"{path}: ngspice reports '{found.group(0)}'")
    if SPARSE not in text:
        raise measure.MeasureError(f"{path}: no line shows the sparse solver")
    return text


def run_ngspice(folder, name, deck, minutes=5):
    lock.run_ngspice(deck, folder, name, minutes)
    return check_log(folder / f"{name}.log")


def check_bias(log, name):
    found = BIAS_GATE.findall(log)
    if len(found) != 1:
        raise measure.MeasureError(f"{name}: the operating point gave no bias gate voltage")
    if float(found[0]) < BIAS_RUNNING:
        raise measure.MeasureError(f"{name}: the bias sits in its zero-current state ({float(found[0]):.3g} V)")


def header_temperature(header):
    found = re.findall(r"(?im)^\s*\.temp\s+(\S+)", Path(header).read_text())
    if not found:
        raise measure.MeasureError(f"{header} sets no temperature")
    return float(found[-1])


# copies of the vco

def mosfets(body):
    """(line index, words) of every kit MOSFET in a subcircuit body."""
    found = []
    for index, line in enumerate(body):
        words = probe.split_comment(line)[0].split()
        if len(words) > 5 and words[0][0].lower() in "xm" and probe.KIT_FET.match(words[5]):
            found.append((index, [word.lower() if position < 5 else word for position, word in enumerate(words)]))
    return found


def ring_nets(body):
    """The starving devices and the ring's nets, found by topology so that an extracted netlist serves too.

    A starving pmos has vbp on its gate and vdd on one side, and a starving nmos vbn and vss; the other
    side is a stage's supply node. Every other device on a stage supply node is a ring switch, whose gate
    and far side are ring nodes."""
    starving, supply_p, supply_n = {}, set(), set()
    for index, words in mosfets(body):
        drain, gate, source = words[1], words[2], words[3]
        for bias, rail, nodes in (("vbp", "vdd", supply_p), ("vbn", "vss", supply_n)):
            if gate != bias or rail not in (drain, source):
                continue
            other = source if drain == rail else drain
            if other not in ("vbp", "vbn", rail):
                starving[index] = rail
                nodes.add(other)
    if not supply_p or not supply_n:
        raise measure.MeasureError("no starving devices found in the vco")
    switches, ring = [], set()
    for index, words in mosfets(body):
        if index in starving:
            continue
        sides = {words[1], words[3]}
        if sides & (supply_p | supply_n):
            switches.append(index)
            ring.add(words[2])
            ring.update(sides - supply_p - supply_n)
    if len(ring) < 3:
        raise measure.MeasureError(f"the vco's ring nodes were not found: {sorted(ring)}")
    return starving, supply_p, supply_n, switches, ring


def rename(line, nets):
    code, comment = probe.split_comment(line)
    words = code.split()
    if not words or words[0].startswith(("*", ".")):
        return line
    words = [words[0]] + [nets.get(word.lower(), word) if "=" not in word else word for word in words[1:]]
    return " ".join(words) + (" " + comment if comment else "")


def resistor_groups(body):
    """{name: True for a degeneration resistor (between cs and cl), False for one of the bias filter} over
    the vco's res_high_po lines."""
    groups = {}
    for line in body:
        words = probe.split_comment(line)[0].split()
        if len(words) > 4 and "res_high_po" in words[4].lower():
            groups[words[0].lower()] = {words[1].lower(), words[2].lower()} == {"cs", "cl"}
    return groups


def vco_copies(text):
    """Two copies of the vco: one whose starving pmos devices take their supply from a port vdd_ring, for the
    ring's power, and one with the ring switches left out, every stage supply node joined to a port
    (starve_p, starve_n) and the ring nodes joined to ring_hold, for the control path's noise.

    Returns (text, names of the degeneration resistors, names of the other resistors, stage supply nets on the
    pmos side, on the nmos side). The other resistors are the floor and clamp bias filter's."""
    ports, body = probe.subckt_body(text, CELL)
    starving, supply_p, supply_n, switches, ring = ring_nets(body)

    powered = list(body)
    for index, rail in starving.items():
        if rail == "vdd":
            code, comment = probe.split_comment(body[index])
            words = code.split()
            side = 1 if words[1].lower() == "vdd" else 3
            words[side] = "vdd_ring"
            powered[index] = " ".join(words) + (" " + comment if comment else "")

    nets = {net: "starve_p" for net in supply_p} | {net: "starve_n" for net in supply_n}
    nets |= {net: "ring_hold" for net in ring}
    held = [rename(line, nets) for index, line in enumerate(body) if index not in switches]

    groups = resistor_groups(body)
    resistors = [name for name, degeneration in groups.items() if degeneration]
    others = [name for name, degeneration in groups.items() if not degeneration]
    if not resistors:
        raise measure.MeasureError("no res_high_po degeneration resistor between cs and cl in the vco")
    if not others:
        raise measure.MeasureError("no res_high_po resistor of the bias filter in the vco")

    copies = [f".subckt {RING_POWER} " + " ".join(ports + ["vdd_ring"]), *powered, ".ends",
              f".subckt {HELD} " + " ".join(ports + ["starve_p", "starve_n", "ring_hold"]), *held, ".ends"]
    return "\n".join(copies) + "\n", resistors, others, supply_p, supply_n


def bias_nodeset(vdd, instance="xbias"):
    values = [f"v({instance}.{net})={vdd + level if net in FROM_SUPPLY else level:.4g}" for net, level in NODESET.items()]
    return ".nodeset " + " ".join(values)


# decks

def ring_deck(header, cells, copies, control, supply_p, supply_n):
    """The power copy at the lock control with the search bench's prescaler and divider load."""
    nodes = " ".join(f"v(xvco.{net})" for net in sorted(supply_p) + sorted(supply_n))
    return f"""* vco ring power at the lock control
.include {header}
.include {cells}
.include {copies}
vsupply vdd 0 {{vdd}}
vring vdd vdd_ring 0
venable enable 0 {{vdd}}
xbias vdd idle_cp iref idle_pre ok vdd 0 bias
rcp vdd idle_cp 1
rpre vdd idle_pre 1
vcontrol control 0 {control:.6f}
xvco control iref enable vdd osc clk vdd 0 vdd_ring {RING_POWER}
cload clk 0 100f
xprescaler osc enable d2 d2b vdd 0 prescaler
xdivider d2 q_b vdd 0 0 vdd vdd q q_b sky130_fd_sc_hd__dfrbp_1
cw_control control 0 5f
cw_iref iref 0 5f
cw_osc osc 0 5f
cw_clk clk 0 5f
cw_d2 d2 0 5f
cw_d2b d2b 0 5f
.ic v(osc)=0
.tran {TRANSIENT_STEP:.3g} {TRANSIENT_STOP:.4g}
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vring) {nodes}
run
wrdata ring.txt v(clk) i(vring) {nodes}
.endc
.end
"""


def held_deck(header, cells, copies, control, vdd, supply_p, supply_n):
    return f"""* vco control path noise, ring held
.include {header}
.include {cells}
.include {copies}
vsupply vdd 0 {{vdd}}
venable enable_source 0 {{vdd}}
renable enable_source en 50
xbias en idle_cp iref idle_pre ok vdd 0 bias
rcp vdd idle_cp 1
rpre vdd idle_pre 1
vcontrol control 0 dc {control:.6f} ac 1
xvco control iref en vdd osc clk vdd 0 starve_p starve_n ring_hold {HELD}
cload clk 0 100f
vsense_p starve_p hold_p 0
vhold_p hold_p 0 {supply_p:.6f}
vsense_n hold_n starve_n 0
vhold_n hold_n 0 {supply_n:.6f}
vring ring_hold 0 {vdd / 2:.6f}
hstarve_p current middle vsense_p 0.5
hstarve_n middle 0 vsense_n 0.5
{bias_nodeset(vdd)}
.control
set wr_singlescale
set wr_vecnames
op
echo "held_current_p $&i(vsense_p)"
echo "held_current_n $&i(vsense_n)"
echo "bias_gate $&v(xbias.nb)"
ac dec {POINTS_PER_DECADE} {BAND_LOW:g} {BAND_HIGH:g}
let gain_re = real(v(current))
let gain_im = imag(v(current))
wrdata gain.txt gain_re gain_im
noise v(current) vcontrol dec {POINTS_PER_DECADE} {BAND_LOW:g} {BAND_HIGH:g} 1
setplot noise2
print all
setplot noise1
wrdata control_noise.txt all
.endc
.end
"""


def pump_deck(header, cells, control, vdd):
    """The pump with up and dn held on through 50 Ohm, its output held at the lock control."""
    drives = []
    for name, level in (("up", "{vdd}"), ("up_b", "0"), ("dn", "{vdd}"), ("dn_b", "0"), ("en", "{vdd}")):
        drives += [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 50"]
    lines = "\n".join(drives)
    return f"""* pump noise, up and dn on
.include {header}
.include {cells}
vsupply vdd 0 {{vdd}}
{lines}
xbias en iref_cp idle_vco idle_pre ok vdd 0 bias
rvco vdd idle_vco 1
rpre vdd idle_pre 1
xcp up up_b dn dn_b iref_cp en out hold vdd 0 cp
vsense out hold 0
vhold hold 0 dc {control:.6f} ac 1
hpump current 0 vsense 1
{bias_nodeset(vdd)}
.control
set wr_singlescale
set wr_vecnames
op
echo "pump_net $&i(vsense)"
echo "bias_gate $&v(xbias.nb)"
noise v(current) vhold dec {POINTS_PER_DECADE} {BAND_LOW:g} {BAND_HIGH:g}
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


# results of the runs

def conducting_level(time, value, start, stop, low_side):
    """Mean of a stage supply node over the part of the window where it is beyond the middle of its swing,
    which is where its starving device carries the stage's current."""
    grid = np.linspace(start, stop, 20001)
    level = np.interp(grid, time, value)
    middle = (level.min() + level.max()) / 2
    keep = level < middle if low_side else level > middle
    if not keep.any() or level.max() - level.min() < 0.05:
        raise measure.MeasureError("a stage supply node does not swing")
    return float(level[keep].mean())


def ring_figures(folder, vdd, supply_p, supply_n):
    """Ring frequency, the ring's supply power and the conducting levels of its stage supply nodes."""
    path = folder / "ring.txt"
    nodes = [f"v(xvco.{net})" for net in sorted(supply_p) + sorted(supply_n)]
    try:
        data = waves.read(path, ["v(clk)", "i(vring)"] + nodes)
        waves.expect_end(data, TRANSIENT_STOP, str(path))
    except waves.WaveError as error:
        raise measure.MeasureError(str(error)) from None
    time = data["time"]
    edges = measure.within(measure.crossings(time, data["v(clk)"], vdd / 2), TRANSIENT_FROM, TRANSIENT_STOP)
    if edges.size < 8:
        raise measure.MeasureError("the ring does not run at the lock control")
    start, stop = edges[0], edges[-1]
    frequency = (edges.size - 1) / (stop - start)
    power = measure.mean_power(time, np.full_like(time, vdd), data["i(vring)"], start, stop)
    level_p = np.mean([conducting_level(time, data[f"v(xvco.{net})"], start, stop, True) for net in sorted(supply_p)])
    level_n = np.mean([conducting_level(time, data[f"v(xvco.{net})"], start, stop, False) for net in sorted(supply_n)])
    return frequency, power, float(level_p), float(level_n)


def resistor_vectors(header, resistors, instance, path):
    parts = [name for name in header for resistor in resistors
             if name.startswith(f"onoise_r.{instance}.{resistor}.") and not name.endswith(("_thermal", "_1overf"))]
    missing = [resistor for resistor in resistors if not any(f".{instance}.{resistor}." in name for name in parts)]
    if missing:
        raise measure.MeasureError(f"{path}: no noise vector of the resistors {missing}")
    return parts


def control_noise(folder, groups, instance="xvco"):
    """Frequency, the control path's noise referred to the control (V^2/Hz), the part of it from each named
    group of resistors ({name: [instances]}), and the transconductance (A/V) at each frequency.

    The output is the mean of the two starving currents. Dividing by the transconductance from the ac run
    refers it to the control input, which must agree with ngspice's own input-referred spectrum. Every
    group must make noise, so that a silent resistor model is caught."""
    path = folder / "control_noise.txt"
    header = path.read_text(errors="replace").split("\n", 1)[0].lower().split() if path.is_file() else []
    vectors = {name: resistor_vectors(header, resistors, instance, path) for name, resistors in groups.items()}
    data = read_noise(path, ["onoise_spectrum", "inoise_spectrum"] + [name for names in vectors.values() for name in names])
    frequency = data["frequency"]
    try:
        gain = waves.read(folder / "gain.txt", ["gain_re", "gain_im"])
    except waves.WaveError as error:
        raise measure.MeasureError(str(error)) from None
    # ac and noise place their points a decade apart differently
    if gain["frequency"][0] > frequency[0] * (1 + 1e-6) or gain["frequency"][-1] < frequency[-1] * (1 - 1e-6):
        raise measure.MeasureError("the ac run does not span the noise run")
    transconductance = power_interpolate(gain["frequency"], np.abs(gain["gain_re"] + 1j * gain["gain_im"]), frequency)
    if np.any(transconductance <= 0):
        raise measure.MeasureError("the control does not move the starving current")

    total = data["onoise_spectrum"] ** 2 / transconductance ** 2
    own = data["inoise_spectrum"] ** 2
    if np.max(np.abs(total / own - 1)) > 0.02:
        raise measure.MeasureError("the control path's noise referred by the ac gain disagrees with ngspice's")
    parts = {}
    for group, names in vectors.items():
        parts[group] = sum(data[name] ** 2 for name in names) / transconductance ** 2
        if not np.any(parts[group] > 0):
            raise measure.MeasureError(f"the res_high_po resistors of the {group} read no noise")
    return frequency, total, parts, transconductance


def write_spectra(path, frequency, spectra):
    """The output phase densities (rad^2/Hz, single-sided) that the estimate integrates, one column a source."""
    names = list(spectra)
    rows = np.column_stack([frequency] + [spectra[name] for name in names] + [sum(spectra.values())])
    header = ",".join(["frequency_hz"] + names + ["total"])
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6e")


def read_spectra(path):
    """{column: values} of a spectra file, every column finite, not negative and as long as the frequencies."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"no spectra: {error}") from None
    if len(lines) < 3:
        raise measure.MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split(",")
    if names[0] != "frequency_hz" or "total" not in names:
        raise measure.MeasureError(f"{path}: the header is {lines[0]!r}")
    try:
        rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]], float)
    except ValueError:
        raise measure.MeasureError(f"{path}: an unreadable row") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: rows of unequal length")
    columns = {name: rows[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns["frequency_hz"]) <= 0):
        raise measure.MeasureError(f"{path}: frequencies are not rising")
    for name in names[1:]:
        check_spectrum(columns[name], f"{path}: {name}")
    return columns


def device_labels(text, instance="xvco"):
    """{instance path: label} for the vco's devices, one label for the fingers of one extracted device (same
    model and nets) and one for each group of resistors."""
    _, body = probe.subckt_body(text, CELL)
    labels = {}
    for _, words in mosfets(body):
        drain, source = sorted((words[1], words[3]))
        labels[f"{instance}.{words[0]}"] = f"{instance} {words[5].split('__')[-1]} gate {words[2]}, {drain} to {source}"
    for name, degeneration in resistor_groups(body).items():
        labels[f"{instance}.{name}"] = f"{instance} {'degeneration' if degeneration else 'bias filter'} resistors"
    return labels


def device_shares(folder, frequency, transconductance, weight, labels=None):
    """Each device's share of the control path's noise, weighted over frequency by weight (the phase density
    that a unit control density gives at the output), largest first, as (instance path or its label,
    fraction). Devices that share a label are summed."""
    path = folder / "control_noise.txt"
    header = path.read_text(errors="replace").split("\n", 1)[0].lower().split()
    labels = labels or {}
    devices = {}
    for name in header:
        found = DEVICE_VECTOR.match(name)
        if found:
            devices.setdefault(labels.get(found.group(1), found.group(1)), []).append(name)
    if not devices:
        raise measure.MeasureError(f"{path}: no noise vector of any device")
    data = read_noise(path, ["onoise_spectrum"] + [name for names in devices.values() for name in names])
    scale = weight / transconductance ** 2
    total = integrate(frequency, data["onoise_spectrum"] ** 2 * scale)
    shares = {device: integrate(frequency, sum(data[name] ** 2 for name in names) * scale) / total
              for device, names in devices.items()}
    return sorted(shares.items(), key=lambda item: -item[1])


def pump_noise(folder):
    data = read_noise(folder / "pump_noise.txt", ["onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"] ** 2


# the estimate

def estimate(header, cells, folder, vdd, parameters, loop):
    """Output jitter estimate from 10 kHz to 5 MHz and its parts, in ps, with the figures behind them.

    The VCO's noise is split, because its ring has no meaningful small-signal noise at its DC point. The
    control path (control device, degeneration, floor and starving mirrors, and the bias block feeding them)
    comes from .noise with the ring switches left out and the stage supply nodes held at their conducting
    level; the ring's own white noise comes from the closed form of Hajimiri, Limotyrakis and Lee, with the
    ring's supply power from a short transient. The pump comes from .noise with up and dn held on, the
    filter's R and the reference source from closed forms. VCO and filter noise are shaped by 1 / (1 + L),
    pump and reference noise by N L / (1 + L), with L the sampled open loop."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(cells)
    text = cells.read_text()
    if HIGH_VOLTAGE.search(text):
        raise measure.MeasureError("the netlist holds a 5 V device, whose thermal noise the kit gives negative")
    temperature = header_temperature(header)
    control = float(parameters["lock_control"])
    duty = float(parameters["pfd_reset"]) * loop.reference
    if not 0 < duty < 1:
        raise measure.MeasureError(f"the common pulse of {parameters['pfd_reset']} s is no part of a reference period")

    copies_text, resistors, filters, supply_p, supply_n = vco_copies(text)
    copies = folder / "vco_copies.spice"
    copies.write_text(copies_text)

    # ring power and conducting levels
    run_ngspice(folder, "ring", ring_deck(header, cells, copies, control, supply_p, supply_n))
    ring_hz, ring_power, level_p, level_n = ring_figures(folder, vdd, supply_p, supply_n)
    if abs(ring_hz / OUTPUT_HZ - 1) > 0.1:
        raise measure.MeasureError(f"the ring runs at {ring_hz / 1e6:.1f} MHz at the lock control {control} V")

    # control path and pump
    log = run_ngspice(folder, "control_noise", held_deck(header, cells, copies, control, vdd, level_p, level_n))
    check_bias(log, "control_noise")
    frequency, control_density, resistor_parts, transconductance = control_noise(
        folder, {"degeneration": resistors, "bias filter": filters})
    log = run_ngspice(folder, "pump_noise", pump_deck(header, cells, control, vdd))
    check_bias(log, "pump_noise")
    pump_frequency, pump_density = pump_noise(folder)

    # output phase spectra
    high = min(BAND_HIGH, loop.reference / 2 * (1 - 1e-6))
    grid = np.geomspace(BAND_LOW, high, GRID_POINTS)
    to_reference, to_vco = linear.closed(loop, grid)
    vco_shape = np.abs(to_vco) ** 2
    reference_shape = np.abs(to_reference) ** 2

    def at_grid(source, density):
        return power_interpolate(source, check_spectrum(density, "spectrum"), grid)

    spectra = {
        "vco_control": control_to_phase(grid, at_grid(frequency, control_density), loop.kvco) * vco_shape,
        "vco_ring": ring_phase(grid, ring_power, vdd, temperature) * vco_shape,
        "filter": control_to_phase(grid, filter_control(grid, loop, temperature), loop.kvco) * vco_shape,
        "pump": pump_to_reference(at_grid(pump_frequency, pump_density), duty, loop.pump) * reference_shape,
        "reference": np.full_like(grid, reference_phase(vdd, temperature, loop.reference)) * reference_shape,
    }
    resistor_jitter = {name: integrate(grid, control_to_phase(grid, at_grid(frequency, density), loop.kvco) * vco_shape)
                       for name, density in resistor_parts.items()}
    parts = {name: integrate(grid, density) for name, density in spectra.items()}
    write_spectra(folder / SPECTRA, grid, spectra)

    weight = power_interpolate(grid, control_to_phase(grid, 1.0, loop.kvco) * vco_shape, frequency)
    inside = (frequency >= grid[0]) & (frequency <= grid[-1])
    shares = device_shares(folder, frequency[inside], transconductance[inside], weight[inside], device_labels(text))
    print("control path, largest devices: " + ", ".join(f"{device} {100 * share:.1f}%" for device, share in shares[:6]))
    total = sum(parts.values())
    scale = 1e12 / (2 * np.pi * OUTPUT_HZ)
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ended.ru_utime + ended.ru_stime) - (started.ru_utime + started.ru_stime)

    free_running = control_to_phase(1e6, power_interpolate(frequency, control_density, [1e6])[0], loop.kvco)
    free_running += ring_phase(1e6, ring_power, vdd, temperature)
    return {
        "jitter_rms_ps": np.sqrt(total) * scale,
        "vco_jitter_ps": np.sqrt(parts["vco_control"] + parts["vco_ring"]) * scale,
        "vco_control_jitter_ps": np.sqrt(parts["vco_control"]) * scale,
        "vco_ring_jitter_ps": np.sqrt(parts["vco_ring"]) * scale,
        "pump_jitter_ps": np.sqrt(parts["pump"]) * scale,
        "filter_jitter_ps": np.sqrt(parts["filter"]) * scale,
        "reference_jitter_ps": np.sqrt(parts["reference"]) * scale,
        "resistor_noise_pct": 100 * resistor_jitter["degeneration"] / parts["vco_control"],
        "bias_filter_noise_pct": 100 * resistor_jitter["bias filter"] / parts["vco_control"],
        "largest_device_pct": 100 * shares[0][1],
        "vco_noise_1mhz_dbc": 10 * np.log10(float(free_running) / 2),
        "ring_freq_mhz": ring_hz / 1e6,
        "ring_power_uw": ring_power * 1e6,
        "control_gm_ua_per_v": transconductance[0] * 1e6,
        "noise_cpu_s": cpu,
    }
