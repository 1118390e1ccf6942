* Functional models of the sky130_fd_sc_hd cells that the lock detector maps onto, as XSPICE digital
* primitives, so that the gate-level netlist runs inside ngspice's own event-driven simulator, which
* can abandon a time step as the analog solver does. Each is named lockdet_cell_ and the cell's
* suffix, so that it never takes the place of the kit's transistor-level cells in the same deck. Port
* order follows the pins in the kit's Liberty. Registers and latches take 300 ps from clock to
* output and gates 1 ps, so that no register takes a value launched on its own clock edge. Node
* names are not case sensitive, so inner nodes are named first and second, never after a port (x
* would be port X).

.model lockdet_dff d_dff(clk_delay=300p set_delay=300p reset_delay=300p rise_delay=1p fall_delay=1p ic=0)
.model lockdet_latch d_dlatch(data_delay=300p enable_delay=300p set_delay=300p reset_delay=300p rise_delay=1p fall_delay=1p ic=0)
.model lockdet_and d_and(rise_delay=1p fall_delay=1p)
.model lockdet_nand d_nand(rise_delay=1p fall_delay=1p)
.model lockdet_or d_or(rise_delay=1p fall_delay=1p)
.model lockdet_nor d_nor(rise_delay=1p fall_delay=1p)
.model lockdet_inv d_inverter(rise_delay=1p fall_delay=1p)
.model lockdet_high d_pullup
.model lockdet_low d_pulldown

.subckt lockdet_cell_dfxtp_1 CLK D Q
aff D CLK null null Q null lockdet_dff
.ends

.subckt lockdet_cell_dfrtp_1 CLK D Q RESET_B
aff D CLK null ~RESET_B Q null lockdet_dff
.ends

.subckt lockdet_cell_dfstp_1 CLK D Q SET_B
aff D CLK ~SET_B null Q null lockdet_dff
.ends

.subckt lockdet_cell_dlxtp_1 D GATE Q
alatch D GATE null null Q null lockdet_latch
.ends

.subckt lockdet_cell_a211oi_1 A1 A2 B1 C1 Y
aand [A1 A2] first lockdet_and
anor [first B1 C1] Y lockdet_nor
.ends

.subckt lockdet_cell_a21o_1 A1 A2 B1 X
aand [A1 A2] first lockdet_and
aor [first B1] X lockdet_or
.ends

.subckt lockdet_cell_a21oi_1 A1 A2 B1 Y
aand [A1 A2] first lockdet_and
anor [first B1] Y lockdet_nor
.ends

.subckt lockdet_cell_a22o_1 A1 A2 B1 B2 X
aanda [A1 A2] first lockdet_and
aandb [B1 B2] second lockdet_and
aor [first second] X lockdet_or
.ends

.subckt lockdet_cell_and2_0 A B X
aand [A B] X lockdet_and
.ends

.subckt lockdet_cell_and3_1 A B C X
aand [A B C] X lockdet_and
.ends

.subckt lockdet_cell_clkinv_1 A Y
ainv A Y lockdet_inv
.ends

.subckt lockdet_cell_conb_1 HI LO
ahigh HI lockdet_high
alow LO lockdet_low
.ends

.subckt lockdet_cell_mux2i_1 A0 A1 S Y
aand0 [A0 ~S] first lockdet_and
aand1 [A1 S] second lockdet_and
anor [first second] Y lockdet_nor
.ends

.subckt lockdet_cell_nand3_1 A B C Y
anand [A B C] Y lockdet_nand
.ends

.subckt lockdet_cell_nand3b_1 A_N B C Y
anand [~A_N B C] Y lockdet_nand
.ends

.subckt lockdet_cell_nor2_1 A B Y
anor [A B] Y lockdet_nor
.ends

.subckt lockdet_cell_nor2b_1 A B_N Y
anor [A ~B_N] Y lockdet_nor
.ends

.subckt lockdet_cell_nor3_1 A B C Y
anor [A B C] Y lockdet_nor
.ends

.subckt lockdet_cell_nor3b_1 A B C_N Y
anor [A B ~C_N] Y lockdet_nor
.ends

.subckt lockdet_cell_o22ai_1 A1 A2 B1 B2 Y
aora [A1 A2] first lockdet_or
aorb [B1 B2] second lockdet_or
anand [first second] Y lockdet_nand
.ends
