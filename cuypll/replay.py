"""The lock detector's gates run on the edges of a transistor run.

lock drives nothing inside the loop, so running its gates on the loop's edges gives what they would give
inside the run. Inside ngspice, as XSPICE gates, they cost 26% more CPU for the whole loop, and through
d_cosim the co-simulator cannot follow the solver when it abandons a time step."""

import re
import subprocess
from pathlib import Path

import numpy as np

from cuypll import measure, netlist

CELLS = Path(netlist.KIT_CELLS).parent.parent / "verilog"
GATES = netlist.ROOT / "build/lockdet/lockdet_gates.v"
TESTBENCH = netlist.ROOT / "rtl/tb/lockdet_replay_tb.sv"
LOCK = re.compile(r"^lock ([01xz]) at ([0-9.]+) ps$", re.M)
END = re.compile(r"^events (\d+) end ([0-9.]+) ps$", re.M)
INPUTS = ("d2", "ref", "fb", "rst_b")


def events(time, signals, level):
    """Every crossing of level by each named waveform, in time order, with the level after it."""
    found = []
    for name, value in signals.items():
        value = np.asarray(value, float)
        found.append((float(time[0]), name, int(value[0] > level)))
        for rising in (True, False):
            for at in measure.crossings(time, value, level, rising=rising):
                found.append((float(at), name, int(rising)))
    found.sort(key=lambda event: (event[0], event[1]))
    return found


def run(time, signals, level, folder, name="replay"):
    """Times at which lock rises and falls, from the gates driven by the waveforms d2, ref, fb and rst_b."""
    if set(signals) != set(INPUTS):
        raise measure.MeasureError(f"the detector needs d2, ref, fb and rst_b, not {sorted(signals)}")
    if not GATES.exists():
        raise measure.MeasureError(f"{GATES} is missing; run make lockdet")
    folder = Path(folder)
    table = folder / f"{name}_events.txt"
    found = events(time, signals, level)
    table.write_text("".join(f"{at * 1e12:.3f} {INPUTS.index(signal)} {value}\n" for at, signal, value in found))

    image = folder / f"{name}.vvp"
    sources = [TESTBENCH, GATES, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.3", "-o", str(image),
                               *map(str, sources)], capture_output=True, text=True, timeout=300)
    if compiled.returncode:
        raise measure.MeasureError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(image), f"+events={table}"], capture_output=True, text=True,
                            timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return parse(result.stdout, result.returncode, len(found))


def parse(text, returncode, count):
    """Rise and fall times of lock from the testbench's output, which must have taken all count events."""
    ended = END.findall(text)
    if returncode or len(ended) != 1 or int(ended[0][0]) != count:
        raise measure.MeasureError(f"the replay did not take all {count} events")
    rises, falls, previous = [], [], "x"
    for level, at in LOCK.findall(text):
        at = float(at) * 1e-12
        if level in "xz" and at > 0:
            raise measure.MeasureError(f"lock was unknown at {at * 1e6:.4f} us")
        if previous == "0" and level == "1":
            rises.append(at)
        if previous == "1" and level == "0":
            falls.append(at)
        previous = level
    return np.array(rises), np.array(falls)


def loop(data, vdd, folder):
    """lock from a whole-loop run's waveforms, which hold v(d2), v(ref_in), v(fb) and v(rst_div_b)."""
    signals = {"d2": data["v(d2)"], "ref": data["v(ref_in)"], "fb": data["v(fb)"],
               "rst_b": data["v(rst_div_b)"]}
    return run(data["time"], signals, vdd / 2, folder)
