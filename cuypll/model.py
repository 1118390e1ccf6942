"""The loop model's bench: block parameters at the corner, the Verilator model from a discharged filter, and
the sampled loop's phase margin."""

import json
import subprocess
from pathlib import Path

import numpy as np

from cuypll import bench, characterise, jitter, loop, measure, netlist

TARGET_HZ = 640e6
DIVIDE_D2 = 32
TOLERANCE = 0.002
BINARY = netlist.ROOT / "build/model/obj/Vmodel_tb"
SOURCES = [netlist.ROOT / "model/pll_model.sv", netlist.ROOT / "model/model_tb.sv"]

# The model's step. The bench reruns the acquisition at half of it and prints the largest change of vctrl
# at the reference edges (model_step).
STEP = 5e-12

# enable and reference as in the acquisition bench on transistors
ENABLE_AT = 50e-9
REF_FIRST = 95.1e-9
STOP = 6e-6

TABLES = ("vco_control", "vco_frequency", "pump_control", "pump_up", "pump_down")
SCALARS = ("pfd_reset", "prescaler_delay", "divider_delay", "divider_first", "bias_ok", "precharge_control",
           "precharge_tau", "precharge_start", "precharge_c1", "precharge_c1_tau", "precharge_c1_start",
           "filter_r", "filter_c1", "filter_c2")


def write_parameters(parameters, path):
    """The model's parameter file: a name and its value, or a table's name, length and values."""
    lines = []
    for name in TABLES:
        values = np.asarray(parameters[name], float)
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"table {name} is not a list of at least two finite numbers")
        lines.append(f"{name} {values.size} " + " ".join(f"{value:.12g}" for value in values))
    sizes = {name: len(parameters[name]) for name in TABLES}
    if sizes["vco_control"] != sizes["vco_frequency"] or len({sizes[name] for name in TABLES[2:]}) != 1:
        raise measure.MeasureError(f"tables of unequal length: {sizes}")
    for name in SCALARS:
        value = float(parameters[name])
        if not np.isfinite(value):
            raise measure.MeasureError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def loop_at_lock(parameters):
    """The loop linearised at the 640 MHz control: mean pump current there, Kvco, and the filter."""
    control = parameters["lock_control"]
    pump = 0.5 * (np.interp(control, parameters["pump_control"], parameters["pump_up"])
                  + np.interp(control, parameters["pump_control"], parameters["pump_down"]))
    return loop.Loop(pump=float(pump), kvco=parameters["kvco"], r=parameters["filter_r"],
                     c1=parameters["filter_c1"], c2=parameters["filter_c2"])


def check_built(binary, sources, target):
    """A Verilator binary that exists and is newer than its sources, or an error naming the make target."""
    if not binary.exists():
        raise measure.MeasureError(f"no binary {binary}; run make {target}")
    built = binary.stat().st_mtime
    for source in sources:
        if source.stat().st_mtime > built:
            raise measure.MeasureError(f"{source.name} is newer than {binary.name}; run make {target}")


def check_binary():
    check_built(BINARY, SOURCES, "model")


def run(parameters_path, folder, name, stop, step=STEP, enable_at=ENABLE_AT, ref_first=REF_FIRST, start=None):
    """One model run; start, for a run that begins in lock, holds time, vctrl, vc1, phase and count."""
    check_binary()
    log = folder / f"{name}.log"
    arguments = [str(BINARY), f"+parameters={parameters_path}", f"+log={log}", f"+step={step:.6g}",
                 f"+stop={stop:.12g}", f"+enable={enable_at:.12g}", f"+ref_first={ref_first:.15g}"]
    if start is not None:
        arguments[5] = f"+enable={start['time']:.15g}"
        arguments += ["+released=1", f"+start={start['time']:.15g}", f"+vctrl={start['vctrl']:.9f}",
                      f"+vc1={start['vc1']:.9f}", f"+phase={start['phase']:.9f}", f"+count={start['count']}"]
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "stop " not in result.stdout:
        raise measure.MeasureError(f"the model run {name} failed; see {name}.out")
    return read_log(log, stop)


def read_log(path, stop):
    """VCO edges, reference edges with the filter voltages at them, and divider edges of a model run."""
    vco, ref, fb = [], [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"no model log: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "v" and len(fields) == 2:
                vco.append(float(fields[1]))
            elif fields[0] == "r" and len(fields) == 4:
                ref.append([float(value) for value in fields[1:]])
            elif fields[0] == "f" and len(fields) == 2:
                fb.append(float(fields[1]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise measure.MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
    ref = np.array(ref, float).reshape(-1, 3)
    if ref.size == 0 or ref[-1, 0] < stop - 2 * loop.REFERENCE_HZ ** -1:
        raise measure.MeasureError(f"{path} ends before {stop * 1e6:g} us")
    return {"vco": np.sort(np.array(vco, float)), "ref": ref[:, 0], "vctrl": ref[:, 1], "vc1": ref[:, 2],
            "fb": np.sort(np.array(fb, float))}


def step_change(record, half):
    """Largest difference of vctrl at the same reference edges of two runs, in volts."""
    if record["ref"].size != half["ref"].size or record["ref"].size == 0:
        raise measure.MeasureError(f"the runs hold {record['ref'].size} and {half['ref'].size} reference edges")
    if np.max(np.abs(record["ref"] - half["ref"])) > 1e-15:
        raise measure.MeasureError("the runs' reference edges lie at different times")
    return float(np.max(np.abs(record["vctrl"] - half["vctrl"])))


def lock_time(record, enable_at=ENABLE_AT):
    if record["vco"].size < 100:
        raise measure.MeasureError(f"only {record['vco'].size} VCO edges")
    return measure.lock_time(record["vco"], record["ref"], TARGET_HZ, TOLERANCE, start=enable_at,
                             stop=record["ref"][-1])


def main():
    folder, vdd, header, cells = bench.command_start("model_cells.spice")

    parameters = characterise.characterise(header, cells, folder, vdd)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameters, parameter_file)
    linear = loop_at_lock(parameters)
    for name, value in (("kvco_ghz_per_v", linear.kvco / 1e9), ("pump_ua", linear.pump * 1e6),
                        ("lock_control_v", parameters["lock_control"]), ("filter_r_kohm", linear.r / 1e3),
                        ("filter_c1_pf", linear.c1 * 1e12), ("filter_c2_pf", linear.c2 * 1e12),
                        ("pfd_reset_ps", parameters["pfd_reset"] * 1e12),
                        ("prescaler_delay_ps", parameters["prescaler_delay"] * 1e12),
                        ("divider_delay_ps", parameters["divider_delay"] * 1e12),
                        ("precharge_control_v", parameters["precharge_control"]),
                        ("precharge_tau_ns", parameters["precharge_tau"] * 1e9),
                        ("precharge_start_ns", parameters["precharge_start"] * 1e9),
                        ("precharge_c1_v", parameters["precharge_c1"]),
                        ("precharge_c1_tau_ns", parameters["precharge_c1_tau"] * 1e9),
                        ("precharge_c1_start_ns", parameters["precharge_c1_start"] * 1e9),
                        ("bias_ok_ns", parameters["bias_ok"] * 1e9)):
        bench.report(name, value)

    record = run(parameter_file, folder, "acquire", STOP)
    half = run(parameter_file, folder, "acquire_half_step", STOP, step=STEP / 2)
    bench.report("lock_time_us", lock_time(record) * 1e6)
    bench.report("lock_time_half_step_us", lock_time(half) * 1e6)
    bench.report("step_vctrl_uv", step_change(record, half) * 1e6)

    print("jitter: an estimate from .noise and the ring's closed form; ngspice has no periodic noise analysis")
    for name, value in jitter.estimate(header, cells, folder, vdd, parameters, linear).items():
        bench.report(name, value)

    found = loop.margins(linear)
    bench.report("phase_margin_deg", found["phase_margin_deg"])
    bench.report("crossover_mhz", found["crossover_hz"] / 1e6)
    bench.report("continuous_phase_margin_deg", found["continuous_phase_margin_deg"])
    bench.report("continuous_crossover_mhz", found["continuous_crossover_hz"] / 1e6)


if __name__ == "__main__":
    bench.guarded(main, "model")
