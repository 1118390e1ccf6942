from pathlib import Path

import numpy as np
import pytest

from cuypll import measure, waves

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 640e6


def edges_of(name, vector, level=0.9, rising=True):
    data = waves.read(CASES / name)
    return measure.crossings(data["time"], data[vector], level, rising)


def test_crossings_give_the_written_period():
    edges = edges_of("locked_lag.txt", "v(clk_out)")
    assert edges.size == 256
    assert np.allclose(np.diff(edges), PERIOD, rtol=1e-9)
    assert edges[0] == pytest.approx(1e-9, abs=1e-15)


def test_falling_crossings_lie_half_a_period_later():
    rising = edges_of("locked_lag.txt", "v(clk_out)")
    falling = edges_of("locked_lag.txt", "v(clk_out)", rising=False)
    assert falling[0] - rising[0] == pytest.approx(PERIOD / 2, rel=1e-9)


@pytest.mark.parametrize("name, sign", [("locked_lag.txt", 1), ("locked_lead.txt", -1)])
def test_phase_offset_has_the_written_size_either_way(name, sign):
    ref = edges_of(name, "v(ref)")
    fb = edges_of(name, "v(fb)")
    start, stop = measure.last_periods(ref, 3)
    assert measure.phase_offset(ref, fb, start, stop) == pytest.approx(37e-12, abs=1e-15)
    assert np.mean(fb - ref) == pytest.approx(sign * 37e-12, abs=1e-15)


def test_a_clean_clock_has_no_period_variation_and_no_frequency_error():
    out = edges_of("locked_lag.txt", "v(clk_out)")
    ref = edges_of("locked_lag.txt", "v(ref)")
    start, stop = ref[0], ref[-1]
    assert measure.cycle_to_cycle(out, start, stop) < 1e-15
    assert measure.frequency_error(out, ref, 640e6, start, stop) < 1e-6
    assert measure.frequency_error(out, ref, 320e6, start, stop) == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_period_variation_is_peak_to_peak_of_consecutive_differences(order):
    periods = np.full(40, PERIOD)
    periods[10] += order * 3e-12
    periods[25] -= order * 1e-12
    edges = np.concatenate([[0], np.cumsum(periods)])
    assert measure.cycle_to_cycle(edges, 0, edges[-1]) == pytest.approx(6e-12, rel=1e-6)


@pytest.mark.parametrize("errors", [(0.1, -0.15), (-0.15, 0.1)])
def test_frequency_error_takes_the_worst_period_in_either_order(errors):
    ref = np.arange(7) * 100e-9
    frequencies = 640e6 * (1 + np.array([0, 0, errors[0], 0, errors[1], 0]) / 100)
    counts = np.concatenate([[0], np.cumsum(frequencies * 100e-9)])
    out = np.interp(np.arange(0, counts[-1]), counts, ref)
    worst = measure.frequency_error(out, ref, 640e6, ref[1], ref[5])
    assert worst == pytest.approx(0.15, abs=0.003)


def acquisition(settle, stop=4.5e-6, start_frequency=600e6):
    """Edges of a clock that slews linearly to 640 MHz by settle and holds it."""
    time = np.linspace(0, stop, 450001)
    frequency = np.where(time < settle, start_frequency + (640e6 - start_frequency) * time / settle, 640e6)
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    edges = np.interp(np.arange(1, np.floor(phase[-1])), phase, time)
    return edges, np.arange(0, stop + 1e-12, 100e-9)


def test_lock_time_is_the_first_reference_edge_that_stays_in_band():
    edges, ref = acquisition(2.0e-6)
    # the period from 1.8 us averages 637 MHz and the one from 1.9 us 639 MHz, inside 0.2%
    found = measure.lock_time(edges, ref, 640e6, 0.002)
    assert found == pytest.approx(1.9e-6, abs=1e-12)


def test_lock_time_scales_with_the_settling():
    slow, ref = acquisition(3.0e-6)
    fast, _ = acquisition(1.5e-6)
    assert measure.lock_time(slow, ref, 640e6, 0.002) == pytest.approx(2 * measure.lock_time(fast, ref, 640e6, 0.002), rel=0.1)


def test_lock_time_counts_from_enable():
    edges, ref = acquisition(2.0e-6)
    assert measure.lock_time(edges, ref, 640e6, 0.002, start=0.5e-6) == pytest.approx(1.4e-6, abs=1e-12)


def test_lock_too_late_to_show_gives_the_run_length():
    edges, ref = acquisition(3.5e-6)
    assert measure.lock_time(edges, ref, 640e6, 0.002) == pytest.approx(4.5e-6, rel=1e-3)


def test_a_loop_that_never_locks_gives_the_run_length():
    edges, ref = acquisition(2.0e-6)
    assert measure.lock_time(edges * 2, ref, 640e6, 0.002, stop=4.5e-6) == pytest.approx(4.5e-6)


@pytest.mark.parametrize("name, where", [("pump_low_worst.txt", 0.5), ("pump_high_worst.txt", 1.1)])
def test_pump_mismatch_takes_the_worst_point_at_either_end(name, where):
    data = waves.read(CASES / name)
    mismatch = measure.pump_mismatch(data["v-sweep"], data["i(vup)"], data["i(vdn)"])
    assert mismatch == pytest.approx(3.0, rel=1e-3)
    narrow = measure.pump_mismatch(data["v-sweep"], data["i(vup)"], data["i(vdn)"], low=0.8, high=0.8)
    assert narrow == pytest.approx(2.0, rel=1e-3)


def test_pump_sweep_that_misses_the_range_fails():
    data = waves.read(CASES / "pump_low_worst.txt")
    keep = data["v-sweep"] >= 0.6
    with pytest.raises(measure.MeasureError):
        measure.pump_mismatch(data["v-sweep"][keep], data["i(vup)"][keep], data["i(vdn)"][keep])


def test_a_correct_divider_has_no_miscount():
    assert measure.miscounts(edges_of("divide_good.txt", "v(in)"), edges_of("divide_good.txt", "v(out)")) == 0


def test_a_missing_output_edge_is_counted():
    inputs, outputs = edges_of("divide_missing.txt", "v(in)"), edges_of("divide_missing.txt", "v(out)")
    assert measure.miscounts(inputs, outputs) == 2


def test_a_divider_by_one_is_counted_on_every_period():
    inputs = edges_of("divide_good.txt", "v(in)")
    assert measure.miscounts(inputs, inputs) >= 20


def test_too_few_input_edges_fail():
    inputs = edges_of("divide_good.txt", "v(in)")
    with pytest.raises(measure.MeasureError):
        measure.miscounts(inputs[:40], inputs[:40:2])


def test_settling_time_of_a_known_exponential():
    data = waves.read(CASES / "startup_good.txt")
    current = data["i(vload)"]
    settle = measure.settle_time(data["time"], current, 100e-9, current[-1], 20e-6)
    # 5% of 20 uA is reached after 3 time constants of 26.7 ns
    assert settle == pytest.approx(80e-9, abs=2.1e-9)


def test_a_bias_that_never_starts_gives_the_run_length():
    data = waves.read(CASES / "startup_dead.txt")
    current = data["i(vload)"]
    assert measure.settle_time(data["time"], current, 100e-9, current[-1], 20e-6) == pytest.approx(data["time"][-1] - 100e-9)


def test_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 11)
    assert measure.mean_power(time, np.full(11, 1.8), np.full(11, 1e-3), 0.2e-6, 0.6e-6) == pytest.approx(1.8e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, np.full(11, 1.8), np.full(11, 1e-3), 0.2e-6, 2e-6)


@pytest.mark.parametrize("name", ["truncated_midline.txt", "garbled.txt", "missing.txt"])
def test_broken_files_fail(name):
    with pytest.raises(waves.WaveError):
        waves.read(CASES / name)


def test_a_file_cut_short_fails_its_end_check():
    data = waves.read(CASES / "truncated_early.txt")
    with pytest.raises(waves.WaveError):
        waves.expect_end(data, 400e-9)
    waves.expect_end(waves.read(CASES / "locked_lag.txt"), 400e-9)


def test_a_missing_vector_fails():
    with pytest.raises(waves.WaveError):
        waves.read(CASES / "locked_lag.txt", ["v(vctrl)"])


def pulse_train(starts, widths, edge=50e-12, stop=100e-9):
    time, value = [0.0], [0.0]
    for start, width in zip(starts, widths):
        time += [start, start + edge, start + edge + width, start + 2 * edge + width]
        value += [0.0, 1.0, 1.0, 0.0]
    return np.array(time + [stop]), np.array(value + [0.0])


@pytest.mark.parametrize("widths", [(300e-12, 1.3e-9), (1.3e-9, 300e-12)])
def test_pulse_widths_in_either_order(widths):
    time, value = pulse_train([10e-9, 60e-9], widths)
    found = measure.pulse_widths(time, value, 0.5, 0, 100e-9)
    assert found == pytest.approx(np.array(widths) + 50e-12, abs=1e-15)
    assert measure.pulse_widths(time, value, 0.5, 30e-9, 100e-9) == pytest.approx([widths[1] + 50e-12], abs=1e-15)


def test_a_pulse_cut_by_the_window_fails():
    time, value = pulse_train([10e-9], [2e-9])
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(time, value, 0.5, 0, 11e-9)


@pytest.mark.parametrize("shift", [(3e-12, -7e-12), (-7e-12, 3e-12)])
def test_edge_skew_takes_the_worst_edge_either_way(shift):
    edges = np.array([10e-9, 20e-9])
    assert measure.edge_skew(edges, edges + np.array(shift)) == pytest.approx(7e-12, abs=1e-16)
    with pytest.raises(measure.MeasureError):
        measure.edge_skew(edges, edges[:1])


def low_wave(levels, period=1e-9, points=200):
    time = np.linspace(0, period * len(levels), points * len(levels) + 1)
    phase = (time / period) % 1.0
    index = np.minimum((time / period).astype(int), len(levels) - 1)
    value = np.where(phase < 0.5, 1.8, np.asarray(levels)[index])
    return time, value


@pytest.mark.parametrize("levels", [[0.1, 0.3, 0.2, 0.1], [0.3, 0.1, 0.1, 0.2], [0.2, 0.1, 0.1, 0.3]])
def test_worst_low_takes_the_highest_low_level(levels):
    time, value = low_wave(levels + [0.05])
    assert measure.worst_low(time, value, 0.9, 0, time[-1]) == pytest.approx(0.3)


def test_worst_low_skips_an_excursion_cut_by_the_window():
    time, value = low_wave([0.1, 0.1, 0.6])
    assert measure.worst_low(time, value, 0.9, 0, 2.2e-9) == pytest.approx(0.1)


def test_worst_low_fails_without_a_low_excursion():
    time = np.linspace(0, 1e-8, 101)
    with pytest.raises(measure.MeasureError):
        measure.worst_low(time, np.full(time.size, 1.8), 0.9, 0, time[-1])


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_change_compares_the_last_two_windows(sign):
    ref = 5e-9 + np.arange(11) * 100e-9
    lag = np.where(np.arange(11) < 7, 40e-12, 40e-12 + sign * 6e-12)
    lag[6] = 40e-12 + sign * 3e-12
    fb = ref + lag
    last = np.mean(lag[6:11])
    before = np.mean(lag[2:7])
    assert measure.offset_change(ref, fb, 4) == pytest.approx(last - before, abs=1e-16)
    assert np.sign(measure.offset_change(ref, fb, 4)) == sign
    assert measure.mean_offset(ref, fb, ref[6], ref[10]) == pytest.approx(last, abs=1e-16)


def test_a_settled_loop_has_no_offset_change():
    ref = np.arange(9) * 100e-9
    assert measure.offset_change(ref, ref - 25e-12, 4) == pytest.approx(0, abs=1e-18)
    assert measure.mean_offset(ref, ref - 25e-12, ref[4], ref[8]) == pytest.approx(-25e-12, abs=1e-18)


def test_offset_change_needs_two_windows():
    ref = np.arange(8) * 100e-9
    with pytest.raises(measure.MeasureError):
        measure.offset_change(ref, ref, 4)
