"""The loop linearised about lock: filter impedance, continuous and sampled open loop, margins and closed loop."""

from dataclasses import dataclass

import numpy as np
from scipy.special import polygamma

from cuypll.measure import MeasureError

DIVIDE = 64
REFERENCE_HZ = 10e6

# Aliases summed on each side; the rest of the sum, where the loop falls as 1/f^2, is added in closed form.
ALIASES = 200


@dataclass
class Loop:
    pump: float
    kvco: float
    r: float
    c1: float
    c2: float
    divide: int = DIVIDE
    reference: float = REFERENCE_HZ

    def __post_init__(self):
        for name in ("pump", "kvco", "r", "c1", "c2", "divide", "reference"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"loop parameter {name} is {value}, not a positive number")


def impedance(loop, s):
    """Filter impedance at the control node: R in series with C1, in parallel with C2."""
    return (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)))


def continuous(loop, frequency):
    """Open loop Icp Kvco Z(s) / (N s) from phase error to divided phase, with Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return loop.pump * loop.kvco * impedance(loop, s) / (loop.divide * s)


def sampled(loop, frequency, aliases=ALIASES):
    """Open loop of the detector as a sampler: the continuous open loop summed over the reference aliases.

    The pump's charge per period is an impulse of Icp times the phase error, so the sampled open loop is
    (1/T) times the impulse-invariant sum of Icp T Kvco Z(s) / (N s), which is the plain alias sum."""
    frequency = np.asarray(frequency, float)
    if np.any(frequency <= 0) or np.any(frequency >= loop.reference / 2):
        raise MeasureError("the sampled loop is read between 0 and half the reference frequency")
    shifts = loop.reference * np.arange(-aliases, aliases + 1)
    total = continuous(loop, frequency[:, None] + shifts[None, :]).sum(axis=1)

    # far aliases, where Z is 1/(s C2): -A / (2 pi f)^2 each
    strength = loop.pump * loop.kvco / (loop.divide * loop.c2) / (2 * np.pi * loop.reference) ** 2
    ratio = frequency / loop.reference
    tail = polygamma(1, aliases + 1 + ratio) + polygamma(1, aliases + 1 - ratio)
    return total - strength * tail


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a type-II open loop, whose phase starts near -180 degrees.

    Where |L| crosses unity more than once, the crossing with the least margin is given."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 3 or frequency.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("the open loop needs at least three finite points")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
    if abs(phase[0] + 180.0) > 20.0:
        raise MeasureError(f"the open loop starts at {phase[0]:.1f} degrees, not near -180")
    magnitude = np.log(np.abs(gain))
    if magnitude[0] <= 0 or magnitude[-1] >= 0:
        raise MeasureError("the open loop does not cross unity inside the sweep")
    index = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    worst = None
    for i in index:
        share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        crossing = float(np.exp(np.log(frequency[i]) + share * np.log(frequency[i + 1] / frequency[i])))
        angle = 180.0 + phase[i] + share * (phase[i + 1] - phase[i])
        if worst is None or angle < worst[1]:
            worst = (crossing, float(angle))
    return worst


def sweep(loop, points=4000):
    return np.geomspace(loop.reference * 1e-5, loop.reference * 0.4999, points)


def margins(loop):
    """Phase margin of the sampled loop and, beside it, of the continuous one."""
    frequency = sweep(loop)
    crossing, angle = margin(frequency, sampled(loop, frequency))
    crossing_continuous, angle_continuous = margin(frequency, continuous(loop, frequency))
    return {"crossover_hz": crossing, "phase_margin_deg": angle,
            "continuous_crossover_hz": crossing_continuous, "continuous_phase_margin_deg": angle_continuous}


def closed(loop, frequency):
    """Transfers of the sampled loop to the output phase: from the reference phase (N L / (1 + L)) and from
    the VCO's own phase (1 / (1 + L))."""
    gain = sampled(loop, frequency)
    return loop.divide * gain / (1 + gain), 1 / (1 + gain)


def natural(loop):
    """Natural frequency (Hz) and damping of the continuous loop with C2 left out, the textbook second order."""
    omega = np.sqrt(loop.pump * loop.kvco / (loop.divide * loop.c1))
    damping = omega * loop.r * loop.c1 / 2
    return omega / (2 * np.pi), damping
