import numpy as np
import pytest

from cuypll import loopgain
from cuypll.measure import MeasureError

FREQUENCY = np.logspace(2, 10, 801)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def closed_form(gain, first_hz, second_hz):
    """Crossover and phase margin of gain / ((1 + s/p1)(1 + s/p2)), from the quadratic in f squared."""
    a, b = 1 / first_hz**2, 1 / second_hz**2
    square = (-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b)
    crossover = np.sqrt(square)
    return crossover, 180 - np.degrees(np.arctan(crossover / first_hz) + np.arctan(crossover / second_hz))


def injections(admittance_in, admittance_out, transconductance):
    """What the two runs give at a cut whose read side is admittance_in to ground and whose driven side is
    admittance_out to ground with transconductance sinking gm v(x) from it."""
    x = admittance_out / (admittance_in + admittance_out + transconductance)
    y = x - 1
    current = (admittance_out + transconductance) / (admittance_in + admittance_out + transconductance)
    return x, y, current


def test_tian_gives_the_loaded_loop_gain():
    s = 1j * FREQUENCY
    admittance_in = 1 / 10e3 + s * 1e-12
    admittance_out = 1 / 10e3 + s * 2e-12
    transconductance = 1e-3 * 100 / (1 + s / 1e5)
    expected = transconductance / (admittance_in + admittance_out)
    assert np.allclose(loopgain.tian(*injections(admittance_in, admittance_out, transconductance)), expected, rtol=1e-9)

    # voltage injection alone reads (Yin + gm) / Yout, about twice the loaded gain here
    x, y, _ = injections(admittance_in, admittance_out, transconductance)
    assert abs(-y[0] / x[0]) / abs(expected[0]) == pytest.approx(2.0, rel=0.01)


def test_tian_at_an_ideal_gate_is_the_returned_voltage():
    x = np.array([1.0, 0.5 + 0.1j])
    y = x - 1
    assert np.allclose(loopgain.tian(x, y, np.ones(2)), -y / x)


def test_tian_without_a_loop_fails():
    with pytest.raises(MeasureError):
        loopgain.tian(np.zeros(3), np.zeros(3), np.full(3, 2.0))


@pytest.mark.parametrize("gain, first_hz, second_hz", [(500, 1e5, 30e6), (1000, 1e5, 30e6), (80, 2e5, 60e6)])
def test_margin_of_a_two_pole_loop(gain, first_hz, second_hz):
    found = loopgain.margins(FREQUENCY, two_pole(gain, first_hz, second_hz))
    crossover, margin = closed_form(gain, first_hz, second_hz)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.05)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    assert found["dc_gain"] == pytest.approx(gain, rel=1e-4)


def test_twice_the_gain_reads_a_smaller_margin():
    once = loopgain.margins(FREQUENCY, two_pole(500, 1e5, 30e6))["phase_margin_deg"]
    twice = loopgain.margins(FREQUENCY, two_pole(1000, 1e5, 30e6))["phase_margin_deg"]
    assert once - twice > 8


def test_positive_feedback_has_no_margin():
    with pytest.raises(MeasureError, match="negative-feedback"):
        loopgain.margins(FREQUENCY, -two_pole(500, 1e5, 30e6))


def test_gain_below_unity_has_no_margin():
    with pytest.raises(MeasureError):
        loopgain.margins(FREQUENCY, two_pole(0.8, 1e5, 30e6))


def test_sweep_ending_above_unity_fails():
    with pytest.raises(MeasureError, match="extend the sweep"):
        loopgain.margins(FREQUENCY[:300], two_pole(500, 1e5, 30e6, FREQUENCY[:300]))


def test_sweep_starting_past_the_first_pole_fails():
    with pytest.raises(MeasureError, match="start the sweep lower"):
        loopgain.margins(FREQUENCY[200:], two_pole(500, 1e2, 30e6, FREQUENCY[200:]))


def crossings_with(first_margin, second_margin):
    """|T| through unity down, up and down again, with set margins at the two falls."""
    frequency = np.logspace(3, 9, 601)
    knots = np.log10(frequency)
    magnitude = np.interp(knots, [3, 6.2, 6.5, 6.8, 9], [1, -0.2, 0.3, -0.3, -2])
    falls = [3 + 3.2 / 1.2, 6.5 + 0.3 / 2]
    phase = np.interp(knots, [3, 4, falls[0], 6.32, falls[1], 9], [0, -60, first_margin - 180, -90, second_margin - 180, -200])
    return frequency, 10**magnitude * np.exp(1j * np.radians(phase)), 10 ** np.array(falls)


@pytest.mark.parametrize("first, second", [(30, 60), (60, 30)])
def test_the_crossing_with_least_margin_is_taken(first, second):
    frequency, gain, falls = crossings_with(first, second)
    found = loopgain.margins(frequency, gain)
    assert found["phase_margin_deg"] == pytest.approx(30, abs=0.5)
    assert found["crossover_hz"] == pytest.approx(falls[0] if first < second else falls[1], rel=1e-3)


def one_pole_positive(gain, pole_hz, frequency=FREQUENCY):
    return -gain / (1 + 1j * frequency / pole_hz)


def test_peak_of_a_positive_loop_is_its_dc_gain():
    found = loopgain.peak(FREQUENCY, one_pole_positive(0.35, 20e6))
    assert found["dc_gain"] == pytest.approx(-0.35, rel=1e-6)
    assert found["peak_gain"] == pytest.approx(0.35, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.3, 0.45), (0.45, 0.3)])
def test_peak_takes_the_larger_in_either_order(low, high):
    s = 1j * FREQUENCY
    gain = -low / (1 + s / 1e6) - high * (s / 1e7) / (1 + s / 1e7) / (1 + s / 1e9)
    found = loopgain.peak(FREQUENCY, gain)
    assert found["peak_gain"] == pytest.approx(max(low, high), rel=0.03)
    assert (found["peak_hz"] < 1e6) == (low > high)


def test_peak_still_rising_at_the_top_fails():
    gain = -0.3 * (1 + 1j * FREQUENCY / 1e9)
    with pytest.raises(MeasureError, match="extend the sweep"):
        loopgain.peak(FREQUENCY, gain)


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[:-1], two_pole(500, 1e5, 30e6)),
    (FREQUENCY[::-1], two_pole(500, 1e5, 30e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, two_pole(500, 1e5, 30e6))),
    (FREQUENCY[:2], two_pole(500, 1e5, 30e6, FREQUENCY[:2])),
])
def test_garbled_sweeps_fail(frequency, gain):
    with pytest.raises(MeasureError):
        loopgain.margins(frequency, gain)
    with pytest.raises(MeasureError):
        loopgain.peak(frequency, gain)


def test_missing_column_fails():
    data = {"ctat_x_re": np.ones(3), "ctat_x_im": np.zeros(3), "ctat_y_re": np.zeros(3), "ctat_y_im": np.zeros(3)}
    with pytest.raises(MeasureError, match="ctat_i_re"):
        loopgain.from_columns(data, "ctat")
