"""Loop gain at a cut from two AC injections (Tian's method), and its margins."""

import numpy as np

from cuypll.measure import MeasureError


def probe(name, cut, net, injection=None):
    """A zero-volt source from the cut side to the net, and a current source into the cut side.

    injection is "voltage" or "current" for the source that carries 1 of AC, or None for an idle probe."""
    return [f"vprobe_{name} {cut} {net} dc 0 ac {int(injection == 'voltage')}",
            f"iprobe_{name} 0 {cut} dc 0 ac {int(injection == 'current')}"]


def saved(column, name, cut, net, injection):
    """{column: vector} that from_columns() needs from the copy in which probe name carries this injection."""
    if injection == "voltage":
        return {f"{column}_x": f"v({cut})", f"{column}_y": f"v({net})"}
    return {f"{column}_i": f"i(vprobe_{name})"}


def from_columns(data, name):
    """tian() from the real and imaginary columns that saved() named."""
    try:
        x, y, a = (data[f"{name}_{part}_re"] + 1j * data[f"{name}_{part}_im"] for part in "xyi")
    except KeyError as error:
        raise MeasureError(f"no column {error} for the loop {name}") from None
    return tian(x, y, a)


def tian(voltage_x, voltage_y, current):
    """Loop gain T, with 1 + T the return difference, so negative feedback has T > 0 at DC.

    The cut has a zero-volt source from x (the side that the loop reads) to y (the side that the loop drives).
    voltage_x, voltage_y: both sides with 1 V of AC in that source. current: current through it, x to y, with
    1 A of AC into x. This is Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) multiplied out, so that an ideal gate
    at x (Ti infinite) or an ideal source at y gives no division by zero."""
    x, y, a = (np.asarray(value, complex) for value in (voltage_x, voltage_y, current))
    denominator = (2 - a) * x - (1 - a) * y
    if np.any(denominator == 0):
        raise MeasureError("the two injections give no loop gain: the cut has no loop through it")
    return (a * (x - y) - x) / denominator


def phase_degrees(gain):
    """Phase unwrapped from the first point, which must lie within 10 degrees of the real axis."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = phase[0]
    turns = np.round(start / 180.0)
    if abs(start - 180.0 * turns) > 10.0:
        raise MeasureError(f"the loop gain is at {start:.1f} degrees at the first frequency; start the sweep lower")
    return phase - 360.0 * np.round(start / 360.0)


def _checked(frequency, gain):
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.size < 3:
        raise MeasureError("frequency and gain differ in length or hold under three points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies do not rise from above zero")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite")
    return frequency, gain


def margins(frequency, gain):
    """DC loop gain, and the crossover and phase margin of a negative-feedback loop.

    Where |T| passes unity more than once, the crossing with the least margin is given."""
    frequency, gain = _checked(frequency, gain)
    phase = phase_degrees(gain)
    dc = gain[0].real
    if dc <= 1.0 or abs(phase[0]) > 10.0:
        raise MeasureError(f"DC loop gain {dc:.4g} is not that of a negative-feedback loop above unity")
    magnitude = np.log(np.abs(gain))
    if magnitude[-1] >= 0:
        raise MeasureError(f"|T| is still {np.exp(magnitude[-1]):.3g} at {frequency[-1]:.3g} Hz; extend the sweep")
    index = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    worst = None
    for i in index:
        share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        log_f = np.log(frequency[i]) + share * (np.log(frequency[i + 1]) - np.log(frequency[i]))
        margin = 180.0 + phase[i] + share * (phase[i + 1] - phase[i])
        if worst is None or margin < worst[1]:
            worst = (float(np.exp(log_f)), float(margin))
    return {"dc_gain": float(dc), "crossover_hz": worst[0], "phase_margin_deg": worst[1]}


def peak(frequency, gain):
    """DC loop gain (signed), and the largest |T| over the sweep with its frequency.

    The peak must lie inside the sweep, so that a magnitude still rising at its top end is never taken."""
    frequency, gain = _checked(frequency, gain)
    phase_degrees(gain)
    magnitude = np.abs(gain)
    index = int(np.argmax(magnitude))
    if index == magnitude.size - 1:
        raise MeasureError(f"|T| is largest at the top of the sweep ({frequency[-1]:.3g} Hz); extend the sweep")
    return {"dc_gain": float(gain[0].real), "peak_gain": float(magnitude[index]), "peak_hz": float(frequency[index])}
