import tomllib

import pytest

from cuypll import lock, netlist


def test_kit_transistors_become_subcircuit_calls():
    text = "mn1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\nmload out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1\n"
    converted = netlist.as_subcircuits(text)
    assert converted.splitlines() == ["xmn1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                                      "xmload out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1"]


def test_other_elements_are_left_alone():
    text = "cw_osc osc vss 1f\nxr a b vss sky130_fd_pr__res_high_po_0p35 l=3\n"
    assert netlist.as_subcircuits(text) == text


KIT_USE = "x1 a b rst vss vss vdd vdd q qb sky130_fd_sc_hd__dfrbp_1\nx2 q vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n"
KIT_INVERTER = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"


def test_kit_cells_named_but_not_given_are_listed():
    assert netlist.missing_kit_cells(KIT_USE) == ["sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__inv_1"]
    assert netlist.missing_kit_cells(KIT_USE + KIT_INVERTER) == ["sky130_fd_sc_hd__dfrbp_1"]


def test_assemble_refuses_a_kit_cell_that_the_bench_was_not_given(tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(KIT_INVERTER)
    with pytest.raises(netlist.NetlistError, match="dfrbp_1"):
        netlist.assemble(given)


def test_assemble_takes_the_given_kit_cells_as_they_are(tmp_path):
    given = tmp_path / "cells.spice"
    names = sorted({name for path in netlist.ROOT.glob("spice/*.spice") for name in netlist.KIT_NAME.findall(path.read_text())})
    given.write_text("".join(f".subckt {name} a\nr1 a 0 1k\n.ends\n" for name in names))
    text = netlist.assemble(given)
    assert all(text.count(f".subckt {name} ") == 1 for name in names)
    assert "sky130_fd_pr__" in text


def test_flop_state_sets_master_and_slave():
    state = lock.flop_state("x.f", q=True, d=False, vdd=1.8)
    assert state == {"x.f.a_543_47": "1.8", "x.f.a_761_289": "0", "x.f.a_1108_47": "1.8", "x.f.a_1283_21": "0"}


def test_top_cell_paths_reach_the_loop_inside_it():
    state = lock.start_state(1.8, top=True)
    assert state["xtop.xloop.xsequencer.xpfd_release.a_1108_47"] == "1.8"
    assert state["xtop.d2"] == "0"
    assert not [key for key in state if key.startswith("xpll.")]


def test_top_deck_holds_the_top_cell_and_presets_the_loop_inside_it():
    inner = {"xtop.xloop.xpfd.rs3": "0.5"}
    deck = lock.loop_deck("header.spice", "cells.spice", 0.72, 1.8, 500e-9, 12e-9, inner=inner, top=True)
    assert "\nxtop vdd 0 ref_in en clk_out lock cuypll\n" in deck
    assert "v(xtop.xloop.vctrl)=0.720000" in deck and "v(xtop.xloop.xpfd.rs3)=0.5" in deck
    assert "xpll" not in deck
    assert "v(xtop.fb) v(xtop.xloop.vctrl)" in deck


@pytest.mark.parametrize("arguments, corners", [([], set()), (["--top-at", "tt"], {"tt"}),
                                                (["--top-at", "tt,ss_cold"], {"tt", "ss_cold"})])
def test_top_corners(arguments, corners):
    assert lock.top_corners(arguments) == corners


@pytest.mark.parametrize("arguments", [["--top-at"], ["tt"], ["--top", "tt"], ["--top-at", ""]])
def test_top_corners_refuse_other_arguments(arguments):
    with pytest.raises(lock.measure.MeasureError):
        lock.top_corners(arguments)


def test_start_state_has_the_sequence_done_and_the_detector_idle():
    state = lock.start_state(1.8)
    assert state["xpll.xsequencer.xpfd_release.a_1108_47"] == "1.8"
    assert state["xpll.xsequencer.xdiv_release.a_1108_47"] == "1.8"
    assert state["xpll.xsequencer.xpre.a_1108_47"] == "0"
    assert [state[f"xpll.xpfd.{node}"] for node in ("ra", "rb", "rc", "ru")] == ["1.8", "0", "1.8", "0"]
    assert [state[f"xpll.xpfd.{node}"] for node in ("fa", "fbl", "fc", "fu")] == ["1.8", "0", "1.8", "0"]


def slave(state, stage):
    return state[f"d.xstage{stage}.a_1108_47"] == "1.8"


def master(state, stage):
    return state[f"d.xstage{stage}.a_761_289"] == "1.8"


@pytest.mark.parametrize("value", [3, 12, 17])
def test_divider_state_holds_its_value(value):
    state = lock.divider_state("d", value, clock_high=False, vdd=1.8)
    assert [slave(state, stage) for stage in range(1, 6)] == [bool(value >> bit & 1) for bit in range(5)]


def test_divider_masters_follow_their_clocks():
    # value 3: stages 1 and 2 high, so stages 2 and 3 see a high clock and hold their outputs
    state = lock.divider_state("d", 3, clock_high=False, vdd=1.8)
    assert [master(state, stage) for stage in range(1, 6)] == [False, True, False, True, True]
    state = lock.divider_state("d", 3, clock_high=True, vdd=1.8)
    assert master(state, 1) is True


PUMP_TEXT = """
.subckt other a b
xm1 a b hidden 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt cp up dn out vdd vss
* a comment line names no net
xmp pu up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; switch
xmn out dn nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cpar pu vss 1f
rleak nd 0 1meg
.ends
"""


def test_inner_nodes_are_the_nets_that_are_not_ports():
    assert lock.inner_nodes(PUMP_TEXT, "cp") == ["nd", "pu"]


def test_inner_nodes_need_the_subcircuit():
    with pytest.raises(lock.measure.MeasureError):
        lock.inner_nodes(PUMP_TEXT, "pfd")


def test_inner_nodes_refuse_continuation_lines():
    with pytest.raises(lock.measure.MeasureError):
        lock.inner_nodes(PUMP_TEXT.replace("w=1 l=0.15\ncpar", "w=1\n+ l=0.15\ncpar"), "cp")


def offset_file(folder, stop):
    times = [0.0, lock.STATE_AT - 2e-9, lock.STATE_AT + 2e-9, stop]
    lines = ["time v(xpfd1.rs3) v(xcp1.nds)"]
    lines += [f"{time:.12g} {0.2 + index * 0.1:.6g} {0.8 - index * 0.1:.6g}" for index, time in enumerate(times)]
    (folder / "offset.txt").write_text("\n".join(lines) + "\n")


def test_inner_state_reads_the_copy_before_its_second_edge(tmp_path):
    offset_file(tmp_path, lock.OFFSET_STOP)
    state = lock.inner_state(tmp_path, {"pfd": ["rs3"], "cp": ["nds"]})
    assert state == {"xpll.xpfd.rs3": "0.350000", "xpll.xcp.nds": "0.650000"}


def test_inner_state_refuses_a_run_cut_short(tmp_path):
    offset_file(tmp_path, lock.OFFSET_STOP - 20e-9)
    with pytest.raises(lock.waves.WaveError):
        lock.inner_state(tmp_path, {"pfd": ["rs3"], "cp": ["nds"]})


def test_every_kit_cell_of_the_project_is_simulated_from_its_layout():
    config = tomllib.loads((netlist.ROOT / "signoff/cuypll.toml").read_text())
    extracted = {cell["name"].lower() for cell in config["cell"] if cell.get("parasitics") == "c"}
    sources = [*netlist.ROOT.glob("spice/*.spice"), *netlist.ROOT.glob("benches/*.sp"), *netlist.ROOT.glob("cuypll/*.py")]
    named = {name.lower() for path in sources for name in netlist.KIT_NAME.findall(path.read_text())}
    assert named and named <= extracted, sorted(named - extracted)
