import os
import sys
from pathlib import Path

import numpy as np

from cuypll import bench, measure, waves

EMPTY = 0.05

OFFSET_CONTROLS = ("0.6", "0.7", "0.8", "0.9", "1.0")
OFFSET_STOP = 390e-9
PERIOD = (210e-9, 310e-9)
UP_ON = (350e-9, 390e-9)
RUNNING = 10e-6


def sweep(folder, name, control=None):
    path = folder / name
    data = waves.read(path, ["v-sweep", "i(vvc)"])
    if control is not None and (data["v-sweep"].shape != control.shape or not np.allclose(data["v-sweep"], control)):
        raise measure.MeasureError(f"{path}: sweep differs from the up sweep")
    if data["v-sweep"].min() > 0.5 + 1e-6 or data["v-sweep"].max() < 1.1 - 1e-6:
        raise measure.MeasureError(f"{path}: sweep does not cover 0.5 to 1.1 V")
    return data["v-sweep"], np.abs(data["i(vvc)"])


def window_charge(time, current, start, stop):
    """Running integral of current from start, at every sample in the window and at both ends."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    value = np.interp(grid, time, current)
    return np.concatenate([[0.0], np.cumsum(np.diff(grid) * (value[1:] + value[:-1]) / 2)])


def offset_point(folder, control):
    """Net charge and largest packet of the in-phase period, and the up current, at one control voltage."""
    path = folder / f"cp_offset_{control}.txt"
    data = waves.read(path, ["i(vcontrol)"])
    waves.expect_end(data, OFFSET_STOP, str(path))
    time, current = data["time"], data["i(vcontrol)"]

    up = window_charge(time, current, *UP_ON)[-1] / (UP_ON[1] - UP_ON[0])
    if up < RUNNING:
        raise measure.MeasureError(f"{path}: up current {up * 1e6:.3g} uA, the pump is not sourcing")
    charge = window_charge(time, current, *PERIOD)
    return charge[-1], float(np.max(np.abs(charge))), up


def worst_signed(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


def offset_main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    points = {control: offset_point(folder, control) for control in OFFSET_CONTROLS}

    for control, (charge, packet, up) in points.items():
        name = control.replace(".", "v")
        print(f"charge_fc_{name} = {charge * 1e15:.3f}")
        print(f"packet_fc_{name} = {packet * 1e15:.3f}")
        print(f"up_ua_{name} = {up * 1e6:.3f}")
        print(f"offset_ps_{name} = {charge / up * 1e12:.2f}")

    # positive is net charge into vctrl
    print(f"charge_fc = {worst_signed([charge for charge, _, _ in points.values()]) * 1e15:.3f}")
    print(f"packet_fc = {max(packet for _, packet, _ in points.values()) * 1e15:.3f}")
    print(f"offset_ps = {worst_signed([charge / up for charge, _, up in points.values()]) * 1e12:.2f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    control, up = sweep(folder, "cp_up.txt")
    _, down = sweep(folder, "cp_dn.txt", control)
    _, leak = sweep(folder, "cp_off.txt")

    at = np.argmin(np.abs(control - 0.8))
    if abs(control[at] - 0.8) > 1e-6:
        raise measure.MeasureError("no sweep point at 0.8 V")
    if min(up[at], down[at]) < 10e-6:
        raise measure.MeasureError(f"pump current at 0.8 V is {min(up[at], down[at]) * 1e6:.3g} uA, bias not running")

    # en low must empty both filter nodes
    path = folder / "cp_discharge.txt"
    tran = waves.read(path, ["v(en)", "v(vctrl)", "v(vc1)"])
    waves.expect_end(tran, 120e-9, str(path))
    time = tran["time"]
    en_fall = measure.crossings(time, tran["v(en)"], tran["v(en)"][0] / 2, rising=False)
    if en_fall.size == 0:
        raise measure.MeasureError("en never falls")
    highest = np.maximum(tran["v(vctrl)"], tran["v(vc1)"])
    empty = measure.crossings(time, highest, EMPTY, rising=False)
    empty = empty[empty > en_fall[0]]
    if empty.size == 0 or highest[-1] > EMPTY:
        raise measure.MeasureError(f"the filter is still above {EMPTY} V at the end")

    print(f"mismatch_pct = {measure.pump_mismatch(control, up, down):.3f}")
    print(f"up_ua = {up[at] * 1e6:.3f}")
    print(f"dn_ua = {down[at] * 1e6:.3f}")
    print(f"leak_na = {leak.max() * 1e9:.3f}")
    print(f"discharge_ns = {(empty[-1] - en_fall[0]) * 1e9:.2f}")


if __name__ == "__main__":
    if sys.argv[1:] == ["offset"]:
        bench.guarded(offset_main, "cp_offset")
    else:
        bench.guarded(main, "cp")
