.subckt div32 in rst_b fb vdd vss

* ripple of toggle stages, each clocked by the previous true output
xstage1 in q1_b rst_b vss vss vdd vdd q1 q1_b sky130_fd_sc_hd__dfrbp_1
xstage2 q1 q2_b rst_b vss vss vdd vdd q2 q2_b sky130_fd_sc_hd__dfrbp_1
xstage3 q2 q3_b rst_b vss vss vdd vdd q3 q3_b sky130_fd_sc_hd__dfrbp_1
xstage4 q3 q4_b rst_b vss vss vdd vdd q4 q4_b sky130_fd_sc_hd__dfrbp_1
xstage5 q4 q5_b rst_b vss vss vdd vdd fb q5_b sky130_fd_sc_hd__dfrbp_1

.ends
