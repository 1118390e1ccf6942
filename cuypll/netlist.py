"""Netlists for the command benches: the cells that signoff hands over, the rest of the leaf blocks and the kit's standard cells."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
KIT_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)
KIT_MOSFET = re.compile(r"^m(\S+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__)", re.IGNORECASE | re.MULTILINE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def leaf_cells():
    config = tomllib.loads((ROOT / "signoff/cuypll.toml").read_text())
    return config["library"]["cells"]


def kit_subckts(text, defined):
    """The kit's standard cells that text names and nothing defines yet, with the cells that they name in turn."""
    library = KIT_CELLS.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", library, re.IGNORECASE | re.MULTILINE | re.DOTALL):
        blocks[match.group(1).lower()] = match.group(0)
    wanted = [name.lower() for name in KIT_NAME.findall(text)]
    found = []
    while wanted:
        name = wanted.pop()
        if name in defined or name in found:
            continue
        if name not in blocks:
            raise FileNotFoundError(f"{name} is not in {KIT_CELLS}")
        found.append(name)
        wanted += [inner.lower() for inner in KIT_NAME.findall(blocks[name])]
    return "\n".join(blocks[name] for name in found)


def as_subcircuits(text):
    """The kit's transistors are subcircuits in its combined models, so an M line becomes an X line."""
    return KIT_MOSFET.sub(r"xm\1\2", text)


def assemble(given, extra=()):
    """One netlist text: the given cells (from signoff), every other leaf block from spice/, extra files, and kit cells."""
    text = Path(given).read_text() if given else ""
    defined = {name.lower() for name in SUBCKT.findall(text)}
    parts = [text]
    for cell in leaf_cells():
        if cell.lower() not in defined:
            parts.append((ROOT / "spice" / f"{cell}.spice").read_text())
            defined.add(cell.lower())
    for path in extra:
        parts.append((ROOT / path).read_text())
    body = as_subcircuits("\n".join(parts))
    defined = {name.lower() for name in SUBCKT.findall(body)}
    return body + "\n" + kit_subckts(body, defined) + "\n"

