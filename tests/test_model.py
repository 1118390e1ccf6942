import subprocess

import numpy as np
import pytest

from cuypll import model
from cuypll.measure import MeasureError

# a second-order loop far inside the reference rate, natural frequency 30 kHz and damping 0.5
NATURAL = 30e3
PUMP = 20e-6
KVCO = 1e9
C1 = PUMP * KVCO / (64 * (2 * np.pi * NATURAL) ** 2)
R = 2 * 0.5 / (2 * np.pi * NATURAL * C1)
CENTRE = 0.5
STOP = 60e-6
STEP = 10e-12


def parameters():
    control = np.round(np.linspace(0, 1.8, 19), 3)
    pump_control = np.round(np.linspace(0, 1.8, 37), 3)
    return {
        "vco_control": control, "vco_frequency": 640e6 + KVCO * (control - CENTRE),
        "pump_control": pump_control, "pump_up": np.full(37, PUMP), "pump_down": np.full(37, PUMP),
        "pfd_reset": 100e-12, "prescaler_delay": 200e-12, "divider_delay": 1e-9, "divider_first": 16,
        "bias_ok": 200e-9, "precharge_control": CENTRE, "precharge_c1": CENTRE, "precharge_tau": 50e-9,
        "precharge_start": 0.0, "precharge_c1_tau": 50e-9, "precharge_c1_start": 0.0,
        "filter_r": R, "filter_c1": C1, "filter_c2": C1 / 1000,
    }


@pytest.fixture(scope="module")
def binary():
    subprocess.run(["make", "-s", "model"], cwd=model.netlist.ROOT, check=True)


def stepped(folder, offset, stop):
    """The loop started in lock but with the control offset volts low: a frequency step of KVCO offset."""
    path = folder / "parameters.txt"
    model.write_parameters(parameters(), path)
    frequency = 640e6 + KVCO * (-offset)
    first_fb = 0.5 / frequency + 200e-12 + 1e-9
    start = {"time": 0.0, "vctrl": CENTRE - offset, "vc1": CENTRE - offset, "phase": -0.5, "count": 31}
    return model.run(path, folder, "step", stop, step=STEP, ref_first=first_fb, start=start)


def closed_form(time, step):
    """VCO frequency after a frequency step at the input of a type-II second-order loop."""
    omega = 2 * np.pi * NATURAL
    decay = 0.5 * omega
    ringing = omega * np.sqrt(1 - 0.25)
    return 640e6 - step * np.exp(-decay * time) * (np.cos(ringing * time) - decay / ringing * np.sin(ringing * time))


def per_period(record):
    ref = record["ref"][record["ref"] > record["vco"][0]]
    measured = np.diff(np.interp(ref, record["vco"], np.arange(record["vco"].size))) / np.diff(ref)

    # the detector samples once a period, which acts as a delay of half a period
    expected = []
    for start, stop in zip(ref[:-1], ref[1:]):
        time = np.linspace(start, stop, 50) - 50e-9
        expected.append(np.trapezoid(closed_form(np.maximum(time, 0), 10e6), time) / (stop - start))
    return ref, measured, np.array(expected)


@pytest.fixture(scope="module")
def step_record(binary, tmp_path_factory):
    return stepped(tmp_path_factory.mktemp("step"), 10e-3, STOP)


def test_frequency_step_against_closed_form(step_record):
    ref, measured, expected = per_period(step_record)
    assert np.max(np.abs(measured - expected)) < 0.08e6

    # half the ringing period from the zero crossings of the frequency error
    error = measured - 640e6
    middle = 0.5 * (ref[:-1] + ref[1:])
    crossings = middle[np.nonzero(np.sign(error[:-1]) != np.sign(error[1:]))[0]]
    assert np.diff(crossings[:3]).mean() == pytest.approx(0.5 / (NATURAL * np.sqrt(0.75)), rel=0.02)


def test_lock_time_from_frequency_step(step_record):
    ref, measured, expected = per_period(step_record)
    outside = np.abs(expected / 640e6 - 1) > 0.002
    last = ref[np.nonzero(outside)[0][-1] + 1]
    assert model.lock_time(step_record, enable_at=0.0) == pytest.approx(last, abs=150e-9)
    assert last > 10e-6


def test_unequal_tables_fail(tmp_path):
    values = parameters()
    values["pump_up"] = values["pump_up"][:-1]
    with pytest.raises(MeasureError):
        model.write_parameters(values, tmp_path / "p.txt")


def test_missing_parameter_fails(tmp_path):
    values = parameters()
    del values["filter_c2"]
    with pytest.raises(KeyError):
        model.write_parameters(values, tmp_path / "p.txt")


@pytest.mark.parametrize("text", ["v 1e-9\nr 1e-7 0.5\n", "v 1e-9\nr 1e-7 0.5 0.5\nx 3\n", "v one\n"])
def test_garbled_log_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError):
        model.read_log(tmp_path / "run.log", 1e-7)


def test_truncated_log_fails(tmp_path):
    lines = [f"r {index * 100e-9:.9e} 0.8 0.8" for index in range(10)] + [f"v {index * 1.5625e-9:.9e}" for index in range(600)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert model.read_log(tmp_path / "run.log", 0.9e-6)["ref"].size == 10
    with pytest.raises(MeasureError):
        model.read_log(tmp_path / "run.log", 2e-6)


def edges_record(vctrl, ref=None):
    ref = np.arange(len(vctrl)) * 100e-9 if ref is None else np.asarray(ref)
    return {"ref": ref, "vctrl": np.asarray(vctrl, float)}


def test_step_change_is_the_largest_difference_in_either_direction():
    full = edges_record([0.0, 0.70, 0.74, 0.7300, 0.7250])
    half = edges_record([0.0, 0.70, 0.74, 0.7300 + 3e-6, 0.7250 - 5e-6])
    assert model.step_change(full, half) == pytest.approx(5e-6, rel=1e-6)
    assert model.step_change(half, full) == pytest.approx(5e-6, rel=1e-6)


@pytest.mark.parametrize("half", [edges_record([0.0, 0.7, 0.74]), edges_record([0.0, 0.7, 0.74, 0.73], [0, 1e-7, 2e-7, 3.01e-7]),
                                  edges_record([])])
def test_step_change_needs_the_same_reference_edges(half):
    with pytest.raises(MeasureError):
        model.step_change(edges_record([0.0, 0.7, 0.74, 0.73]), half)


def test_halving_the_step_moves_the_control_by_microvolts(binary, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(parameters(), path)
    full = model.run(path, tmp_path, "full", 3e-6)
    half = model.run(path, tmp_path, "half", 3e-6, step=model.STEP / 2)
    assert 0 < model.step_change(full, half) < 7.5e-6


@pytest.mark.parametrize("start", [-40e-9, 0.0, 30e-9])
def test_precharge_follows_the_fitted_exponential(binary, tmp_path, start):
    values = parameters()
    values.update(precharge_control=0.7, precharge_tau=60e-9, precharge_start=start,
                  precharge_c1=0.6, precharge_c1_tau=90e-9, precharge_c1_start=-start)
    path = tmp_path / "parameters.txt"
    model.write_parameters(values, path)
    record = model.run(path, tmp_path, "precharge", 1e-6)

    # bias_ok 200 ns after enable at 50 ns; pre rises on the next reference edge and holds for four periods
    ref = record["ref"]
    rise = ref[ref > model.ENABLE_AT + 200e-9][0]
    during = (ref > rise) & (ref <= rise + 4e-7)
    elapsed = ref[during] - rise
    assert elapsed.size == 4
    for name, final, tau, leaves in (("vctrl", 0.7, 60e-9, start), ("vc1", 0.6, 90e-9, -start)):
        expected = np.where(elapsed > leaves, final * (1 - np.exp(-(elapsed - leaves) / tau)), 0.0)
        assert record[name][during] == pytest.approx(expected, abs=1e-6)
