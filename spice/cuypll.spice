.subckt cuypll_loop vdd vss ref_in en clk_out d2 fb rst_div_b

* bias and start-up
xbias en iref_cp iref_vco iref_pre bias_ok vdd vss bias
xsequencer en bias_ok ref_in rst_b rst_div_b pre vdd vss sequencer

* phase detector, pump and filter
xpfd ref_in fb rst_b up up_b dn dn_b vdd vss pfd
xcp up up_b dn dn_b iref_cp en vctrl vc1 vdd vss cp
xprecharge iref_pre pre vctrl vc1 vdd vss precharge
xlpf vctrl vc1 vss lpf

* oscillator and divider
xvco vctrl iref_vco en rst_b osc clk_out vdd vss vco
xprescaler osc en d2 d2_b vdd vss prescaler
xdiv32 d2 rst_div_b fb vdd vss div32

* wire loads between blocks
cw_ref_in ref_in vss 5f
cw_en en vss 5f
cw_iref_cp iref_cp vss 5f
cw_iref_vco iref_vco vss 5f
cw_iref_pre iref_pre vss 5f
cw_bias_ok bias_ok vss 5f
cw_rst_b rst_b vss 5f
cw_rst_div_b rst_div_b vss 5f
cw_pre pre vss 5f
cw_up up vss 5f
cw_up_b up_b vss 5f
cw_dn dn vss 5f
cw_dn_b dn_b vss 5f
cw_vctrl vctrl vss 5f
cw_vc1 vc1 vss 5f
cw_osc osc vss 5f
cw_clk_out clk_out vss 5f
cw_d2 d2 vss 5f
cw_d2_b d2_b vss 5f
cw_fb fb vss 5f
.ends
