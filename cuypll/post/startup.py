import os
from pathlib import Path

import numpy as np

from cuypll import bench, measure, waves

STOP = 2e-6
PORTS = (1, 2)


def first_rise(time, value, level, after, what):
    edges = measure.crossings(time, value, level)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise measure.MeasureError(f"{what} never rises")
    return edges[0]


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    data = waves.read(path, ["v(ena)", "v(oka)", "v(okb)", "v(vddb)", "i(vsa)"])
    waves.expect_end(data, STOP, str(path))
    time = data["time"]
    vdd = data["v(vddb)"][-1]

    def current(instance, port):
        return np.abs(data[f"i(v.{instance}.vsense{port})"])

    en_edge = first_rise(time, data["v(ena)"], vdd / 2, 0.0, "en")
    supply_up = first_rise(time, data["v(vddb)"], 0.95 * vdd, 0.0, "the supply")

    settle = {}
    for case, instance, start in (("en", "xla", en_edge), ("supply", "xlb", supply_up)):
        worst = 0.0
        for port in PORTS:
            wave = current(instance, port)
            forced = current("xlf", port)[-1]
            worst = max(worst, measure.settle_time(time, wave, start, wave[-1], forced, stop=STOP))
        settle[case] = worst

    # bias_ok must not rise before the current does, in either case
    running = current("xla", 1)
    ok_en = first_rise(time, data["v(oka)"], vdd / 2, en_edge, "bias_ok after en")
    ok_supply = first_rise(time, data["v(okb)"], vdd / 2, 0.0, "bias_ok on the supply ramp")
    ok_fraction = np.interp(ok_en, time, running) / running[-1]
    ok_fraction_supply = np.interp(ok_supply, time, current("xlb", 1)) / current("xlb", 1)[-1]

    after = time >= en_edge
    overshoot = running[after].max() / running[-1] - 1.0
    rings = measure.crossings(time, running, 1.01 * running[-1], rising=False)
    rings = rings[rings > en_edge].size
    quiet = (time > 10e-9) & (time < en_edge - 5e-9)
    if not quiet.any():
        raise measure.MeasureError("no samples before the en edge")

    print(f"settle_ns = {max(settle.values()) * 1e9:.2f}")
    print(f"settle_en_ns = {settle['en'] * 1e9:.2f}")
    print(f"settle_supply_ns = {settle['supply'] * 1e9:.2f}")
    print(f"iref_ua = {running[-1] * 1e6:.3f}")
    print(f"iref_vco_ua = {current('xla', 2)[-1] * 1e6:.3f}")
    print(f"bias_ok_ns = {(ok_en - en_edge) * 1e9:.2f}")
    print(f"bias_ok_at_pct = {ok_fraction * 100:.1f}")
    print(f"bias_ok_supply_at_pct = {ok_fraction_supply * 100:.1f}")
    print(f"overshoot_pct = {overshoot * 100:.1f}")
    print(f"ring_crossings = {rings}")
    print(f"idle_ua = {np.mean(np.abs(data['i(vsa)'][quiet])) * 1e6:.4f}")


if __name__ == "__main__":
    bench.guarded(main, "startup")
