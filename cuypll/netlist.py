"""Netlists for the command benches: the cells that signoff hands over, with the kit's standard cells, and the rest of the leaf blocks."""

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


class NetlistError(Exception):
    pass


def missing_kit_cells(text):
    """The kit's standard cells that text names but does not define."""
    defined = {name.lower() for name in SUBCKT.findall(text)}
    return sorted({name.lower() for name in KIT_NAME.findall(text)} - defined)


def as_subcircuits(text):
    """The kit's transistors are subcircuits in its combined models, so an M line becomes an X line."""
    return KIT_MOSFET.sub(r"xm\1\2", text)


def assemble(given, extra=()):
    """One netlist text: the given cells (from signoff), every other leaf block from spice/ and extra files."""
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

    # The kit's cells come from signoff like the drawn blocks, extracted from their layouts, and never
    # from the kit's plain netlists, which have no junctions or wiring.
    missing = missing_kit_cells(body)
    if missing:
        raise NetlistError(f"the bench's cells lack {', '.join(missing)}; name them in its cell list")
    return body + "\n"

