import subprocess

import numpy as np
import pytest

from cuypll import replay
from cuypll.measure import MeasureError


def pulse(time, delay, edge, width, period, high=1.8):
    """A SPICE pulse source with equal rise and fall times."""
    phase = np.where(time < delay, -1.0, np.mod(time - delay, period))
    level = np.interp(phase, [-1.0, 0.0, edge, edge + width, 2 * edge + width, period], [0, 0, 1, 1, 0, 0])
    return high * level


@pytest.fixture(scope="module")
def gates():
    subprocess.run(["make", "-s", "lockdet"], cwd=replay.netlist.ROOT, check=True)


def waveforms():
    """fb 300 ps ahead of ref, inside the window, then 6.3 ns ahead, four VCO periods and outside it."""
    time = np.arange(0, 2.7e-6, 5e-12)
    near = pulse(time, 20.6e-9, 100e-12, 50e-9, 100e-9)
    far = pulse(time, 14.6e-9, 100e-12, 50e-9, 100e-9)
    return time, {"d2": pulse(time, 0, 50e-12, 1.5125e-9, 3.125e-9), "ref": pulse(time, 20.9e-9, 100e-12, 50e-9, 100e-9),
                  "fb": np.where(time < 2.5e-6, near, far), "rst_b": np.where(time < 50.05e-9, 0.0, 1.8)}


def test_lock_rises_after_sixteen_edges_and_falls_at_a_bad_one(gates, tmp_path):
    time, signals = waveforms()
    rises, falls = replay.run(time, signals, 0.9, tmp_path)

    # The 16th good reference edge after release is at 1.62 us and its period ends when fb falls 50 ns
    # later; lock follows within five d2 cycles. The first bad edge, at 2.52 us, drops it the same way.
    assert rises == pytest.approx([1.6847e-6], abs=1e-9)
    assert falls == pytest.approx([2.57845e-6], abs=1e-9)


def test_events_in_time_order_with_levels():
    time = np.linspace(0, 10, 11)
    found = replay.events(time, {"d2": [0, 0, 2, 2, 0, 0, 2, 2, 2, 0, 0], "fb": [2] * 3 + [0] * 8}, 1.0)
    assert found[:2] == [(0.0, "d2", 0), (0.0, "fb", 1)]
    assert [(at, name, level) for at, name, level in found[2:]] == [
        (1.5, "d2", 1), (2.5, "fb", 0), (3.5, "d2", 0), (5.5, "d2", 1), (8.5, "d2", 0)]


def test_missing_input_fails(tmp_path):
    time, signals = waveforms()
    del signals["rst_b"]
    with pytest.raises(MeasureError):
        replay.run(time, signals, 0.9, tmp_path)


@pytest.mark.parametrize("text, code", [
    ("lock 0 at 0.000 ps\nlock 1 at 5.0 ps\n", 0),
    ("lock 0 at 0.000 ps\nevents 9 end 100.0 ps\n", 0),
    ("lock 0 at 0.000 ps\nevents 10 end 100.0 ps\n", 1),
    ("lock 0 at 0.000 ps\nlock x at 50.0 ps\nevents 10 end 100.0 ps\n", 0),
])
def test_short_or_unknown_replay_fails(text, code):
    with pytest.raises(MeasureError):
        replay.parse(text, code, 10)


def test_parse_pairs_edges_by_level():
    text = "lock x at 0.000 ps\nlock 0 at 600.0 ps\nlock 1 at 2000.0 ps\nlock 0 at 5000.0 ps\nevents 10 end 6000.0 ps\n"
    rises, falls = replay.parse(text, 0, 10)
    assert rises == pytest.approx([2e-9]) and falls == pytest.approx([5e-9])


def test_loop_takes_the_whole_loop_vectors(gates, tmp_path):
    time, signals = waveforms()
    data = {"time": time, "v(d2)": signals["d2"], "v(ref_in)": signals["ref"], "v(fb)": signals["fb"],
            "v(rst_div_b)": signals["rst_b"]}
    rises, falls = replay.loop(data, 1.8, tmp_path)
    assert rises == pytest.approx([1.6847e-6], abs=1e-9) and falls == pytest.approx([2.57845e-6], abs=1e-9)
