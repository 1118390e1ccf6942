"""The lock detector's self-checking testbench around the loop model, at the model parameters of every corner."""

import math
import re
import subprocess

import numpy as np

from cuypll import bench, measure, model, netlist

BINARY = netlist.ROOT / "build/lockdet_bench/obj/Vlockdet_tb"
SOURCES = [netlist.ROOT / name for name in ("model/pll_model.sv", "model/lockdet_tb.sv", "rtl/lockdet.sv")]
PARAMETERS = netlist.ROOT / "model/parameters"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SCENARIOS = ("acquire", "enable_toggle", "events")
ENABLE_AT = 50e-9
ACQUIRE_STOP = 5.9e-6

# lock must rise within the lock time that the specification allows and 16 reference periods
LOCK_BY = 4e-6 + 16 * 100e-9

VCO_PERIOD = 1 / 640e6

# The testbench leaves errors within this many VCO periods of a bound of the window to the detector,
# whose sampling aperture and the period's wander in the loop blur each bound.
GUARD = 0.15

FAILURES = re.compile(r"^failures (\d+)$", re.MULTILINE)
LOCK = re.compile(r"^lock 1 at ([0-9.]+) us$", re.MULTILINE)


def parse(text):
    """Failed checks that the testbench counted, and the times at which lock rose."""
    counts = FAILURES.findall(text)
    if len(counts) != 1:
        raise measure.MeasureError("the testbench printed no failure count")
    return int(counts[0]), np.array([float(value) * 1e-6 for value in LOCK.findall(text)])


def divider_delay(parameters):
    """The d2-to-fb delay from a model parameter file."""
    try:
        text = parameters.read_text()
    except OSError as error:
        raise measure.MeasureError(f"no model parameters: {error}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "divider_delay":
            try:
                value = float(fields[1])
            except ValueError:
                break
            if value > 0:
                return value
            break
    raise measure.MeasureError(f"{parameters} gives no positive divider_delay")


def window(delay):
    """The detector's acceptance window in VCO periods for a divider delay: -(2 + f) to 3 - f, where f is the
    fraction of a VCO period by which the delay passes the last sampling edge before it."""
    ratio = delay / VCO_PERIOD
    fraction = ratio - math.ceil(ratio) + 1
    return -(2 + fraction), 3 - fraction


def run(corner, scenario, folder):
    model.check_built(BINARY, SOURCES, "lockdet-bench")
    parameters = PARAMETERS / f"{corner}.txt"
    if not parameters.exists():
        raise measure.MeasureError(f"no model parameters for {corner}; run make model-parameters")
    low, high = window(divider_delay(parameters))
    log = folder / f"{corner}_{scenario}.log"
    result = subprocess.run([str(BINARY), f"+parameters={parameters}", f"+scenario={scenario}", f"+log={log}",
                             f"+window_low={low:.6f}", f"+window_high={high:.6f}", f"+guard={GUARD}"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / f"{corner}_{scenario}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"the testbench stopped on {corner} {scenario}; see its .out file")
    return parse(result.stdout), log


def acquisition_failures(rises, log):
    """Lock rises once the output is within 0.2% of 640 MHz, and no later than LOCK_BY after enable."""
    if rises.size == 0:
        return ["lock never rose"]
    locked = model.lock_time(model.read_log(log, ACQUIRE_STOP), ENABLE_AT)
    failures = []
    if rises[0] - ENABLE_AT > LOCK_BY:
        failures.append(f"lock rose {(rises[0] - ENABLE_AT) * 1e6:.3f} us after enable")
    if rises[0] - ENABLE_AT < locked:
        failures.append(f"lock rose at {(rises[0] - ENABLE_AT) * 1e6:.3f} us, before the output was within 0.2% "
                        f"at {locked * 1e6:.3f} us")
    return failures


def main():
    folder = bench.run_dir()
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    for corner in CORNERS:
        low, high = window(divider_delay(PARAMETERS / f"{corner}.txt"))
        print(f"{corner}: window {low:.3f} to {high:.3f} VCO periods")
        for scenario in SCENARIOS:
            (count, rises), log = run(corner, scenario, folder)
            if scenario == "acquire":
                extra = acquisition_failures(rises, log)
                for line in extra:
                    print(f"{corner} acquire: {line}")
                count += len(extra)
                if rises.size:
                    bench.report(f"lock_rise_{corner}_us", (rises[0] - ENABLE_AT) * 1e6)
            if count:
                print(f"{corner} {scenario}: {count} failed checks; see {corner}_{scenario}.out")
            total += count
    bench.report("failures", total)


if __name__ == "__main__":
    bench.guarded(main, "lockdet")
