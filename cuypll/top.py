"""The lock detector's gates as a SPICE subcircuit for the top cell, and the check that the top cell's
subcircuits are all defined with their pins: python3 -m cuypll.top [GATES OUTPUT]."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

from cuypll import netlist, probe

GATES = netlist.ROOT / "build/lockdet/lockdet_gates.v"
OUTPUT = netlist.ROOT / "spice/lockdet.spice"
PORTS = ["d2", "ref_in", "fb", "rst_b", "lock", "vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

KIT_CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(", re.MULTILINE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)((?:[ \t]+\S+)*)", re.IGNORECASE | re.MULTILINE)
INSTANCE = re.compile(r"^\s*(x\S*)((?:[ \t]+\S+)+)", re.IGNORECASE | re.MULTILINE)


class TopError(Exception):
    pass


def subcircuit_pins(text):
    """Every subcircuit that text defines, with its pins; parameters (name=value) are not pins."""
    found = {}
    for name, rest in SUBCKT_LINE.findall(join_continuations(text)):
        pins = [word for word in rest.split() if "=" not in word]
        if name.lower() in found:
            raise TopError(f"subcircuit {name} is defined twice")
        found[name.lower()] = pins
    return found


def join_continuations(text):
    """The text with continuation lines joined to the line above and inline comments dropped."""
    return "\n".join(probe.split_comment(line)[0] for line in probe.logical_lines(text))


def instances(text, name):
    """The X lines inside subcircuit name, each as its pins and the subcircuit it names."""
    try:
        _, body = probe.subckt_body(text, name)
    except probe.ProbeError as error:
        raise TopError(str(error)) from None
    found = []
    for label, rest in INSTANCE.findall(join_continuations("\n".join(body))):
        words = [word for word in rest.split() if "=" not in word]
        found.append((label, words[:-1], words[-1].lower()))
    return found


def check(names, libraries):
    """Walks the hierarchy from each of names through the texts in libraries and returns the subcircuits
    reached; an instance of an undefined subcircuit, or with a pin count unlike its definition, fails."""
    texts = [Path(path).read_text() for path in libraries]
    defined, source = {}, {}
    for text in texts:
        for name, pins in subcircuit_pins(text).items():
            if name in defined:
                raise TopError(f"subcircuit {name} is defined twice")
            defined[name], source[name] = pins, text
    reached, waiting = set(), [name.lower() for name in names]
    while waiting:
        name = waiting.pop()
        if name in reached:
            continue
        if name not in defined:
            raise TopError(f"subcircuit {name} is not defined")
        reached.add(name)
        for label, pins, cell in instances(source[name], name):
            if cell.startswith("sky130_fd_pr__"):
                continue
            if cell not in defined:
                raise TopError(f"{name}: {label} names {cell}, which is not defined")
            if len(pins) != len(defined[cell]):
                raise TopError(f"{name}: {label} gives {cell} {len(pins)} pins, its definition has {len(defined[cell])}")
            waiting.append(cell)
    return reached


def stubs(gates, library):
    """Empty Verilog modules of the kit's cells that the gates use, with the ports in the order of the
    kit's SPICE subcircuits, so that write_spice lists them in that order."""
    pins = subcircuit_pins(library)
    lines = []
    for cell in sorted({cell.lower() for cell, _ in KIT_CELL.findall(gates)}):
        if cell not in pins:
            raise TopError(f"{cell} is not in the kit's SPICE library")
        ports = pins[cell]
        lines.append(f"module {cell} ({', '.join(ports)});")
        lines += [f"  inout {port};" for port in ports]
        lines.append("endmodule")
    return "\n".join(lines) + "\n"


def yosys_script(gates_path, stubs_path, output, gates):
    """Reads the gates over the stubs, adds the supply ports and ties every cell's supply pins to them.

    The netlist's alias of one bit of a bus becomes a 0 V source in write_spice, so the buses are split and
    the alias purged. write_spice leaves the top module flat, so lockdet loses its top mark to come out
    as a subcircuit."""
    commands = [f"read_verilog -lib {stubs_path}", f"read_verilog {gates_path}", "hierarchy -check -top lockdet",
                "splitnets", "opt_clean -purge", "add -input vdd 1", "add -input vss 1"]
    for _, label in KIT_CELL.findall(gates):
        commands += [f"connect -port {label} {pin} {net}" for pin, net in SUPPLIES.items()]
    commands += ["check -assert", "setattr -mod -unset top lockdet", f"write_spice -neg vss -pos vdd {output}"]
    return "\n".join(commands) + "\n"


def write(gates_path=GATES, output=OUTPUT):
    gates_path, output = Path(gates_path), Path(output)
    if not gates_path.exists():
        raise TopError(f"no {gates_path}; run make lockdet")
    gates = gates_path.read_text()
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "stubs.v").write_text(stubs(gates, netlist.KIT_CELLS.read_text()))
        (folder / "connect.ys").write_text(yosys_script(gates_path, folder / "stubs.v", folder / "lockdet.spice", gates))
        result = subprocess.run(["yosys", "-q", "-s", str(folder / "connect.ys")], capture_output=True, text=True)
        if result.returncode != 0:
            raise TopError(f"yosys failed:\n{result.stdout}{result.stderr}")
        text = (folder / "lockdet.spice").read_text()

    # write_spice names the subcircuit with its ports in module order, which must be the top cell's
    pins = subcircuit_pins(text)
    if pins.get("lockdet") != PORTS:
        raise TopError(f"write_spice gave lockdet the pins {pins.get('lockdet')}, not {PORTS}")
    header = ("* lock detector gates, generated by make lockdet-spice (python3 -m cuypll.top) with yosys write_spice\n"
              "* from the gate netlist of make lockdet on sky130_fd_sc_hd; do not edit\n")
    output.write_text(header + text)


def main():
    if len(sys.argv) not in (1, 3):
        sys.exit(__doc__)
    try:
        write(*sys.argv[1:])
    except TopError as error:
        sys.exit(f"top: {error}")


if __name__ == "__main__":
    main()
