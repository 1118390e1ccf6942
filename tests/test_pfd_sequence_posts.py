import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
EDGE = 0.2e-9


def level(time, rises, falls, high=1.8):
    value = np.zeros_like(time)
    for edge in rises:
        value += np.clip((time - edge) / EDGE, 0, 1)
    for edge in falls:
        value -= np.clip((time - edge) / EDGE, 0, 1)
    return high * value


def write(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def post(name, folder):
    result = subprocess.run([sys.executable, "-m", f"cuypll.post.{name}"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {key: float(value) for key, value in figures.items()}


def write_sequence(folder, pfd_release=870.5e-9, div_release=920.5e-9, pre_fall=820.5e-9, stop=1100e-9):
    time = np.arange(0, stop + 1e-12, 50e-12)
    ns = 1e-9
    columns = {
        "supply": np.full_like(time, 1.8),
        "v(ref)": level(time, np.arange(20, 1100, 100) * ns, np.arange(70, 1100, 100) * ns),
        "v(en)": level(time, [145 * ns], [1010 * ns]),
        "v(bias_ok)": level(time, [345 * ns], []),
        "v(pre)": level(time, [420.5 * ns], [pre_fall]),
        "v(rst_b)": level(time, [pfd_release], [1010.5 * ns]),
        "v(rst_div_b)": level(time, [div_release] if div_release < 1010 * ns else [], [1010.5 * ns] if div_release < 1010 * ns else []),
        "v(en_ramp)": level(time, [100 * ns], []),
        "v(bias_ok_ramp)": level(time, [250 * ns], []),
        "v(pre_ramp)": level(time, [320.5 * ns], [720.5 * ns]),
        "v(rst_b_ramp)": level(time, [770.5 * ns], []),
        "v(rst_div_b_ramp)": level(time, [820.5 * ns], []),
    }
    write(folder / "sequence.txt", time, columns)


def test_a_sequence_in_order_has_no_errors(tmp_path):
    write_sequence(tmp_path)
    code, figures = post("sequence", tmp_path)
    assert code == 0
    assert figures["order_errors"] == 0
    assert figures["pre_ns"] == pytest.approx(400.0, abs=1e-3)
    assert figures["release_ns"] == pytest.approx(775.5, abs=1e-3)


@pytest.mark.parametrize("changes, errors", [
    ({"pfd_release": 920.5e-9, "div_release": 1020.5e-9}, 2),
    ({"pfd_release": 820.5e-9}, 2),
    ({"pre_fall": 720.5e-9}, 3),
])
def test_a_broken_order_is_counted(tmp_path, changes, errors):
    write_sequence(tmp_path, **changes)
    code, figures = post("sequence", tmp_path)
    assert code == 0
    assert figures["order_errors"] == errors


def test_a_sequence_cut_short_fails(tmp_path):
    write_sequence(tmp_path, stop=900e-9)
    assert post("sequence", tmp_path)[0] != 0


def write_pfd(folder, skew=0.0, lag_extra=0.0, vectors=None, hold_extra=0.0, held_pulse=False, released=True):
    time = np.arange(0, 126e-9 + 1e-12, 10e-12)
    ns = 1e-9
    reset = 0.3 * ns
    starts = {"phase": (0, 0), "lag": (0, 1 * ns), "lead": (1 * ns, 0)}
    columns = {"supply": np.full_like(time, 1.8)}
    for case, (up_delay, dn_delay) in starts.items():
        for output, delay in (("up", up_delay), ("dn", dn_delay)):
            end = (reset if case == "phase" else 1 * ns + reset) + (lag_extra if (case, output) == ("lag", "up") else 0)
            rises = [20 * ns + delay, 120 * ns + delay]
            falls = [20 * ns + end, 120 * ns + end]
            columns[f"v({output}_{case})"] = level(time, rises, falls)
            columns[f"v({output}_b_{case})"] = 1.8 - level(time, [edge + skew for edge in rises], falls)
    # hold case: in reset through 70 ns, then the same pulses as the phase case
    for output in ("up", "dn"):
        rises = ([30 * ns] if held_pulse and output == "up" else []) + ([120 * ns] if released else [])
        falls = ([30 * ns + reset] if held_pulse and output == "up" else []) + ([120 * ns + reset + hold_extra] if released else [])
        columns[f"v({output}_hold)"] = level(time, rises, falls)
        columns[f"v({output}_b_hold)"] = 1.8 - level(time, rises, falls)
    for name in vectors or []:
        columns.pop(name)
    write(folder / "pfd.txt", time, columns)


@pytest.mark.parametrize("skew", [4e-12, -4e-12])
def test_pfd_widths_gain_and_skew(tmp_path, skew):
    write_pfd(tmp_path, skew=skew)
    code, figures = post("pfd", tmp_path)
    assert code == 0
    assert figures["reset_ps"] == pytest.approx(300, abs=0.2)
    assert figures["up_ps"] == pytest.approx(1300, abs=0.2)
    assert figures["dn_ps"] == pytest.approx(1300, abs=0.2)
    assert figures["gain_error_ps"] == pytest.approx(0, abs=0.2)
    assert figures["skew_ps"] == pytest.approx(4, abs=0.1)
    assert figures["hold_errors"] == 0
    assert figures["release_ps"] == pytest.approx(0, abs=0.2)


def test_pfd_counts_a_pulse_while_held_in_reset(tmp_path):
    write_pfd(tmp_path, held_pulse=True)
    code, figures = post("pfd", tmp_path)
    assert code == 0
    assert figures["hold_errors"] == 2


@pytest.mark.parametrize("extra", [7e-12, -7e-12])
def test_pfd_release_error_takes_the_size_either_way(tmp_path, extra):
    write_pfd(tmp_path, hold_extra=extra)
    assert post("pfd", tmp_path)[1]["release_ps"] == pytest.approx(7, abs=0.2)


def test_pfd_that_stays_in_reset_fails(tmp_path):
    write_pfd(tmp_path, released=False)
    assert post("pfd", tmp_path)[0] != 0


def test_pfd_gain_error_has_its_sign(tmp_path):
    write_pfd(tmp_path, lag_extra=10e-12)
    assert post("pfd", tmp_path)[1]["gain_error_ps"] == pytest.approx(10, abs=0.2)


def test_pfd_missing_vector_fails(tmp_path):
    write_pfd(tmp_path, vectors=["v(dn_b_lead)"])
    assert post("pfd", tmp_path)[0] != 0
