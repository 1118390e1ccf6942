"""Figures of the cuypll benches, written once so that the model and the transistors are judged alike."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that does not hold what the figure needs."""


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or hold under two points")
    above = value >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def within(edges, start, stop):
    edges = np.asarray(edges, float)
    return edges[(edges >= start) & (edges <= stop)]


def edge_phase(edges, times):
    """Edge count at each time, interpolated linearly between edges, so a frequency can be read between any two instants."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    times = np.asarray(times, float)
    if np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise MeasureError("an instant lies outside the edges")
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def period_frequencies(edges, ref_edges):
    """Average output frequency in each reference period."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < 2:
        raise MeasureError("fewer than two reference edges")
    phase = edge_phase(edges, ref_edges)
    return np.diff(phase) / np.diff(ref_edges)


LOCK_MARGIN = 1.5e-6


def lock_time(edges, ref_edges, target, tolerance, start=0.0, margin=LOCK_MARGIN, stop=None):
    """Earliest time after start from which every later reference period averages within tolerance of target.

    The run must go on for margin past it. If it never locks, or locks too late to show it, the run length
    (stop - start) is returned, which fails any limit shorter than the run.
    """
    edges, ref_edges = np.asarray(edges, float), np.asarray(ref_edges, float)
    stop = float(edges[-1] if stop is None else stop)
    ref = ref_edges[(ref_edges >= start) & (ref_edges >= edges[0]) & (ref_edges <= edges[-1])] if edges.size else ref_edges[:0]
    if ref.size < 2:
        return stop - start
    good = np.abs(period_frequencies(edges, ref) / target - 1.0) <= tolerance
    if not good[-1]:
        return stop - start
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    found = ref[first]
    if stop - found < margin:
        return stop - start
    return found - start


def last_periods(ref_edges, count=4):
    """The window of the last count whole reference periods."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < count + 1:
        raise MeasureError(f"fewer than {count + 1} reference edges")
    return ref_edges[-count - 1], ref_edges[-1]


def mean_offset(ref_edges, fb_edges, start, stop):
    """Mean of fb minus ref, with its sign, each reference edge in the window paired with its nearest fb edge."""
    ref = within(ref_edges, start, stop)
    fb = np.asarray(fb_edges, float)
    if ref.size == 0 or fb.size == 0:
        raise MeasureError("no reference or divider edge in the window")
    nearest = fb[np.abs(fb[None, :] - ref[:, None]).argmin(axis=1)]
    return float(np.mean(nearest - ref))


def phase_offset(ref_edges, fb_edges, start, stop):
    """Magnitude of the mean of fb minus ref over the window."""
    return abs(mean_offset(ref_edges, fb_edges, start, stop))


def offset_change(ref_edges, fb_edges, count=4):
    """Mean offset over the last count reference periods less that over the count periods before them."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < 2 * count + 1:
        raise MeasureError(f"fewer than {2 * count + 1} reference edges")
    last = mean_offset(ref_edges, fb_edges, ref_edges[-count - 1], ref_edges[-1])
    before = mean_offset(ref_edges, fb_edges, ref_edges[-2 * count - 1], ref_edges[-count - 1])
    return last - before


def cycle_to_cycle(edges, start, stop):
    """Peak-to-peak of the differences of consecutive periods in the window."""
    window = within(edges, start, stop)
    if window.size < 4:
        raise MeasureError("fewer than four edges in the window")
    change = np.diff(np.diff(window))
    return float(change.max() - change.min())


def frequency_error(edges, ref_edges, target, start, stop):
    """Worst relative error of the reference-period averages in the window, in percent."""
    ref = within(ref_edges, start, stop)
    frequencies = period_frequencies(edges, ref)
    return float(np.max(np.abs(frequencies / target - 1.0)) * 100.0)


def mean_power(time, vdd, current, start, stop):
    """Mean of supply voltage times supply current over the window, with the current into the circuit positive."""
    time = np.asarray(time, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("the power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    power = np.interp(grid, time, np.asarray(vdd, float) * np.asarray(current, float))
    return float(np.trapezoid(power, grid) / (stop - start))


def pump_mismatch(vctrl, up_current, down_current, low=0.5, high=1.1):
    """Worst |Iup - Idn| over their mean for the control from low to high, in percent."""
    vctrl = np.asarray(vctrl, float)
    up, down = np.abs(np.asarray(up_current, float)), np.abs(np.asarray(down_current, float))
    keep = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if vctrl.min() > low + 1e-6 or vctrl.max() < high - 1e-6 or not keep.any():
        raise MeasureError(f"the sweep does not cover {low} to {high} V")
    mean = (up[keep] + down[keep]) / 2
    if np.any(mean <= 0):
        raise MeasureError("a pump current is zero")
    return float(np.max(np.abs(up[keep] - down[keep]) / mean) * 100.0)


def miscounts(in_edges, out_edges, settle=10, cycles=40):
    """Output periods that are not two input periods, and missing or extra edges, over cycles input periods after settle."""
    inputs = np.asarray(in_edges, float)
    if inputs.size < settle + cycles + 1:
        raise MeasureError(f"fewer than {settle + cycles + 1} input edges")
    start, stop = inputs[settle], inputs[settle + cycles]
    window = inputs[settle:settle + cycles + 1]
    outputs = within(out_edges, start, stop)
    expected = cycles // 2
    wrong = abs(outputs.size - expected)
    for left, right in zip(outputs[:-1], outputs[1:]):
        between = np.count_nonzero((window > left) & (window <= right))
        wrong += between != 2
    return int(wrong)


def settle_time(time, current, start, running, forced, band=0.05, stop=None):
    """Time from start until current stays within band of running; the run length if it never reaches half of forced."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    stop = float(time[-1] if stop is None else stop)
    if forced == 0:
        raise MeasureError("the forced-start current is zero")
    if abs(running) < 0.5 * abs(forced):
        return stop - start
    after = time >= start
    outside = np.nonzero(after & (np.abs(current - running) > band * abs(running)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        return stop - start
    return float(time[last + 1] - start)


def pulse_widths(time, value, level, start, stop):
    """Widths of the high pulses that rise between start and stop; each must also fall before stop."""
    rise = within(crossings(time, value, level, True), start, stop)
    fall = within(crossings(time, value, level, False), start, stop)
    widths = []
    for edge in rise:
        later = fall[fall > edge]
        if later.size == 0:
            raise MeasureError(f"the pulse rising at {edge:.6g} s does not fall before {stop:.6g} s")
        widths.append(later[0] - edge)
    return np.array(widths)


def edge_skew(edges, other_edges):
    """Largest distance from an edge to the nearest edge of the other signal, which must have as many edges."""
    edges, other_edges = np.asarray(edges, float), np.asarray(other_edges, float)
    if edges.size == 0 or edges.size != other_edges.size:
        raise MeasureError(f"{edges.size} edges against {other_edges.size}")
    nearest = other_edges[np.abs(other_edges[None, :] - edges[:, None]).argmin(axis=1)]
    return float(np.max(np.abs(nearest - edges)))


def worst_low(time, value, level, start, stop):
    """Highest of the lowest values reached in each whole excursion below level inside the window."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    falls = within(crossings(time, value, level, rising=False), start, stop)
    rises = within(crossings(time, value, level, rising=True), start, stop)
    lows = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            break
        inside = (time > fall) & (time < later[0])
        if inside.any():
            lows.append(value[inside].min())
    if not lows:
        raise MeasureError("no whole low excursion in the window")
    return float(max(lows))
