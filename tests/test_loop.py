import numpy as np
import pytest

from cuypll import loop
from cuypll.measure import MeasureError

TYPICAL = loop.Loop(pump=32e-6, kvco=1e9, r=13e3, c1=67e-12, c2=2.3e-12)


def exact_sampled(case, frequency):
    """The alias sum in closed form: T times the z-transform of the open loop's impulse response sampled
    at the reference, A [t + b (1 - exp(-t / tp))] with A = Icp Kvco / (N (C1 + C2))."""
    total = case.c1 + case.c2
    tz = case.r * case.c1
    tp = case.r * case.c1 * case.c2 / total
    gain = case.pump * case.kvco / (case.divide * total)
    period = 1 / case.reference
    z = np.exp(2j * np.pi * np.asarray(frequency) * period)
    b = tz - tp
    decay = np.exp(-period / tp)
    return period * gain * (period * z / (z - 1) ** 2 + b * (z / (z - 1) - z / (z - decay)))


@pytest.mark.parametrize("case", [TYPICAL, loop.Loop(26e-6, 0.67e9, 15e3, 60e-12, 3e-12),
                                  loop.Loop(40e-6, 1.7e9, 11e3, 75e-12, 1.5e-12)])
def test_alias_sum_matches_closed_form(case):
    frequency = np.geomspace(1e3, 4.9e6, 60)
    assert np.allclose(loop.sampled(case, frequency), exact_sampled(case, frequency), rtol=1e-5)


def test_typical_margins():
    found = loop.margins(TYPICAL)
    assert found["phase_margin_deg"] == pytest.approx(60.7, abs=0.3)
    assert found["continuous_phase_margin_deg"] == pytest.approx(69.4, abs=0.3)
    assert found["crossover_hz"] == pytest.approx(1.05e6, rel=0.02)


def test_swapped_capacitors_lose_margin():
    swapped = loop.Loop(TYPICAL.pump, TYPICAL.kvco, TYPICAL.r, TYPICAL.c2, TYPICAL.c1)
    assert loop.margins(swapped)["phase_margin_deg"] < 20


def test_continuous_margin_closed_form():
    # without C2 the continuous margin is atan(w R C1) at the crossover
    case = loop.Loop(32e-6, 1e9, 13e3, 67e-12, 1e-18)
    frequency = loop.sweep(case)
    crossing, angle = loop.margin(frequency, loop.continuous(case, frequency))
    assert angle == pytest.approx(np.degrees(np.arctan(2 * np.pi * crossing * case.r * case.c1)), abs=0.05)


def test_natural_frequency():
    case = loop.Loop(20e-6, 1e9, 2e3, 790e-12, 0.79e-12)
    natural, damping = loop.natural(case)
    assert natural == pytest.approx(np.sqrt(20e-6 * 1e9 / (64 * 790e-12)) / (2 * np.pi))
    assert damping == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("phases, expected", [([-179, -120, -175, -100, -100], (2.449, 32.5)),
                                               ([-179, -160, -120, -100, -100], (1.587, 13.7))])
def test_margin_picks_the_worst_crossing(phases, expected):
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    gain = np.array([4.0, 0.5, 2.0, 0.5, 0.25]) * np.exp(1j * np.radians(phases))
    crossing, angle = loop.margin(frequency, gain)
    assert crossing == pytest.approx(expected[0], abs=0.01)
    assert angle == pytest.approx(expected[1], abs=0.1)


@pytest.mark.parametrize("bad", [dict(pump=0), dict(kvco=-1e9), dict(r=np.nan)])
def test_bad_parameters_fail(bad):
    values = dict(pump=32e-6, kvco=1e9, r=13e3, c1=67e-12, c2=2.3e-12) | bad
    with pytest.raises(MeasureError):
        loop.Loop(**values)


def test_no_crossing_fails():
    frequency = np.geomspace(1, 100, 10)
    with pytest.raises(MeasureError):
        loop.margin(frequency, -0.5 / frequency ** 2)
    with pytest.raises(MeasureError):
        loop.sampled(TYPICAL, [6e6])
