.subckt sequencer en bias_ok ref rst_b rst_div_b pre vdd vss

* run only with en and bias_ok
xrun_b en bias_ok vss vss vdd vdd run_b sky130_fd_sc_hd__nand2_1 ; smallest drive, two gates
xrun run_b vss vss vdd vdd run sky130_fd_sc_hd__inv_1 ; smallest drive, eight resets and one input change once per enable

* pre rises on the first rising ref edge after run, not at run itself, so that it lasts exactly four periods
xcount1 ref run run vss vss vdd vdd count1 sky130_fd_sc_hd__dfrtp_1 ; smallest drive, ref is slow
xcount2 ref count1 run vss vss vdd vdd count2 sky130_fd_sc_hd__dfrtp_1 ; smallest drive, ref is slow
xcount3 ref count2 run vss vss vdd vdd count3 sky130_fd_sc_hd__dfrtp_1 ; smallest drive, ref is slow
xcount4 ref count3 run vss vss vdd vdd count4 sky130_fd_sc_hd__dfrtp_1 ; smallest drive, ref is slow
xcount5 ref count4 run vss vss vdd vdd count5 sky130_fd_sc_hd__dfrtp_1 ; smallest drive, ref is slow

* pre comes straight from a flip-flop so that both of its edges have the same clock-to-q delay
xpre_next count4 run_b vss vss vdd vdd pre_next sky130_fd_sc_hd__nor2_1 ; smallest drive, one flip-flop input
xpre ref pre_next run vss vss vdd vdd pre sky130_fd_sc_hd__dfrtp_1 ; smallest drive, precharge switch and wire

* pfd release on the falling edge, dividers on the next rising edge
xpfd_release ref count5 run vss vss vdd vdd rst_b sky130_fd_sc_hd__dfrtn_1 ; smallest drive, pfd reset gate and wire
xdiv_release ref rst_b run vss vss vdd vdd rst_div_b sky130_fd_sc_hd__dfrtp_1 ; smallest drive, five divider resets and wire

.ends
