from pathlib import Path

import pytest

from cuypll import bias_loops, probe

BIAS = (Path(__file__).resolve().parent.parent / "spice/bias.spice").read_text()

SMALL = """* small
.subckt pair in out vdd vss
mn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8
+ w=2 l=1 ; continued
xr1 mid vdd vss sky130_fd_pr__res_high_po_0p35 l=10
.ends
"""


def lines_of(text, device):
    return [line for line in text.splitlines() if line.split()[:1] == [device]]


def test_gate_of_the_follower_moves_to_the_cut():
    text, ports = probe.cut_copy(BIAS, "bias", "bias_cut", [("gc", [("xmnbc", "g")], "ctat_cut")])
    assert ports == ["en", "iref_cp", "iref_vco", "iref_pre", "bias_ok", "vdd", "vss", "ctat_cut", "gc"]
    assert text.splitlines()[0] == ".subckt bias_cut " + " ".join(ports)
    assert lines_of(text, "xmnbc")[0].split()[1:5] == ["pgc", "ctat_cut", "xc", "vss"]
    assert "; follower" in lines_of(text, "xmnbc")[0]
    assert lines_of(text, "xmnac")[0].split()[1:5] == ["gc", "xc", "vss", "vss"]
    assert sum(" gc " in f" {line} " for line in text.splitlines()) == sum(" gc " in f" {line} " for line in BIAS.splitlines())


def test_every_cut_of_the_bench_fits_the_bias_netlist():
    text, ports = probe.cut_copy(BIAS, "bias", "bias_cut", bias_loops.cuts())
    assert ports[7:] == ["ctat_cut", "gc", "ptat_cut", "ap", "ptat_share", "nb", "ctat_share"]
    moved = [line.split()[0] for line in text.splitlines()[1:] if " ptat_cut " in f" {line} "]
    assert moved == [f"xmn2p{unit}" for unit in "abcdefgh"] + ["xmdp"]
    assert lines_of(text, "xmn1p")[0].split()[1:3] == ["ap", "ap"]
    assert lines_of(text, "xmp3p")[0].split()[1] == "ptat_share"
    assert lines_of(text, "xmp3c")[0].split()[1] == "ctat_share"
    assert len(probe.subckt_body(text, "bias_cut")[1]) == len(probe.subckt_body(BIAS, "bias")[1])


def test_continuation_lines_and_node_numbers():
    text, ports = probe.cut_copy(SMALL, "pair", "pair_cut", [("mid", [("xmn2", "g"), ("xr1", "1")], "x")])
    assert ports == ["in", "out", "vdd", "vss", "x", "mid"]
    assert lines_of(text, "xmn2")[0].split()[:7] == ["xmn2", "out", "x", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=2"]
    assert lines_of(text, "xr1")[0].split()[1:3] == ["x", "vdd"]
    assert lines_of(text, "mn1")[0].split()[1] == "mid"


def test_terminal_nets_of_a_kicker():
    assert probe.terminal_nets(BIAS, "bias", "xmsp") == {"d": "pgp", "g": "stp", "s": "ap", "b": "vss"}
    with pytest.raises(probe.ProbeError, match="no device"):
        probe.terminal_nets(BIAS, "bias", "xmissing")


@pytest.mark.parametrize("text, cuts, message", [
    (BIAS, [("gc", [("xmnbq", "g")], "cut")], "no device xmnbq"),
    (BIAS, [("gc", [("xmnac", "g")], "cut")], "on xc, not on gc"),
    (BIAS, [("gc", [("xmnbc", "q")], "cut")], "unknown terminal"),
    (BIAS, [("sp", [("xrp", "g")], "cut")], "not a kit MOSFET"),
    (BIAS, [("sp", [("xrp", "7")], "cut")], "has no node 7"),
    (BIAS, [("gc", [("xmnbc", "g")], "xc")], "already a net"),
    (BIAS, [("vdd", [("xmp1p", "s")], "cut")], "is a port"),
    (BIAS, [("gc", [], "cut")], "moves no terminal"),
    (BIAS.replace(".subckt bias ", ".subckt biasx "), [("gc", [("xmnbc", "g")], "cut")], "no .subckt bias"),
    (BIAS.replace(".ends", ""), [("gc", [("xmnbc", "g")], "cut")], "has no .ends"),
    (BIAS + BIAS, [("gc", [("xmnbc", "g")], "cut")], "defined 2 times"),
    (BIAS.replace(".ends", "xmnbc a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends"), [("gc", [("xmnbc", "g")], "cut")],
     "appears 2 times"),
    (BIAS[: BIAS.index("xmnbc") + 12], [("gc", [("xmnbc", "g")], "cut")], "has no .ends"),
    ("", [("gc", [("xmnbc", "g")], "cut")], "no .subckt bias"),
])
def test_garbled_netlists_and_wrong_cuts_fail(text, cuts, message):
    with pytest.raises(probe.ProbeError, match=message):
        probe.cut_copy(text, "bias", "bias_cut", cuts)
