.subckt cuypll vdd vss ref_in en clk_out lock

* analog loop
xloop vdd vss ref_in en clk_out d2 fb rst_div_b cuypll_loop

* The gate netlist has no clock tree, and its 19 clock pins would add about 35 fF to d2. One clkbuf_2
* drives them, so d2 carries about 2 fF more than in the loop benches, under its 5 fF wire load.
xclock d2 vss vss vdd vdd d2_lockdet sky130_fd_sc_hd__clkbuf_2

* lock detector, held in reset with the dividers
xlockdet d2_lockdet ref_in fb rst_div_b lock vdd vss lockdet

* wire loads
cw_d2_lockdet d2_lockdet vss 5f
cw_lock lock vss 5f
.ends
