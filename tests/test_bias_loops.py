import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cuypll import bias_loops, loopgain, measure, probe, waves

ROOT = Path(__file__).resolve().parent.parent
BIAS = (ROOT / "spice/bias.spice").read_text()

FIRST_HZ = 1e5
SECOND_HZ = 30e6
LOADED = 5e3

# g1 inverts, g2 does not, so the loop is negative; rin loads the cut from the read side
IDEAL_LOOP = f"""* two-pole loop of ideal elements
.subckt twopole vss
g1 n1 vss y vss 1m
r1 n1 vss 100k
c1 n1 vss {1 / (2 * math.pi * FIRST_HZ * 100e3):.6e}
g2 vss y n1 vss {{gm2}}
r2 y vss 10k
c2 y vss {1 / (2 * math.pi * SECOND_HZ * LOADED):.6e}
rin y vss 10k
.ends
"""


def run_ideal(folder, gm2):
    text, ports = probe.cut_copy(IDEAL_LOOP, "twopole", "twopole_cut", [("y", [("g1", "3"), ("rin", "1")], "x")])
    assert ports == ["vss", "x", "y"]
    lines = ["* ideal loop, cut", f".param gm2={gm2}", text]
    columns = {}
    for copy, injection in enumerate(("voltage", "current")):
        lines.append(f"x{copy} 0 x_{copy} y_{copy} twopole_cut")
        lines += loopgain.probe(f"loop_{copy}", f"x_{copy}", f"y_{copy}", injection)
        columns |= loopgain.saved("loop", f"loop_{copy}", f"x_{copy}", f"y_{copy}", injection)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac dec 50 100 10g"]
    for column, vector in columns.items():
        lines += [f"let {column}_re = real({vector})", f"let {column}_im = imag({vector})"]
    lines += ["wrdata loops.txt " + " ".join(f"{column}_{part}" for column in columns for part in ("re", "im")),
              ".endc", ".end"]
    bias_loops.run_ngspice(folder, "ideal", "\n".join(lines) + "\n")
    data = waves.read(folder / "loops.txt")
    return data["frequency"], loopgain.from_columns(data, "loop")


def closed_form(gain):
    a, b = 1 / FIRST_HZ**2, 1 / SECOND_HZ**2
    crossover = math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b))
    return crossover, 180 - math.degrees(math.atan(crossover / FIRST_HZ) + math.atan(crossover / SECOND_HZ))


@pytest.mark.parametrize("gm2", [1e-3, 2e-3])
def test_probe_reads_the_margin_of_an_ideal_two_pole_loop(tmp_path, gm2):
    frequency, gain = run_ideal(tmp_path, gm2)
    found = loopgain.margins(frequency, gain)
    dc = 1e-3 * 100e3 * gm2 * LOADED
    crossover, margin = closed_form(dc)
    assert found["dc_gain"] == pytest.approx(dc, rel=1e-3)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.1)


def test_probe_reads_a_positive_loop_below_unity(tmp_path):
    frequency, gain = run_ideal(tmp_path, -0.8e-6)
    found = loopgain.peak(frequency, gain)
    assert found["dc_gain"] == pytest.approx(-0.4, rel=1e-3)
    assert found["peak_gain"] == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        loopgain.margins(frequency, gain)


def op_log(currents, kickers=None):
    lines = [f"op_current {name} {copy} {value * 1e-6:.6E}" for name, values in currents.items()
             for copy, value in enumerate(values)]
    for device, values in (kickers or {"xmsp": [0.59] * 4, "xmsc": [1.32] * 4}).items():
        lines += [f"op_kicker {device} {copy} {value}" for copy, value in enumerate(values)]
    return "\n".join(["Circuit: bias loops", *lines, "Doing analysis at TEMP = 27.000000"]) + "\n"


RUNNING = {"ptat": [4.1] * 4, "ctat": [5.4] * 4, "iref_cp": [19.3] * 4, "iref_vco": [19.3] * 4, "iref_pre": [19.3] * 4}


def test_running_currents_are_read_for_every_copy():
    currents = bias_loops.operating_currents(op_log(RUNNING), 4)
    assert currents["ptat"] == pytest.approx([4.1] * 4)
    assert currents["iref_pre"] == pytest.approx([19.3] * 4)
    bias_loops.check_running(currents)


@pytest.mark.parametrize("copy", [0, 3])
def test_a_copy_in_its_zero_current_state_fails(copy):
    currents = {name: list(values) for name, values in RUNNING.items()}
    currents["ctat"][copy] = 1e-6
    with pytest.raises(measure.MeasureError, match="ctat"):
        bias_loops.check_running(bias_loops.operating_currents(op_log(currents), 4))


def test_a_missing_copy_fails():
    text = op_log(RUNNING).replace("op_current iref_vco 2", "op_current iref_vco 9")
    with pytest.raises(measure.MeasureError, match="iref_vco"):
        bias_loops.operating_currents(text, 4)


@pytest.mark.parametrize("order", [1, -1])
def test_kicker_margin_is_the_least_over_both_kickers(order):
    values = [0.59, 0.61, -0.68, 0.6][::order]
    text = op_log(RUNNING, {"xmsp": values, "xmsc": [1.32] * 4})
    assert bias_loops.kicker_margin(text, 4) == pytest.approx(-680)
    with pytest.raises(measure.MeasureError, match="xmsc"):
        bias_loops.kicker_margin(op_log(RUNNING, {"xmsp": values}), 4)


def test_deck_drives_one_probe_in_each_copy():
    text, ports = probe.cut_copy(BIAS, "bias", bias_loops.COPY, bias_loops.cuts())
    kickers = {device: probe.terminal_nets(BIAS, "bias", device) for device in bias_loops.KICKERS}
    deck = bias_loops.deck("header.spice", "cells.spice", ports, 1.8, kickers).splitlines()
    active = sorted(line.split()[0] for line in deck if line.startswith(("vprobe", "iprobe")) and line.endswith("ac 1"))
    assert active == ["iprobe_ctat_1", "iprobe_ptat_3", "vprobe_ctat_0", "vprobe_ptat_2"]
    assert "let off_xmsp_0 = v(ap_0) - v(x0.stp)" in deck
    nodeset = next(line for line in deck if line.startswith(".nodeset"))
    assert "v(x0.pgp)=1" in nodeset and "v(gc_3)=1.3" in nodeset and "v(ap_1)=0.62" in nodeset


def run_bench(folder, netlist):
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text("* no models\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PYTHONPATH": str(ROOT),
                   "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    return subprocess.run([sys.executable, "-m", "cuypll.bias_loops"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def test_bench_stops_on_a_netlist_without_the_follower(tmp_path):
    result = run_bench(tmp_path, BIAS.replace("xmnbc", "xmnbd"))
    assert result.returncode != 0
    assert "no device xmnbc" in result.stderr
    assert " = " not in result.stdout


def test_bench_stops_when_ngspice_fails(tmp_path):
    result = run_bench(tmp_path, BIAS)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert " = " not in result.stdout
