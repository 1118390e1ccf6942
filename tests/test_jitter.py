import numpy as np
import pytest

from cuypll import jitter, netlist, probe
from cuypll.measure import MeasureError

FREQUENCY = np.geomspace(1e4, 5e6, 55)
RESISTORS = ["xrdega", "xrdegb"]
FILTERS = ["xrfilt1"]
GROUPS = {"degeneration": RESISTORS, "bias filter": FILTERS}


def write_noise(path, columns, cut=False):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"
    path.write_text(text[:-20] if cut else text)
    return path


def control_files(folder, resistor=1e-9, gain=2e-3, filter_resistor=2e-9):
    """A noise file as ngspice writes it with per-device vectors, and the ac gain beside it."""
    device = 3e-9 * np.sqrt(1e5 / FREQUENCY) + 1e-9
    levels = {name: resistor for name in RESISTORS} | {name: filter_resistor for name in FILTERS}
    parts = {f"onoise_r.xvco.{name}.x0.rbody": np.full_like(FREQUENCY, level) for name, level in levels.items()}
    parts |= {f"onoise_r.xvco.{name}.x0.rbody_thermal": np.full_like(FREQUENCY, level) for name, level in levels.items()}
    total = np.sqrt(device**2 + sum(value**2 for name, value in parts.items() if name.endswith("rbody")))
    columns = {"frequency": FREQUENCY, "inoise_spectrum": total / gain, "onoise.m.xvco.x58.msky130_fd_pr__nfet_01v8": device,
               "onoise.m.xvco.x58.msky130_fd_pr__nfet_01v8.1overf": device}
    columns |= parts | {"onoise_spectrum": total}
    write_noise(folder / "control_noise.txt", columns)
    write_noise(folder / "gain.txt", {"frequency": FREQUENCY, "gain_re": np.full_like(FREQUENCY, gain),
                                      "gain_im": np.zeros_like(FREQUENCY)})
    return total, device


# integration

def test_a_flat_spectrum_integrates_to_its_height_times_the_band():
    assert jitter.integrate(FREQUENCY, np.full_like(FREQUENCY, 3e-12)) == pytest.approx(3e-12 * (5e6 - 1e4), rel=1e-12)


def test_a_falling_square_law_integrates_to_its_closed_form():
    density = 1e-2 / FREQUENCY**2
    assert jitter.integrate(FREQUENCY, density) == pytest.approx(1e-2 * (1 / 1e4 - 1 / 5e6), rel=1e-9)
    assert jitter.integrate(FREQUENCY, density, 1e5, 1e6) == pytest.approx(1e-2 * (1 / 1e5 - 1 / 1e6), rel=1e-9)


def test_a_sum_of_white_and_square_law_noise_is_within_a_percent():
    density = 1e-2 / FREQUENCY**2 + 1e-15
    expected = 1e-2 * (1 / 1e4 - 1 / 5e6) + 1e-15 * (5e6 - 1e4)
    assert jitter.integrate(FREQUENCY, density) == pytest.approx(expected, rel=1e-2)


def test_jitter_of_flat_phase_noise():
    density = np.full_like(FREQUENCY, 1e-12)
    expected = np.sqrt(1e-12 * (5e6 - 1e4)) / (2 * np.pi * 640e6) * 1e12
    assert jitter.jitter_ps(FREQUENCY, density) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("density", [np.full(55, np.nan), np.full(55, -1e-12)])
def test_a_spectrum_that_is_not_finite_or_is_negative_fails(density):
    with pytest.raises(MeasureError):
        jitter.integrate(FREQUENCY, density)


def test_a_band_outside_the_spectrum_fails():
    with pytest.raises(MeasureError):
        jitter.integrate(FREQUENCY, np.ones_like(FREQUENCY), 1e3, 1e6)


# conversions

def test_control_noise_turns_into_phase_noise_through_kvco():
    # 100 nV/rtHz on a 1 GHz/V control is 100 Hz/rtHz of frequency, 1e-4 rad/rtHz at 1 MHz
    assert jitter.control_to_phase(1e6, 1e-14, 1e9) == pytest.approx(1e-8, rel=1e-12)
    assert jitter.control_to_phase(1e5, 1e-14, 1e9) == pytest.approx(1e-6, rel=1e-12)


def test_pump_noise_is_gated_by_the_common_pulse_and_referred_by_the_pump_current():
    # 1 pA/rtHz for 3% of a period, on a 26 uA pump
    expected = 1e-24 * 0.03 * (2 * np.pi / 26e-6) ** 2
    assert jitter.pump_to_reference(1e-24, 0.03, 26e-6) == pytest.approx(expected, rel=1e-12)


def test_ring_noise_follows_the_closed_form():
    temperature = 27.0
    single = 8 / 3 * 1.380649e-23 * 300.15 / 1e-3 * 1.8 / (jitter.VDSAT / jitter.GAMMA) * (640e6 / 1e6) ** 2
    assert jitter.ring_phase(1e6, 1e-3, 1.8, temperature) == pytest.approx(2 * single, rel=1e-12)
    assert jitter.ring_phase(2e6, 1e-3, 1.8, temperature) == pytest.approx(single / 2, rel=1e-12)


# noise files

def test_a_noise_file_is_read_with_every_vector(tmp_path):
    total, _ = control_files(tmp_path)
    data = jitter.read_noise(tmp_path / "control_noise.txt", ["onoise_spectrum"])
    assert np.allclose(data["onoise_spectrum"], total, rtol=1e-9)
    assert np.allclose(data["frequency"], FREQUENCY, rtol=1e-9)


def test_the_control_path_is_referred_by_the_ac_gain_with_the_resistor_shares(tmp_path):
    total, _ = control_files(tmp_path)
    frequency, density, parts, gain = jitter.control_noise(tmp_path, GROUPS)
    assert np.allclose(gain, 2e-3)
    assert np.allclose(density, total**2 / 4e-6, rtol=1e-6)
    assert np.allclose(parts["degeneration"], 2 * 1e-18 / 4e-6, rtol=1e-6)
    assert np.allclose(parts["bias filter"], 4e-18 / 4e-6, rtol=1e-6)


@pytest.mark.parametrize("levels", [{"resistor": 0.0}, {"filter_resistor": 0.0}])
def test_silent_resistors_fail(tmp_path, levels):
    control_files(tmp_path, **levels)
    with pytest.raises(MeasureError, match="no noise"):
        jitter.control_noise(tmp_path, GROUPS)


def test_a_missing_resistor_vector_fails(tmp_path):
    control_files(tmp_path)
    with pytest.raises(MeasureError, match="xrdegc"):
        jitter.control_noise(tmp_path, {"degeneration": RESISTORS + ["xrdegc"]})


def test_device_shares_sum_the_parts_of_each_device_and_put_the_largest_first(tmp_path):
    total, device = control_files(tmp_path)
    weight = 1 / FREQUENCY**2
    shares = dict(jitter.device_shares(tmp_path, FREQUENCY, np.full_like(FREQUENCY, 2e-3), weight))
    assert list(shares)[0] == "xvco.x58"
    expected = jitter.integrate(FREQUENCY, device**2 * weight) / jitter.integrate(FREQUENCY, total**2 * weight)
    assert shares["xvco.x58"] == pytest.approx(expected, rel=1e-9)
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-3)


def test_device_shares_order_does_not_follow_the_file(tmp_path):
    control_files(tmp_path, resistor=1e-7)
    shares = jitter.device_shares(tmp_path, FREQUENCY, np.full_like(FREQUENCY, 2e-3), np.ones_like(FREQUENCY))
    assert [device for device, _ in shares[:2]] == ["xvco.xrdega", "xvco.xrdegb"]
    assert shares[0][1] == pytest.approx(shares[1][1])
    assert shares[-1][0] in ("xvco.x58", "xvco.xrfilt1")


def test_fingers_of_one_device_are_summed_under_one_label(tmp_path):
    control_files(tmp_path, resistor=1e-7)
    labels = {"xvco.xrdega": "degeneration", "xvco.xrdegb": "degeneration"}
    shares = dict(jitter.device_shares(tmp_path, FREQUENCY, np.full_like(FREQUENCY, 2e-3), np.ones_like(FREQUENCY), labels))
    alone = dict(jitter.device_shares(tmp_path, FREQUENCY, np.full_like(FREQUENCY, 2e-3), np.ones_like(FREQUENCY)))
    assert shares["degeneration"] == pytest.approx(alone["xvco.xrdega"] + alone["xvco.xrdegb"], rel=1e-9)


def test_labels_of_the_schematic_join_the_filter_resistors():
    text = netlist.as_subcircuits((netlist.ROOT / "spice/vco.spice").read_text())
    labels = jitter.device_labels(text)
    assert labels["xvco.xrfilt1"] == labels["xvco.xrfilt40"] == "xvco bias filter resistors"
    assert labels["xvco.xmnfloor"] == "xvco nfet_01v8 gate nbias_f, vbp to vss"


# spectra file

def test_the_spectra_file_reads_back_with_its_total(tmp_path):
    spectra = {"vco_control": 1e-10 / FREQUENCY, "pump": np.full_like(FREQUENCY, 1e-15)}
    jitter.write_spectra(tmp_path / "spectra.csv", FREQUENCY, spectra)
    columns = jitter.read_spectra(tmp_path / "spectra.csv")
    assert np.allclose(columns["frequency_hz"], FREQUENCY, rtol=1e-6)
    assert np.allclose(columns["total"], spectra["vco_control"] + spectra["pump"], rtol=1e-6)


def test_a_garbled_or_missing_spectra_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.read_spectra(tmp_path / "spectra.csv")
    jitter.write_spectra(tmp_path / "spectra.csv", FREQUENCY, {"pump": np.full_like(FREQUENCY, 1e-15)})
    lines = (tmp_path / "spectra.csv").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "spectra.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        jitter.read_spectra(tmp_path / "spectra.csv")


def test_a_gain_that_disagrees_with_the_input_referred_spectrum_fails(tmp_path):
    control_files(tmp_path)
    write_noise(tmp_path / "gain.txt", {"frequency": FREQUENCY, "gain_re": np.full_like(FREQUENCY, 4e-3),
                                        "gain_im": np.zeros_like(FREQUENCY)})
    with pytest.raises(MeasureError, match="disagrees"):
        jitter.control_noise(tmp_path, GROUPS)


def test_a_truncated_noise_file_fails(tmp_path):
    path = write_noise(tmp_path / "noise.txt", {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 1e-9)},
                       cut=True)
    with pytest.raises(MeasureError):
        jitter.read_noise(path, ["onoise_spectrum"])


def test_a_garbled_noise_file_fails(tmp_path):
    path = write_noise(tmp_path / "noise.txt", {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 1e-9)})
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e-09", "e-0x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        jitter.read_noise(path, ["onoise_spectrum"])


def test_a_negative_density_in_a_file_fails(tmp_path):
    density = np.full_like(FREQUENCY, 1e-9)
    density[3] = -1e-9
    path = write_noise(tmp_path / "noise.txt", {"frequency": FREQUENCY, "onoise_spectrum": density})
    with pytest.raises(MeasureError, match="negative"):
        jitter.read_noise(path, ["onoise_spectrum"])


def test_a_missing_vector_fails(tmp_path):
    path = write_noise(tmp_path / "noise.txt", {"frequency": FREQUENCY, "onoise_spectrum": np.full_like(FREQUENCY, 1e-9)})
    with pytest.raises(MeasureError):
        jitter.read_noise(path, ["inoise_spectrum"])


@pytest.mark.parametrize("text", ["Using KLU as Direct Linear Solver\n", "Doing analysis at TEMP = 27\n",
                                  "Using SPARSE 1.3 as Direct Linear Solver\nError: no such vector\n"])
def test_a_log_without_the_sparse_solver_or_with_an_error_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        jitter.check_log(path)


# copies of the vco

def test_the_copies_find_the_ring_and_the_degeneration_from_the_schematic():
    text = netlist.as_subcircuits((netlist.ROOT / "spice/vco.spice").read_text())
    copies, resistors, filters, supply_p, supply_n = jitter.vco_copies(text)
    assert sorted(resistors) == ["xrdega", "xrdegb", "xrdegc", "xrdegd"]
    assert len(filters) == 40 and "xrfilt1" in filters
    assert supply_p == {f"p{stage}" for stage in range(1, 6)}
    assert supply_n == {f"n{stage}" for stage in range(1, 6)}

    _, held = probe.subckt_body(copies, jitter.HELD)
    names = {line.split()[0] for line in held if line.strip() and not line.startswith("*")}
    assert not names & {f"xm{kind}{stage}" for kind in ("pi", "ni") for stage in range(1, 6)}
    assert "xmps1 starve_p vbp vdd vdd" in "\n".join(held)

    _, powered = probe.subckt_body(copies, jitter.RING_POWER)
    assert sum(line.startswith("xmps") and " vdd_ring " in line for line in powered) == 5
    assert " vdd_ring " not in next(line for line in powered if line.startswith("xmpsum"))
