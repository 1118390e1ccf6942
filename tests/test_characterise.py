import numpy as np
import pytest

from cuypll import characterise, measure, waves

VDD = 1.8
EDGE = 50e-12
NS = 1e-9
PS = 1e-12


def signal(time, rises, falls=(), high=VDD):
    """A trapezoid wave that crosses half of high at each rise and fall; exactly linear between break points."""
    value = np.zeros_like(time)
    for edge in rises:
        value += np.clip((time - edge) / EDGE + 0.5, 0, 1)
    for edge in falls:
        value -= np.clip((time - edge) / EDGE + 0.5, 0, 1)
    return high * value


def axis(stop, *edge_sets):
    points = [0.0, stop]
    for edges in edge_sets:
        for edge in edges:
            points += [edge - EDGE / 2, edge + EDGE / 2]
    return np.unique(np.clip(points, 0, stop))


def clock_edges(first, periods):
    rises = first + np.concatenate([[0.0], np.cumsum(periods)])
    falls = rises[:-1] + np.asarray(periods) / 2
    return rises, falls


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.15e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def truncate(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 5])
    return path


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


# tables

def test_controls_reach_vdd_in_equal_steps():
    for vdd, count in ((1.8, 19), (1.62, 18), (1.98, 21)):
        controls = characterise.controls_to(vdd, 0.1)
        assert len(controls) == count
        assert controls[0] == 0 and controls[-1] == vdd
        assert np.max(np.diff(controls)) <= 0.1 + 1e-12
    assert len(characterise.controls_to(1.62, 0.05)) == 34


def ring_clock(frequency, settle=(0.9, 0.95), split=0.0, count=12, first=1.3 * NS):
    """A ring's clock whose first two periods are short and whose later periods alternate by split."""
    period = 1 / frequency
    periods = [period * settle[0], period * settle[1]]
    periods += [period + (split if index % 2 == 0 else -split) for index in range(count)]
    return clock_edges(first, periods)


def test_ring_frequency_leaves_out_the_settling_periods_and_the_split():
    rises, falls = ring_clock(640e6, split=3 * PS, count=7)
    time = axis(15 * NS, rises, falls)
    found = characterise.ring_frequency(time, signal(time, rises, falls), VDD / 2)
    assert found == pytest.approx(640e6, rel=1e-9)


def test_ring_frequency_takes_one_period_when_only_one_is_left():
    rises, falls = ring_clock(376e6, count=1)
    time = axis(12 * NS, rises, falls)
    assert characterise.ring_frequency(time, signal(time, rises, falls), VDD / 2) == pytest.approx(376e6, rel=1e-9)


def test_a_ring_with_too_few_edges_fails():
    rises, falls = ring_clock(376e6, count=0)
    time = axis(12 * NS, rises, falls)
    with pytest.raises(measure.MeasureError):
        characterise.ring_frequency(time, signal(time, rises, falls), VDD / 2)


def rings_file(path, frequencies, stop=14 * NS):
    edges = [ring_clock(frequency, count=int(stop * frequency) - 3) if frequency else ([], [])
             for frequency in frequencies]
    time = axis(stop, *[np.concatenate(pair) for pair in edges])
    return write(path, {"time": time, **{f"v(clk{index})": signal(time, *pair) for index, pair in enumerate(edges)}})


def test_read_rings_gives_each_copy_and_none_for_a_stopped_one(tmp_path):
    path = rings_file(tmp_path / "rings.txt", [640e6, None, 1e9])
    found = characterise.read_rings(path, 3, 14 * NS, VDD)
    assert found[0] == pytest.approx(640e6, rel=1e-9)
    assert found[1] is None
    assert found[2] == pytest.approx(1e9, rel=1e-9)


@pytest.mark.parametrize("spoil", [truncate, garble])
def test_read_rings_fails_on_a_spoilt_file(tmp_path, spoil):
    path = spoil(rings_file(tmp_path / "rings.txt", [640e6, 1e9]))
    with pytest.raises(waves.WaveError):
        characterise.read_rings(path, 2, 14 * NS, VDD)


def test_read_rings_fails_on_a_run_that_stops_early(tmp_path):
    path = rings_file(tmp_path / "rings.txt", [640e6], stop=10 * NS)
    with pytest.raises(waves.WaveError):
        characterise.read_rings(path, 1, 14 * NS, VDD)


def test_read_rings_fails_on_a_missing_copy(tmp_path):
    path = rings_file(tmp_path / "rings.txt", [640e6])
    with pytest.raises(waves.WaveError):
        characterise.read_rings(path, 2, 14 * NS, VDD)


def test_a_rising_table_is_kept():
    controls = [0.0, 0.1, 0.2, 0.3]
    frequencies = [376e6, 380e6, 405e6, 489e6]
    assert characterise.check_table(controls, frequencies) == frequencies


def test_a_numerical_dip_on_the_floor_is_lifted():
    controls = [0.0, 0.1, 0.2, 0.3]
    assert characterise.check_table(controls, [376e6, 375.98e6, 376.1e6, 380e6]) == [376e6, 376e6, 376.1e6, 380e6]


@pytest.mark.parametrize("frequencies, worst", [([500e6, 495e6, 600e6, 560e6], 0.3),
                                                 ([500e6, 450e6, 600e6, 597e6], 0.1)])
def test_a_falling_table_fails_at_its_worst_point(frequencies, worst):
    with pytest.raises(measure.MeasureError, match=f"at {worst:.3g} V"):
        characterise.check_table([0.0, 0.1, 0.2, 0.3], frequencies)


def test_crossing_interpolates_between_the_points_around_the_target():
    controls = [0.5, 0.6, 0.7, 0.8]
    frequencies = [400e6, 500e6, 620e6, 740e6]
    assert characterise.crossing(controls, frequencies) == pytest.approx(0.7 + 20 / 1200, abs=1e-12)


@pytest.mark.parametrize("frequencies", [[400e6, 500e6, 600e6], [650e6, 700e6, 750e6]])
def test_crossing_fails_outside_the_table(frequencies):
    with pytest.raises(measure.MeasureError):
        characterise.crossing([0.5, 0.6, 0.7], frequencies)


def test_pair_crossing_gives_the_control_and_slope():
    control, slope = characterise.pair_crossing([0.71, 0.73], [628e6, 652e6])
    assert slope == pytest.approx(1.2e9, rel=1e-12)
    assert control == pytest.approx(0.72, abs=1e-12)
    control, _ = characterise.pair_crossing([0.72, 0.74], [646e6, 670e6])
    assert control == pytest.approx(0.715, abs=1e-12)


@pytest.mark.parametrize("frequencies", [[652e6, 628e6], [640e6, 640e6]])
def test_a_pair_that_does_not_rise_fails(frequencies):
    with pytest.raises(measure.MeasureError):
        characterise.pair_crossing([0.71, 0.73], frequencies)


# prescaler and divider

def test_last_before_finds_the_latest_earlier_edge():
    found = characterise.last_before([1.0, 2.0, 3.0], [0.5, 1.0, 2.5, 9.0])
    assert np.isnan(found[0]) and np.isnan(found[1])
    assert list(found[2:]) == [2.0, 3.0]


def test_prescaler_delay_is_timed_from_the_rising_edge_before_the_cause():
    period, latch = 1 / 640e6, 370 * PS
    rises = 0.3 * NS + period * np.arange(12)
    falls = rises + 0.45 * period
    d2 = falls[1::2] + latch
    delays = characterise.prescaler_delays(rises, falls, d2, 0.0)
    assert delays.size == d2.size
    assert np.allclose(delays, 0.45 * period + latch, atol=1e-18)


def test_prescaler_delay_needs_a_whole_osc_period():
    with pytest.raises(measure.MeasureError):
        characterise.prescaler_delays([1.0 * NS], [0.5 * NS], [0.8 * NS], 0.0)


def ripple(d2, release, stage_delay, ignore_first=False, late=0.0):
    """Rising and falling edges of the divider's stages and fb for d2 rising edges, from a release time.

    With ignore_first the first stage misses the first d2 edge after the release and answers the next one
    late by the given time.
    """
    edges = {name: ([], []) for name in ("q1", "q2", "q3", "q4", "fb")}
    clock = [edge for edge in d2 if edge > release]
    if ignore_first:
        clock = clock[1:]
    for name in edges:
        state, rising = False, []
        for number, edge in enumerate(clock):
            delay = stage_delay + (late if name == "q1" and number == 0 else 0.0)
            state = not state
            (edges[name][0] if state else edges[name][1]).append(edge + delay)
            if state:
                rising.append(edge + delay)
        clock = rising
    return edges


def test_divider_cause_and_count_from_a_ripple():
    d2 = 1 * NS + 3.125 * NS * np.arange(40)
    stages = ripple(d2, 4.1 * NS, 210 * PS)
    fb = stages["fb"][0][0]
    traced = [np.array(stages[name][0]) for name in ("q4", "q3", "q2", "q1")] + [d2]
    cause = characterise.divider_cause(fb, traced)
    assert cause == pytest.approx(d2[1], abs=1e-18)
    assert fb - cause == pytest.approx(5 * 210 * PS, abs=1e-18)
    assert characterise.divider_start(4.1 * NS, d2, cause) == 1
    assert characterise.divider_start(0.5 * NS, d2, cause) == 2


def test_a_divider_edge_from_before_the_release_fails():
    with pytest.raises(measure.MeasureError):
        characterise.divider_start(5 * NS, [1 * NS, 4 * NS], 4 * NS)
    with pytest.raises(measure.MeasureError):
        characterise.divider_cause(1 * NS, [np.array([2 * NS])])


def pair_file(path, close, stop=characterise.PAIR_STOP):
    """Two divider copies at 628 and 652 MHz; the copy close releases 20 ps before a d2 edge, and its
    divider misses that edge and answers the next one 40 ps late."""
    columns, edge_sets = {}, []
    latch, stage = 370 * PS, 210 * PS
    for index, frequency in enumerate((628e6, 652e6)):
        period = 1 / frequency
        rises, falls = clock_edges(0.3 * NS, [period] * int(stop * frequency))
        osc = (rises, falls)
        clk = (rises - 60 * PS, falls - 60 * PS)
        d2 = (falls[1::2] + latch, falls[::2][1:] + latch)
        release = d2[0][1] - 20 * PS if index == close else (d2[0][1] + d2[0][0]) / 2
        divider = ripple(d2[0], release, stage, ignore_first=index == close, late=40 * PS if index == close else 0.0)
        reset = ([release], [])
        signals = {f"v(clk{index})": clk, f"v(osc{index})": osc, f"v(d2_{index})": d2,
                   f"v(rst_div{index})": reset, f"v(fb{index})": divider["fb"]}
        signals.update({f"v(xdiv{index}.{name})": divider[name] for name in ("q1", "q2", "q3", "q4")})
        columns.update(signals)
        edge_sets += [np.concatenate([np.asarray(edges, float) for edges in pair]) for pair in signals.values()]
    time = axis(stop, *edge_sets)
    return write(path, {"time": time, **{name: signal(time, *pair) for name, pair in columns.items()}})


@pytest.mark.parametrize("close", [0, 1])
def test_read_pair_takes_the_count_from_the_copy_clear_of_a_d2_edge(tmp_path, close):
    path = pair_file(tmp_path / "rings.txt", close)
    control, kvco, prescaler, divider, first = characterise.read_pair(path, VDD, [0.71, 0.73])
    assert kvco == pytest.approx(24e6 / 0.02, rel=1e-6)
    assert control == pytest.approx(0.71 + 12e6 / kvco, abs=1e-9)
    expected = np.mean([0.5 / frequency + 370 * PS for frequency in (628e6, 652e6)])
    assert prescaler == pytest.approx(expected, abs=1e-15)
    assert divider == pytest.approx(5 * 210 * PS, abs=1e-15)
    assert first == 1


@pytest.mark.parametrize("spoil", [truncate, garble])
def test_read_pair_fails_on_a_spoilt_file(tmp_path, spoil):
    path = spoil(pair_file(tmp_path / "rings.txt", 0))
    with pytest.raises(waves.WaveError):
        characterise.read_pair(path, VDD, [0.71, 0.73])


# pump

def pump_file(path, controls, up=31.5e-6, down=31.6e-6):
    return write(path, {"v-sweep": np.asarray(controls), "i(vsense_up)": np.full(len(controls), -up),
                        "i(vsense_dn)": np.full(len(controls), down)})


def test_read_pump_gives_both_currents_positive(tmp_path):
    controls = characterise.controls_to(1.62, 0.05)
    up, down = characterise.read_pump(pump_file(tmp_path / "pump.txt", controls), controls)
    assert len(up) == len(down) == len(controls)
    assert up[0] == pytest.approx(31.5e-6) and down[-1] == pytest.approx(31.6e-6)


def test_read_pump_fails_on_a_short_sweep(tmp_path):
    controls = characterise.controls_to(1.8, 0.05)
    with pytest.raises(measure.MeasureError):
        characterise.read_pump(pump_file(tmp_path / "pump.txt", controls[:-1]), controls)


@pytest.mark.parametrize("spoil", [truncate, garble])
def test_read_pump_fails_on_a_spoilt_file(tmp_path, spoil):
    controls = characterise.controls_to(1.8, 0.05)
    with pytest.raises(waves.WaveError):
        characterise.read_pump(spoil(pump_file(tmp_path / "pump.txt", controls)), controls)


# detector

def pfd_file(path, up_width=300 * PS, down_width=280 * PS, extra=False, stop=characterise.PFD_STOP):
    edges = [characterise.PFD_FIRST + 0.1 * NS, characterise.PFD_FIRST + characterise.PFD_PERIOD + 0.1 * NS]
    up = (edges, [edge + up_width for edge in edges])
    down = (edges, [edge + down_width for edge in edges])
    if extra:
        up = (edges + [edges[-1] + 2 * NS], [edge + up_width for edge in edges] + [edges[-1] + 2.3 * NS])
    time = axis(stop, *up, *down)
    return write(path, {"time": time, "v(up)": signal(time, *up), "v(dn)": signal(time, *down)})


def test_read_pfd_gives_the_mean_width_of_the_second_pulses(tmp_path):
    width = characterise.read_pfd(pfd_file(tmp_path / "pfd.txt"), VDD)
    assert width == pytest.approx(290 * PS, abs=1e-16)


def test_read_pfd_fails_on_a_second_pulse(tmp_path):
    with pytest.raises(measure.MeasureError):
        characterise.read_pfd(pfd_file(tmp_path / "pfd.txt", extra=True), VDD)


@pytest.mark.parametrize("spoil", [truncate, garble])
def test_read_pfd_fails_on_a_spoilt_file(tmp_path, spoil):
    with pytest.raises(waves.WaveError):
        characterise.read_pfd(spoil(pfd_file(tmp_path / "pfd.txt")), VDD)


# precharge and bias

def precharge_file(path, tau=30 * NS, final=0.76, stop=characterise.PRE_END, slew=0.0, c1_tau=None):
    """pre rising at 1.1 ns, then vctrl as an exponential from 0 V; with slew, a ramp of that many volts a
    second up to 60% of final, which the exponential continues with its own slope."""
    time = np.unique(np.concatenate([np.linspace(0, stop, 4001), [1.1 * NS - EDGE / 2, 1.1 * NS + EDGE / 2]]))
    pre = signal(time, [1.1 * NS])
    after = np.clip(time - 1.1 * NS, 0, None)

    def approach(tau):
        if not slew:
            return final * (1 - np.exp(-after / tau))
        ramp_end = 0.6 * final / slew
        shift = ramp_end + tau * np.log(0.4)
        return np.where(after < ramp_end, slew * after, final * (1 - np.exp(-(after - shift) / tau)))

    return write(path, {"time": time, "v(pre)": pre, "v(vctrl)": approach(tau), "v(vc1)": 0.99 * approach(c1_tau or tau)})


def test_read_precharge_gives_the_final_values_and_time_constants(tmp_path):
    found = characterise.read_precharge(precharge_file(tmp_path / "p.txt", c1_tau=40 * NS), VDD)
    control, tau, start = found["control"]
    c1, c1_tau, c1_start = found["c1"]
    assert control == pytest.approx(0.76, abs=1e-6)
    assert c1 == pytest.approx(0.99 * 0.76, abs=1e-6)
    assert tau == pytest.approx(30 * NS, rel=1e-3)
    assert c1_tau == pytest.approx(40 * NS, rel=1e-3)
    assert start == pytest.approx(0.0, abs=0.05 * NS)
    assert c1_start == pytest.approx(0.0, abs=0.05 * NS)


def test_a_precharge_cut_before_it_settles_gives_the_final_value_not_the_last(tmp_path):
    # six time constants leave the last sample 1.9 mV short
    stop = 1.1 * NS + 6 * 30 * NS
    path = precharge_file(tmp_path / "p.txt", stop=stop)
    last = waves.read(path, ["v(vctrl)"])["v(vctrl)"][-1]
    assert 0.76 - last > 1.5e-3
    data = waves.read(path, ["v(pre)", "v(vctrl)"])
    final, tau, start = characterise.settling(data["time"], data["v(vctrl)"], 1.1 * NS, stop)
    assert final == pytest.approx(0.76, abs=1e-5)
    assert tau == pytest.approx(30 * NS, rel=1e-3)
    assert start == pytest.approx(0.0, abs=0.05 * NS)


@pytest.mark.parametrize("slew, start", [(10e6, 45.6 * NS + 60 * NS * np.log(0.4)), (5e6, 91.2 * NS + 60 * NS * np.log(0.4))])
def test_the_fit_leaves_out_the_slew(tmp_path, slew, start):
    # the ramp reaches 60% of 0.76 V and the exponential goes on from there, so it leaves 0 V at start
    final, tau, leaves = characterise.read_precharge(precharge_file(tmp_path / "p.txt", tau=60 * NS, slew=slew), VDD)["control"]
    assert final == pytest.approx(0.76, abs=1e-5)
    assert tau == pytest.approx(60 * NS, rel=1e-3)
    assert leaves == pytest.approx(start, abs=0.1 * NS)


def test_a_slow_tail_is_followed_to_the_end_of_the_run(tmp_path):
    # 400 ns is two time constants of 200 ns, and the fit sees only the last 24 ns of it
    final, tau, leaves = characterise.read_precharge(precharge_file(tmp_path / "p.txt", tau=200 * NS), VDD)["control"]
    assert final == pytest.approx(0.76, abs=1e-4)
    assert tau == pytest.approx(200 * NS, rel=1e-3)
    end = characterise.PRE_END - 1.1 * NS
    assert final * (1 - np.exp(-(end - leaves) / tau)) == pytest.approx(0.76 * (1 - np.exp(-end / (200 * NS))), abs=1e-5)


def test_a_tail_that_is_not_exponential_fails():
    time = np.linspace(0, 400 * NS, 2001)
    value = 0.76 * (1 - (1 + time / (4 * NS)) ** -2)
    with pytest.raises(measure.MeasureError):
        characterise.settling(time, value, 0.0, 400 * NS)


def test_a_precharge_that_does_not_move_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        characterise.read_precharge(precharge_file(tmp_path / "p.txt", final=0.0), VDD)


@pytest.mark.parametrize("spoil", [truncate, garble])
def test_read_precharge_fails_on_a_spoilt_file(tmp_path, spoil):
    with pytest.raises(waves.WaveError):
        characterise.read_precharge(spoil(precharge_file(tmp_path / "p.txt")), VDD)


def bias_file(path, ok_at=115 * NS, stop=characterise.BIAS_STOP):
    en, ok = [5.1 * NS], [ok_at] if ok_at else []
    time = axis(stop, en, ok)
    return write(path, {"time": time, "v(en)": signal(time, en), "v(bias_ok)": signal(time, ok)})


def test_read_bias_times_bias_ok_from_en(tmp_path):
    assert characterise.read_bias(bias_file(tmp_path / "bias.txt"), VDD) == pytest.approx(109.9 * NS, abs=1e-15)


def test_a_bias_that_never_signals_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        characterise.read_bias(bias_file(tmp_path / "bias.txt", ok_at=None), VDD)


@pytest.mark.parametrize("spoil", [truncate, garble])
def test_read_bias_fails_on_a_spoilt_file(tmp_path, spoil):
    with pytest.raises(waves.WaveError):
        characterise.read_bias(spoil(bias_file(tmp_path / "bias.txt")), VDD)


# filter

R, C1, C2 = 13e3, 67e-12, 2.3e-12
FREQUENCY = np.logspace(3, 9, 121)


def filter_file(path, values, frequency=FREQUENCY):
    return write(path, {"frequency": frequency, "conductance": values.real, "susceptance": values.imag})


def test_fit_returns_a_known_filter():
    r, c1, c2, worst = characterise.fit_filter(FREQUENCY, characterise.admittance(FREQUENCY, R, C1, C2))
    assert r == pytest.approx(R, rel=0.01)
    assert c1 == pytest.approx(C1, rel=0.01)
    assert c2 == pytest.approx(C2, rel=0.01)
    assert worst < 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_reports_its_worst_residual_either_way(sign):
    measured = characterise.admittance(FREQUENCY, R, C1, C2)
    error = np.zeros(FREQUENCY.size)
    error[10], error[100] = sign * 0.02, -sign * 0.005
    r, c1, c2, worst = characterise.fit_filter(FREQUENCY, measured * (1 + error))
    assert r == pytest.approx(R, rel=0.01) and c1 == pytest.approx(C1, rel=0.01) and c2 == pytest.approx(C2, rel=0.01)
    assert 0.015 < worst < 0.025


def test_a_pure_conductance_is_not_a_filter():
    with pytest.raises(measure.MeasureError):
        characterise.fit_filter(FREQUENCY, np.full(FREQUENCY.size, 1e-4 + 0j))


def test_read_filter_gives_the_values(tmp_path):
    path = filter_file(tmp_path / "filter.txt", characterise.admittance(FREQUENCY, R, C1, C2))
    r, c1, c2 = characterise.read_filter(path)
    assert (r, c1, c2) == pytest.approx((R, C1, C2), rel=1e-3)


def test_read_filter_fails_when_the_fit_misses(tmp_path):
    # a series resistance on C2 that the three-element filter cannot follow
    omega = 2j * np.pi * FREQUENCY
    measured = 1 / (1 / (omega * C2) + 200) + omega * C1 / (1 + omega * R * C1)
    with pytest.raises(measure.MeasureError, match="misses"):
        characterise.read_filter(filter_file(tmp_path / "filter.txt", measured))


def test_read_filter_fails_on_a_narrow_sweep(tmp_path):
    frequency = np.logspace(3, 8, 101)
    path = filter_file(tmp_path / "filter.txt", characterise.admittance(frequency, R, C1, C2), frequency)
    with pytest.raises(measure.MeasureError):
        characterise.read_filter(path)


@pytest.mark.parametrize("spoil", [truncate, garble])
def test_read_filter_fails_on_a_spoilt_file(tmp_path, spoil):
    path = spoil(filter_file(tmp_path / "filter.txt", characterise.admittance(FREQUENCY, R, C1, C2)))
    with pytest.raises(waves.WaveError):
        characterise.read_filter(path)
