import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

from cuypll import gates

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
GATE_MODELS = {"lockdet_and": all, "lockdet_or": any, "lockdet_nand": lambda bits: not all(bits),
               "lockdet_nor": lambda bits: not any(bits), "lockdet_inv": lambda bits: not bits[0]}
REGISTERS = {"dfxtp_1", "dfrtp_1", "dfstp_1", "dlxtp_1", "conb_1"}


def models():
    """Each combinational cell model as (ports, [(inputs, output, model)]) from the cells file."""
    found = {}
    for block in re.findall(r"^\.subckt lockdet_cell_(\S+) ([^\n]*)\n(.*?)^\.ends", gates.CELLS.read_text(), re.M | re.S):
        name, ports, body = block
        parts = []
        for line in body.splitlines():
            match = re.fullmatch(r"a\w+ (?:\[([^\]]*)\]|(\S+)) (\S+) (\S+)", line.strip())
            if match:
                inputs = (match.group(1) or match.group(2)).split()
                parts.append((inputs, match.group(3), match.group(4)))
        found[name] = (ports.split(), parts)
    return found


def evaluate(parts, values):
    values = dict(values)
    for inputs, output, model in parts:
        bits = [not values[name[1:]] if name.startswith("~") else values[name] for name in inputs]
        values[output] = bool(GATE_MODELS[model](bits))
    return values


def liberty_function(cell, pin):
    text = LIBERTY.read_text()
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    body = text[start:text.find("\n    cell (", start + 10)]
    match = re.search(rf'pin \("{pin}"\) \{{(?:(?!pin \().)*?function : "([^"]*)"', body, re.S)
    return match.group(1).replace("!", " not ").replace("&", " and ").replace("|", " or ")


@pytest.mark.parametrize("cell", sorted(set(models()) - REGISTERS))
def test_cell_model_matches_the_liberty_function(cell):
    ports, parts = models()[cell]
    output = ports[-1]
    function = liberty_function(cell, output)
    for bits in itertools.product([False, True], repeat=len(ports) - 1):
        values = dict(zip(ports[:-1], bits))
        assert evaluate(parts, values)[output] == eval(function, {}, values), (cell, values)


NETLIST = """module lockdet(d2, ref_in, fb, rst_b, lock);
  input d2;
  wire d2;
  input ref_in;
  input fb;
  input rst_b;
  output lock;
  wire [1:0] stage;
  wire late;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(d2),
    .D(ref_in),
    .Q(stage[0]),
    .RESET_B(rst_b)
  );
  sky130_fd_sc_hd__nor2b_1 _2_ (
    .A(fb),
    .B_N(stage[0]),
    .Y(late)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(stage[1])
  );
  assign lock = late;
endmodule
"""


def test_convert_orders_pins_and_joins_assigned_nets():
    lines = gates.convert(NETLIST).splitlines()
    assert lines[0] == ".subckt lockdet_logic d2 ref_in fb rst_b late"
    assert lines[1] == "x0 d2 ref_in stage_0 rst_b lockdet_cell_dfrtp_1"
    assert lines[2] == "x1 fb stage_0 late lockdet_cell_nor2b_1"
    assert lines[3] == "x2 stage_1 open_2_lo lockdet_cell_conb_1"
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("change", [
    ("sky130_fd_sc_hd__nor2b_1", "sky130_fd_sc_hd__xor3_4"),
    (".B_N(stage[0])", ".C(stage[0])"),
    ("assign lock = late;", "always @(posedge d2) lock <= late;"),
    ("endmodule", "endmodule\nmodule extra(a);\nendmodule"),
    (".A(fb)", ".A(fb + 1)"),
])
def test_convert_refuses_what_it_cannot_map(change):
    with pytest.raises(gates.GateError):
        gates.convert(NETLIST.replace(*change))


LOGIC = gates.ROOT / "build/lockdet/lockdet_logic.spice"


def test_gates_in_ngspice_lock_and_unlock(tmp_path):
    """fb 300 ps ahead of ref: lock after 16 reference edges and the detector's pipeline; fb 6.3 ns ahead from
    2.5 us, four VCO periods and outside the window: lock falls at the first such edge."""
    deck = f"""lock detector gates
vsup vdd 0 1.8
vd2 d2 0 pulse(0 1.8 0 50p 50p 1.5125n 3.125n)
vref ref 0 pulse(0 1.8 20.9n 100p 100p 50n 100n)
vnear near 0 pulse(0 1.8 20.6n 100p 100p 50n 100n)
vfar far 0 pulse(0 1.8 14.6n 100p 100p 50n 100n)
bfb fb 0 v = time < 2.5u ? v(near) : v(far)
vrst rst_b 0 pwl(0 0 50n 0 50.1n 1.8)
xdet d2 ref fb rst_b lock vdd 0 lockdet
cw_lock lock 0 5f
.include {gates.ROOT / 'spice/lockdet.spice'}
.include {LOGIC}
.control
tran 10p 2.7u
meas tran rise when v(lock)=0.9 rise=1
meas tran fall when v(lock)=0.9 fall=1
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(rise|fall)\s*=\s*(\S+)", result.stdout, re.M))
    assert float(found["rise"]) == pytest.approx(1.641e-6, abs=5e-9)
    assert float(found["fall"]) == pytest.approx(2.541e-6, abs=5e-9)
