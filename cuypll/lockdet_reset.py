"""Reset test of the lock detector in Icarus: outputs that are unknown after reset."""

import re
import subprocess
import sys
from pathlib import Path

from cuypll import bench

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/lockdet.sv", ROOT / "rtl/tb/lockdet_reset_tb.sv"]
MINUTES = 5

SUMMARY = re.compile(r"^lockdet_reset: (\d+) samples, (\d+) unknown, (\d+) rises of lock$", re.M)


class ReportError(Exception):
    pass


def unknowns(text):
    """The count of unknown samples in the testbench's output, which must hold exactly one summary."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ReportError(f"expected one summary line, found {len(found)}")
    samples, unknown, _ = (int(value) for value in found[0])
    if samples == 0:
        raise ReportError("the testbench sampled nothing")
    return unknown


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"{command[0]}: {error}") from error
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ReportError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def main():
    folder = bench.run_dir()
    try:
        run(["iverilog", "-g2012", "-o", "lockdet_reset.vvp", *map(str, SOURCES)], folder, "iverilog.log")
        text = run(["vvp", "-n", "lockdet_reset.vvp"], folder, "vvp.log")
        print(text, end="")
        bench.report("unknowns", unknowns(text))
    except ReportError as error:
        sys.exit(f"lockdet_reset: {error}")


if __name__ == "__main__":
    main()
