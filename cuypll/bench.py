"""Shared plumbing of the post scripts and command benches: the run folder, the corner and the printed figures."""

import os
import sys
from pathlib import Path


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set; run this through signoff")
    return Path(folder)


def corner_value(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        sys.exit(f"SIGNOFF_{name.upper()} is not set")
    return value


def command_start(cells_name, extra=()):
    """Run folder, supply and model header of a command bench, and its netlist of every block and of the extra
    files."""
    from cuypll import netlist

    folder = run_dir()
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / cells_name
    cells.write_text(netlist.assemble(os.environ.get("SIGNOFF_NETLIST"), extra))
    return folder, float(corner_value("vdd")), corner_value("header"), cells


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def guarded(main, name):
    """Run a post script's main, turning an unreadable or unmeasurable waveform into a failed exit."""
    from cuypll import measure, netlist, waves

    try:
        main()
    except (KeyError, waves.WaveError, measure.MeasureError, netlist.NetlistError) as error:
        sys.exit(f"{name}: {error}")
