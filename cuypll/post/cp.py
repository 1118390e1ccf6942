import os
from pathlib import Path

import numpy as np

from cuypll import bench, measure, waves

EMPTY = 0.05


def sweep(folder, name, control=None):
    path = folder / name
    data = waves.read(path, ["v-sweep", "i(vvc)"])
    if control is not None and (data["v-sweep"].shape != control.shape or not np.allclose(data["v-sweep"], control)):
        raise measure.MeasureError(f"{path}: sweep differs from the up sweep")
    if data["v-sweep"].min() > 0.5 + 1e-6 or data["v-sweep"].max() < 1.1 - 1e-6:
        raise measure.MeasureError(f"{path}: sweep does not cover 0.5 to 1.1 V")
    return data["v-sweep"], np.abs(data["i(vvc)"])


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
    bench.guarded(main, "cp")
