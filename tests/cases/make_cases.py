"""Writes the synthetic waveforms in this folder. The files it writes are generated: rerun it rather than editing them."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def corners(edges, rise=50e-12):
    """Break points of a trapezoid clock that crosses half its swing going up at each of edges, with a 50% duty cycle."""
    edges = np.asarray(edges, float)
    falls = edges[:-1] + np.diff(edges) / 2
    return np.sort(np.concatenate([edges - rise / 2, edges + rise / 2, falls - rise / 2, falls + rise / 2]))


def clock(edges, time, high=1.8, rise=50e-12):
    """The trapezoid clock sampled at time; between break points it is exactly linear."""
    edges = np.asarray(edges, float)
    value = np.zeros_like(time)
    periods = np.diff(edges)
    for start, period in zip(edges[:-1], periods):
        fall = start + period / 2
        value += np.clip((time - start) / rise + 0.5, 0, 1) - np.clip((time - fall) / rise + 0.5, 0, 1)
    return high * value


def scale(stop, *edge_sets):
    """A time axis holding every break point of the clocks, so the file stays small and the crossings exact."""
    points = np.concatenate([[0.0, stop], *[corners(edges) for edges in edge_sets]])
    return np.unique(np.clip(points, 0, stop))


def write(name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    # 640 MHz clock against a 10 MHz reference, fb lagging ref by 37 ps
    out_edges = 1e-9 + np.arange(0, 257) * (1 / 640e6)
    ref_edges = 2e-9 + np.arange(0, 5) * 100e-9
    fb_edges = ref_edges + 37e-12
    time = scale(401e-9, out_edges, ref_edges, fb_edges, ref_edges - 37e-12)
    write("locked_lag.txt", {"time": time, "v(clk_out)": clock(out_edges, time), "v(ref)": clock(ref_edges, time),
                             "v(fb)": clock(fb_edges, time)})
    write("locked_lead.txt", {"time": time, "v(clk_out)": clock(out_edges, time), "v(ref)": clock(ref_edges, time),
                              "v(fb)": clock(ref_edges - 37e-12, time)})

    # same file cut in the middle of a line, and cut at half its length
    text = (HERE / "locked_lag.txt").read_text()
    (HERE / "truncated_midline.txt").write_text(text[: len(text) // 2 + 7])
    lines = text.splitlines()
    (HERE / "truncated_early.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    garbled = lines[:]
    garbled[len(garbled) // 3] = garbled[len(garbled) // 3].replace("e", "x", 2)
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")

    # pump sweep: 3% at 0.5 V and 1% at 1.1 V, and the same reversed
    vctrl = np.round(np.arange(0.3, 1.3001, 0.01), 4)
    slope = np.interp(vctrl, [0.5, 1.1], [0.03, 0.01])
    outside = np.where((vctrl < 0.5) | (vctrl > 1.1), 0.3, 0)
    up = 32e-6 * (1 + slope / 2 + outside)
    down = -32e-6 * (1 - slope / 2)
    write("pump_low_worst.txt", {"v-sweep": vctrl, "i(vup)": up, "i(vdn)": down})
    slope = slope[::-1]
    write("pump_high_worst.txt", {"v-sweep": vctrl, "i(vup)": 32e-6 * (1 + slope / 2 + outside), "i(vdn)": -32e-6 * (1 - slope / 2)})

    # divide-by-2 with one output edge missing
    in_edges = 0.5e-9 + np.arange(60) * 1e-9
    good = in_edges[::2] + 0.2e-9
    time = scale(60e-9, in_edges, good)
    write("divide_good.txt", {"time": time, "v(in)": clock(in_edges, time), "v(out)": clock(good, time)})
    missing = np.delete(good, 12)
    write("divide_missing.txt", {"time": time, "v(in)": clock(in_edges, time), "v(out)": clock(missing, time)})

    # bias start-up: settles at 180 ns after an en edge at 100 ns; and one that never starts
    time = np.arange(0, 1e-6, 2e-9)
    current = np.where(time < 100e-9, 0, 20e-6 * (1 - np.exp(-(time - 100e-9) / 26.7e-9)))
    write("startup_good.txt", {"time": time, "i(vload)": current})
    write("startup_dead.txt", {"time": time, "i(vload)": np.full_like(time, 1e-9)})


if __name__ == "__main__":
    main()
