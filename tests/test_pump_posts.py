import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CONTROLS = ("0.6", "0.7", "0.8", "0.9", "1.0")
NS = 1e-9
PS = 1e-12
EDGE = 1e-12
CURRENT = 32e-6


def pulse(time, start, stop, height):
    return height * (np.clip((time - start) / EDGE, 0, 1) - np.clip((time - stop) / EDGE, 0, 1))


def write_point(folder, control, up_width=300 * PS, dn_width=280 * PS, dn_delay=100 * PS, up_current=CURRENT,
                stop=390 * NS):
    """In-phase period at 220 ns with the given up and dn pulses, then up held on from 320.3 ns."""
    edges = [220 * NS, 220 * NS + up_width, 220 * NS + dn_delay, 220 * NS + dn_delay + dn_width, 320.3 * NS]
    points = np.concatenate([np.linspace(0, stop, 3901), *[[edge, edge + EDGE] for edge in edges]])
    time = np.unique(points[points <= stop])
    current = (pulse(time, edges[0], edges[1], CURRENT) - pulse(time, edges[2], edges[3], CURRENT)
               + pulse(time, edges[4], 1.0, up_current))
    rows = "\n".join(f"{t:.15e} {i:.15e}" for t, i in zip(time, current))
    (folder / f"cp_offset_{control}.txt").write_text(f"time i(vcontrol)\n{rows}\n")


def post(folder, *arguments):
    result = subprocess.run([sys.executable, "-m", "cuypll.post.cp", *arguments], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}


def test_offset_charge_packet_and_current_of_a_known_period(tmp_path):
    for control in CONTROLS:
        write_point(tmp_path, control)
    code, figures = post(tmp_path, "offset")
    assert code == 0

    # up alone for 100 ps, both for 200 ps, dn alone for 80 ps
    assert figures["charge_fc_0v8"] == pytest.approx(0.64, abs=0.01)
    assert figures["packet_fc_0v8"] == pytest.approx(3.2, abs=0.01)
    assert figures["up_ua_0v8"] == pytest.approx(32.0, abs=0.01)
    assert figures["offset_ps_0v8"] == pytest.approx(20.0, abs=0.2)
    assert figures["offset_ps"] == pytest.approx(20.0, abs=0.2)
    assert figures["packet_fc"] == pytest.approx(3.2, abs=0.01)


def test_offset_divides_by_the_measured_up_current(tmp_path):
    for control in CONTROLS:
        write_point(tmp_path, control, up_current=16e-6)
    code, figures = post(tmp_path, "offset")
    assert code == 0
    assert figures["up_ua_1v0"] == pytest.approx(16.0, abs=0.01)
    assert figures["offset_ps"] == pytest.approx(40.0, abs=0.4)


@pytest.mark.parametrize("first, last", [(280 * PS, 330 * PS), (330 * PS, 280 * PS)])
def test_offset_takes_the_largest_magnitude_with_its_sign(tmp_path, first, last):
    # dn 20 ps short at one end of the range (+20 ps) and 30 ps long at the other (-30 ps)
    widths = {CONTROLS[0]: first, CONTROLS[-1]: last}
    for control in CONTROLS:
        write_point(tmp_path, control, dn_width=widths.get(control, 300 * PS))
    code, figures = post(tmp_path, "offset")
    assert code == 0
    assert sorted([figures["offset_ps_0v6"], figures["offset_ps_1v0"]]) == pytest.approx([-30.0, 20.0], abs=0.3)
    assert figures["offset_ps"] == pytest.approx(-30.0, abs=0.3)
    assert figures["charge_fc"] == pytest.approx(-0.96, abs=0.01)


def test_offset_with_a_missing_point_fails(tmp_path):
    for control in CONTROLS[:-1]:
        write_point(tmp_path, control)
    assert post(tmp_path, "offset")[0] != 0


def test_offset_of_a_run_cut_short_fails(tmp_path):
    for control in CONTROLS:
        write_point(tmp_path, control, stop=300 * NS if control == "0.8" else 390 * NS)
    assert post(tmp_path, "offset")[0] != 0


def test_offset_of_a_dead_pump_fails(tmp_path):
    for control in CONTROLS:
        write_point(tmp_path, control, up_current=0.0)
    assert post(tmp_path, "offset")[0] != 0


def test_offset_of_a_garbled_file_fails(tmp_path):
    for control in CONTROLS:
        write_point(tmp_path, control)
    path = tmp_path / "cp_offset_0.7.txt"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post(tmp_path, "offset")[0] != 0
