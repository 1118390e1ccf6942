sequence: order of pre, rst_b and rst_div_b after enable, at power-up and at disable

vsupply vdd 0 {vdd}

vref refs 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rref refs ref 50

* case a: en mid-period, bias_ok from the bias, en low again at 1010 ns
ven ens 0 pwl(0 0 145n 0 145.2n {vdd} 1010n {vdd} 1010.2n 0)
ren ens en 50
xbias en iref_cp iref_vco iref_pre bias_ok vdd 0 bias
xload_cp iref_cp vdd load
xload_vco iref_vco vdd load
vsense_pre iref_pre_blk iref_pre 0
xenable en bias_ok ref rst_b rst_div_b pre vdd 0 sequencer

* case b: supply ramp from 0 with en tied high, bias_ok from a bias on the same supply
vramp vramp 0 pwl(0 0 200n {vdd})
rramp vramp vdd_ramp 1
ven_ramp ens_ramp 0 pwl(0 0 200n {vdd})
ren_ramp ens_ramp en_ramp 50
xbias_ramp en_ramp iref_cp_ramp iref_vco_ramp iref_pre_ramp bias_ok_ramp vdd_ramp 0 bias
xload_cp_ramp iref_cp_ramp vdd_ramp load
xload_vco_ramp iref_vco_ramp vdd_ramp load
vsense_pre_ramp iref_pre_blk_ramp iref_pre_ramp 0

.subckt load iout vdd
xm iout iout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
xramp en_ramp bias_ok_ramp ref rst_b_ramp rst_div_b_ramp pre_ramp vdd_ramp 0 sequencer

* wire on the inputs
cwref ref 0 5f
cwen en 0 5f
cwok bias_ok 0 5f
cwen_ramp en_ramp 0 5f
cwok_ramp bias_ok_ramp 0 5f

* the blocks that the sequencer drives, with 5 fF of wire on each net
xpfd ref 0 rst_b up up_b dn dn_b vdd 0 pfd
xdiv 0 rst_div_b fb vdd 0 div32
xpre iref_pre_blk pre pre_vctrl pre_vc1 vdd 0 precharge
cpre_vctrl pre_vctrl 0 2.3p
cpre_vc1 pre_vc1 0 67p
xpfd_ramp ref 0 rst_b_ramp up_ramp up_b_ramp dn_ramp dn_b_ramp vdd_ramp 0 pfd
xdiv_ramp 0 rst_div_b_ramp fb_ramp vdd_ramp 0 div32
xpre_ramp iref_pre_blk_ramp pre_ramp pre_vctrl_ramp pre_vc1_ramp vdd_ramp 0 precharge
cpre_vctrl_ramp pre_vctrl_ramp 0 2.3p
cpre_vc1_ramp pre_vc1_ramp 0 67p
cwpre pre 0 5f
cwrst rst_b 0 5f
cwdiv rst_div_b 0 5f
cwpre_ramp pre_ramp 0 5f
cwrst_ramp rst_b_ramp 0 5f
cwdiv_ramp rst_div_b_ramp 0 5f

.tran 200p 1100n

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)
wrdata sequence.txt supply v(ref) v(en) v(bias_ok) v(pre) v(rst_b) v(rst_div_b) v(en_ramp) v(bias_ok_ramp) v(pre_ramp) v(rst_b_ramp) v(rst_div_b_ramp)
.endc

.end
