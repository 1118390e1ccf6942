charge per reference period of the detector and pump with ref and fb in phase

vsup vdd 0 {vdd}
xbias vdd iref iref_vco iref_pre bias_ok vdd 0 bias
xload_vco iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_pre iref_pre iref_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ref and fb together, 200 ps edges through 50 ohm
vref ref_source 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rref ref_source ref 50
vfb fb_source 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rfb fb_source fb 50

xpfd ref fb vdd up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b iref vdd vctrl vc1 vdd 0 cp
vcontrol control 0 0.8
rcontrol control vctrl 1
cvc1 vc1 0 1p

cw_ref ref 0 5f
cw_fb fb 0 5f
cw_iref iref 0 5f
cw_vctrl vctrl 0 5f
cw_up up 0 5f
cw_up_b up_b 0 5f
cw_dn dn 0 5f
cw_dn_b dn_b 0 5f

.tran 10p 320n 0 50p
.control
run
meas tran charge integ i(vcontrol) from=210n to=310n
let offset = charge / 32e-6
let offset_ps = offset * 1e12
let charge_fc = charge * 1e15
echo "charge_fc = $&charge_fc"
echo "offset_ps = $&offset_ps"
.endc
.end
