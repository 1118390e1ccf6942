import subprocess

import numpy as np
import pytest

from cuypll import measure, netlist, top, top_bench, waves

ROOT = netlist.ROOT
PROJECT = [ROOT / "spice/cuypll_top.spice", ROOT / "spice/cuypll.spice", ROOT / "spice/lockdet.spice"]
LEAVES = [ROOT / f"spice/{cell}.spice" for cell in netlist.leaf_cells()]

# pins of the datasheet, in the order of the top cell
DATASHEET = ["vdd", "vss", "ref_in", "en", "clk_out", "lock"]


def test_every_subcircuit_below_the_top_is_defined_with_its_pins():
    reached = top.check(["cuypll"], PROJECT + LEAVES + [netlist.KIT_CELLS])
    assert {"cuypll_loop", "lockdet", "vco", "prescaler", "div32", "sky130_fd_sc_hd__dfxtp_1"} <= reached


def test_the_top_has_the_datasheet_pins():
    assert top.subcircuit_pins((ROOT / "spice/cuypll_top.spice").read_text())["cuypll"] == DATASHEET


def test_the_committed_gates_are_those_of_the_rtl(tmp_path):
    subprocess.run(["make", "-s", "lockdet"], cwd=ROOT, check=True)
    top.write(top.GATES, tmp_path / "lockdet.spice")
    assert (tmp_path / "lockdet.spice").read_text() == (ROOT / "spice/lockdet.spice").read_text()


def test_the_gates_use_only_kit_cells_with_supplies_on_the_ports():
    text = (ROOT / "spice/lockdet.spice").read_text().splitlines()
    elements = [line for line in text if line.strip() and line[0] not in "*."]
    lines = [line.split() for line in elements if line.startswith("X")]
    assert len(lines) == len(elements) > 50
    library = top.subcircuit_pins(netlist.KIT_CELLS.read_text())
    for words in lines:
        pins = library[words[-1].lower()]
        nets = dict(zip(pins, words[1:-1]))
        assert [nets[pin] for pin in ("VPWR", "VPB", "VGND", "VNB")] == ["vdd", "vdd", "vss", "vss"]


LIBRARY = """.subckt inner a b vdd vss
m1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt outer x y
+ vdd vss
xi x y vdd vss inner ; a comment with inner words
xr x y vss sky130_fd_pr__res_high_po_0p35 l=1
.ends
"""


def test_check_walks_the_hierarchy(tmp_path):
    (tmp_path / "lib.spice").write_text(LIBRARY)
    assert top.check(["outer"], [tmp_path / "lib.spice"]) == {"outer", "inner"}


@pytest.mark.parametrize("line", ["xi x y vdd inner", "xi x y vdd vss vss inner", "xi x y vdd vss missing"])
def test_check_fails_on_a_wrong_instance(tmp_path, line):
    (tmp_path / "lib.spice").write_text(LIBRARY.replace("xi x y vdd vss inner", line))
    with pytest.raises(top.TopError):
        top.check(["outer"], [tmp_path / "lib.spice"])


def test_check_fails_on_a_missing_top_or_file(tmp_path):
    (tmp_path / "lib.spice").write_text(LIBRARY)
    with pytest.raises(top.TopError):
        top.check(["cuypll"], [tmp_path / "lib.spice"])
    with pytest.raises(OSError):
        top.check(["outer"], [tmp_path / "none.spice"])


def test_stubs_take_the_pin_order_of_the_kit():
    library = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    text = top.stubs("sky130_fd_sc_hd__inv_1 _1_ (.Y(b), .A(a));\n", library)
    assert "module sky130_fd_sc_hd__inv_1 (A, VGND, VNB, VPB, VPWR, Y);" in text
    with pytest.raises(top.TopError):
        top.stubs("sky130_fd_sc_hd__buf_8 _1_ (.X(b), .A(a));\n", library)


# bench reader

def top_file(path, lock=0.0, current=-2e-6, stop=top_bench.STOP, edge=top_bench.REF_FIRST):
    time = np.linspace(0, stop, 801)
    ref = 1.8 * np.clip((time - edge) / 200e-12 + 0.5, 0, 1)
    lock_level = np.where(time > 50e-9, lock, 0.0)
    rows = np.column_stack([time, lock_level, ref, np.full(time.size, current)])
    path.write_text("time v(lock) v(ref_in) i(vsupply)\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def test_read_top_gives_lock_and_current(tmp_path):
    level, current = top_bench.read_top(top_file(tmp_path / "top.txt", lock=0.3), 1.8)
    assert level == pytest.approx(0.3)
    assert current == pytest.approx(2e-6)
    level, _ = top_bench.read_top(top_file(tmp_path / "top.txt", lock=-0.2), 1.8)
    assert level == pytest.approx(0.2)


def test_read_top_needs_a_reference_edge(tmp_path):
    with pytest.raises(measure.MeasureError):
        top_bench.read_top(top_file(tmp_path / "top.txt", edge=5e-9), 1.8)


@pytest.mark.parametrize("cut", ["short", "garbled"])
def test_read_top_fails_on_a_spoilt_file(tmp_path, cut):
    path = top_file(tmp_path / "top.txt")
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + "\n" if cut == "short" else text.replace("e-", "x-", 3))
    with pytest.raises((waves.WaveError, measure.MeasureError)):
        top_bench.read_top(path, 1.8)
