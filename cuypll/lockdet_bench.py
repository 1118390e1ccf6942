"""The lock detector's self-checking testbench around the loop model, on block parameters at the bench's corner."""

import re
import subprocess
import sys

import numpy as np

from cuypll import bench, characterise, measure, model, netlist

BINARY = netlist.ROOT / "build/lockdet_bench/obj/Vlockdet_tb"
SOURCES = [netlist.ROOT / name for name in ("model/pll_model.sv", "model/lockdet_tb.sv", "rtl/lockdet.sv")]
SCENARIOS = ("acquire", "enable_toggle", "events")
ENABLE_AT = 50e-9
ACQUIRE_STOP = 5.9e-6
EVENTS_STOP = 50e-6

# lock must rise within the lock time that the specification allows and 16 reference periods
LOCK_BY = 4e-6 + 16 * 100e-9

# Limits on a reference edge's error, in VCO periods of 640 MHz. Beyond two periods an edge is bad, as
# the specification has it, and within the shorter half of d2, about one period, every edge is good,
# as the lock detector page has it for the RTL. The guard covers the unequal halves of d2 and the
# ring's slowing or speeding up during the pump pulse that the error itself drives, which stretches
# or shrinks the detector's ruler. In between the detector may take either side.
SPECIFIED = 2.0
GUARD = 0.3
GOOD_LIMIT = 1.0 - GUARD
BAD_LIMIT = SPECIFIED + GUARD

VCO_PERIOD = 1 / 640e6

# errors whose ruler is reported, and the part of the events case that holds the phase steps
NEAR_LIMIT = (1.5, 3.0)
STEPS = (7.05e-6, 49.2e-6)

FAILURES = re.compile(r"^failures (\d+)$", re.MULTILINE)
LOCK = re.compile(r"^lock 1 at ([0-9.]+) us$", re.MULTILINE)


def parse(text):
    """Failed checks that the testbench counted, and the times at which lock rose."""
    counts = FAILURES.findall(text)
    if len(counts) != 1:
        raise measure.MeasureError("the testbench printed no failure count")
    return int(counts[0]), np.array([float(value) * 1e-6 for value in LOCK.findall(text)])


def ruler_span(record, near=NEAR_LIMIT, during=(0.0, np.inf)):
    """Longest span of two VCO periods, in periods of 640 MHz, that ends between a reference edge and one
    period after its nearest divider edge, over the edges in during whose error lies in near."""
    vco, fb = record["vco"], record["fb"]
    if vco.size < 3 or fb.size == 0:
        raise measure.MeasureError("too few VCO or divider edges for the ruler")
    longest = None
    ref = record["ref"]
    for edge in ref[(ref >= during[0]) & (ref <= during[1])]:
        index = np.searchsorted(fb, edge)
        nearest = min(fb[max(index - 1, 0):index + 1], key=lambda time: abs(time - edge))
        if not near[0] <= abs(edge - nearest) / VCO_PERIOD <= near[1]:
            continue
        ends = np.nonzero((vco[2:] >= min(edge, nearest)) & (vco[2:] <= max(edge, nearest) + VCO_PERIOD))[0] + 2
        for end in ends:
            span = (vco[end] - vco[end - 2]) / VCO_PERIOD
            longest = span if longest is None else max(longest, span)
    if longest is None:
        raise measure.MeasureError(f"no reference edge with an error of {near[0]} to {near[1]} VCO periods")
    return longest


def arguments(parameters, scenario, log):
    return [str(BINARY), f"+parameters={parameters}", f"+scenario={scenario}", f"+log={log}",
            f"+good_limit={GOOD_LIMIT:.6f}", f"+bad_limit={BAD_LIMIT:.6f}"]


def run(parameters, scenario, folder):
    model.check_built(BINARY, SOURCES, "lockdet-bench")
    log = folder / f"{scenario}.log"
    result = subprocess.run(arguments(parameters, scenario, log), cwd=folder, capture_output=True, text=True,
                            timeout=300)
    (folder / f"{scenario}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"the testbench stopped on {scenario}; see {scenario}.out")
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
    folder, vdd, header, cells = bench.command_start("lockdet_cells.spice")
    model.check_built(BINARY, SOURCES, "lockdet-bench")

    parameters = characterise.characterise(header, cells, folder, vdd)
    parameter_file = folder / "model_parameters.txt"
    model.write_parameters(parameters, parameter_file)
    bench.report("divider_delay_ps", parameters["divider_delay"] * 1e12)
    print(f"edges good up to {GOOD_LIMIT:.2f} and bad beyond {BAD_LIMIT:.2f} vco periods")

    total = 0
    for scenario in SCENARIOS:
        (count, rises), log = run(parameter_file, scenario, folder)
        if scenario == "acquire":
            extra = acquisition_failures(rises, log)
            for line in extra:
                print(f"acquire: {line}")
            count += len(extra)
            if rises.size:
                bench.report("lock_rise_us", (rises[0] - ENABLE_AT) * 1e6)
        if scenario == "events":
            bench.report("ruler_span_periods", ruler_span(model.read_log(log, EVENTS_STOP), during=STEPS))
        if count:
            print(f"{scenario}: {count} failed checks; see {scenario}.out", file=sys.stderr)
        total += count
    bench.report("failures", total)


if __name__ == "__main__":
    bench.guarded(main, "lockdet")
