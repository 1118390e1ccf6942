"""Loop gain of the bias block's local loops, cut inside a copy of the bias subcircuit."""

import re
import subprocess
import sys
from pathlib import Path

from cuypll import bench, loopgain, measure, netlist, probe, waves

CELL = "bias"
COPY = "bias_cut"
START_HZ = 1e3
STOP_HZ = 10e9
POINTS_PER_DECADE = 50

# every gate that the loop drives from its cut net; the diode xmn1p keeps its own gate
LOOPS = {
    "ctat": ("gc", [("xmnbc", "g")]),
    "ptat": ("ap", [(f"xmn2p{unit}", "g") for unit in "abcdefgh"] + [("xmdp", "g")]),
}
SHARES = {
    "ptat": ("nb", [("xmp3p", "d")]),
    "ctat": ("nb", [("xmp3c", "d")]),
}
OUTPUTS = ("iref_cp", "iref_vco", "iref_pre")

# start-up kickers, which must be off in the running state
KICKERS = ("xmsp", "xmsc")

# running currents from the sizes in the bias netlist; the zero-current state is far below half of them
EXPECTED_UA = {"ptat": 4.0, "ctat": 5.5, "iref_cp": 19.4, "iref_vco": 19.4, "iref_pre": 19.4}

# running state at 1.8 V; the pmos gates and gc move with the supply
NODESET = {"pgp": -0.8, "pgc": -0.75, "gc": -0.5, "ap": 0.62, "xc": 0.58, "nb": 0.7}
FROM_SUPPLY = {"pgp", "pgc", "gc"}

LVT_DIODE = "sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58"
OP_LINE = re.compile(r"^op_current (\w+) (\d+) (\S+)\s*$", re.MULTILINE)
KICKER_LINE = re.compile(r"^op_kicker (\w+) (\d+) (\S+)\s*$", re.MULTILINE)


def cuts():
    found = [(net, terminals, f"{name}_cut") for name, (net, terminals) in LOOPS.items()]
    found += [(net, terminals, f"{name}_share") for name, (net, terminals) in SHARES.items()]
    return found


def experiments():
    """(loop, injection) of each copy of the block: one voltage and one current injection a loop."""
    return [(loop, injection) for loop in LOOPS for injection in ("voltage", "current")]


def node(net, copy, inner):
    return f"{net}_{copy}" if net in inner else f"x{copy}.{net}"


def deck(header, cells, ports, vdd, kickers):
    lines = ["* bias loops, cut for loop gain", f".include {header}", f".include {cells}",
             "vsupply vdd 0 {vdd}", "venable en_source 0 {vdd}", "renable en_source en 50"]
    inner = [port for port in ports if port.lower() not in ("en", "vdd", "vss")]
    nodesets = []
    columns = {}
    for copy, (loop, injection) in enumerate(experiments()):
        nodes = {"en": "en", "vdd": "vdd", "vss": "0"} | {port: f"{port}_{copy}" for port in inner}
        lines.append(f"x{copy} " + " ".join(nodes[port] for port in ports) + f" {COPY}")

        # probes, the idle ones at zero
        for name, (net, _) in LOOPS.items():
            active = injection if name == loop else None
            lines += loopgain.probe(f"{name}_{copy}", f"{name}_cut_{copy}", f"{net}_{copy}", active)
        columns |= loopgain.saved(loop, f"{loop}_{copy}", f"{loop}_cut_{copy}", f"{LOOPS[loop][0]}_{copy}", injection)
        for name, (net, _) in SHARES.items():
            lines.append(f"vshare_{name}_{copy} {name}_share_{copy} {net}_{copy} dc 0")

        # consumer diodes and wire loads
        for output in OUTPUTS:
            lines.append(f"vload_{output}_{copy} vdd {output}_s_{copy} dc 0")
            lines.append(f"xload_{output}_{copy} {output}_{copy} {output}_{copy} {output}_s_{copy} vdd {LVT_DIODE}")
            lines.append(f"cw_{output}_{copy} {output}_{copy} 0 5f")
        lines.append(f"cw_ok_{copy} bias_ok_{copy} 0 5f")

        for net, level in NODESET.items():
            nodesets.append(f"v({node(net, copy, inner)})={vdd + level if net in FROM_SUPPLY else level:.4g}")
    lines.append(".nodeset " + " ".join(nodesets))

    # operating point currents, then the ac run
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for copy in range(len(experiments())):
        currents = {name: f"i(vshare_{name}_{copy})" for name in SHARES}
        currents |= {output: f"i(vload_{output}_{copy})" for output in OUTPUTS}
        for name, vector in currents.items():
            lines += [f"let op_{name}_{copy} = {vector}", f'echo "op_current {name} {copy} $&op_{name}_{copy}"']
        for device, nets in kickers.items():
            gate, source = node(nets["g"], copy, inner), node(nets["s"], copy, inner)
            lines += [f"let off_{device}_{copy} = v({source}) - v({gate})",
                      f'echo "op_kicker {device} {copy} $&off_{device}_{copy}"']
    lines.append(f"ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}")
    for column, vector in columns.items():
        lines += [f"let {column}_re = real({vector})", f"let {column}_im = imag({vector})"]
    lines.append("wrdata loops.txt " + " ".join(f"{column}_{part}" for column in columns for part in ("re", "im")))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(netlist.SPICEINIT)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=10 * 60)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?i)error|singular|timestep too small|transient op", text):
        sys.exit(f"ngspice failed on {folder / name}.sp; see {name}.log")
    return text


def operating_currents(log, copies):
    """{name: [uA in each copy]} from the echoed operating point, every name in every copy."""
    found = {}
    for name, copy, value in OP_LINE.findall(log):
        found.setdefault(name, {})[int(copy)] = abs(float(value)) * 1e6
    currents = {}
    for name in EXPECTED_UA:
        if sorted(found.get(name, {})) != list(range(copies)):
            raise measure.MeasureError(f"the operating point gave no {name} current in every copy")
        currents[name] = [found[name][copy] for copy in range(copies)]
    return currents


def kicker_margin(log, copies):
    """Least source-to-gate voltage of the kickers over every copy, in mV; positive means reverse biased."""
    found = {}
    for device, copy, value in KICKER_LINE.findall(log):
        found.setdefault(device.lower(), {})[int(copy)] = float(value) * 1e3
    for device in KICKERS:
        if sorted(found.get(device, {})) != list(range(copies)):
            raise measure.MeasureError(f"the operating point gave no gate voltage of {device} in every copy")
    return min(value for device in KICKERS for value in found[device].values())


def check_running(currents):
    """Stop unless every copy sits at its running state, at least half of each expected current."""
    for name, values in currents.items():
        low = min(values)
        if low < 0.5 * EXPECTED_UA[name]:
            raise measure.MeasureError(f"{name} is {low:.3g} uA at the operating point, under half of "
                                       f"{EXPECTED_UA[name]} uA: the block sits in its zero-current state")


def main():
    folder = bench.run_dir()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(bench.corner_value("vdd"))
    header = bench.corner_value("header")
    given = Path(bench.corner_value("netlist")).read_text()

    copy, ports = probe.cut_copy(given, CELL, COPY, cuts())
    cells = folder / "cut_cells.spice"
    cells.write_text(netlist.as_subcircuits(copy))

    kickers = {device: probe.terminal_nets(given, CELL, device) for device in KICKERS}
    log = run_ngspice(folder, "loops", deck(header, cells, ports, vdd, kickers))
    currents = operating_currents(log, len(experiments()))
    check_running(currents)
    for name, values in currents.items():
        bench.report(f"{name}_ua", values[0])
    bench.report("kicker_off_mv", kicker_margin(log, len(experiments())))

    data = waves.read(folder / "loops.txt")
    frequency = data["frequency"]
    if frequency[0] > START_HZ * 1.001 or frequency[-1] < STOP_HZ * 0.999:
        raise waves.WaveError(f"loops.txt spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")

    ctat = loopgain.margins(frequency, loopgain.from_columns(data, "ctat"))
    bench.report("ctat_phase_margin_deg", ctat["phase_margin_deg"])
    bench.report("ctat_crossover_mhz", ctat["crossover_hz"] / 1e6)
    bench.report("ctat_dc_gain", ctat["dc_gain"])

    ptat = loopgain.peak(frequency, loopgain.from_columns(data, "ptat"))
    bench.report("ptat_dc_gain", ptat["dc_gain"])
    bench.report("ptat_peak_gain", ptat["peak_gain"])
    bench.report("ptat_peak_mhz", ptat["peak_hz"] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (probe.ProbeError, waves.WaveError, measure.MeasureError) as error:
        sys.exit(f"bias_loops: {error}")
