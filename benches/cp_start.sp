charge pump current after en rises from power-down

vsup vdd 0 {vdd}
ven en_source 0 pwl(0 0 50n 0 50.2n {vdd})
ren en_source en 50
xbias en iref iref_vco iref_pre bias_ok vdd 0 bias
xload_vco iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_pre iref_pre iref_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* up for 100 ns, then dn for 100 ns, through 50 ohm
vup up_source 0 pwl(0 0 600n 0 600.2n {vdd} 700n {vdd} 700.2n 0)
vupb up_b_source 0 pwl(0 {vdd} 600n {vdd} 600.2n 0 700n 0 700.2n {vdd})
vdn dn_source 0 pwl(0 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0)
vdnb dn_b_source 0 pwl(0 {vdd} 800n {vdd} 800.2n 0 900n 0 900.2n {vdd})
rup up_source up 50
rupb up_b_source up_b 50
rdn dn_source dn 50
rdnb dn_b_source dn_b 50

xcp up up_b dn dn_b iref en vctrl vc1 vdd 0 cp
cvc1 vc1 0 1p
vcontrol control 0 0.8
rcontrol control vctrl 1

cw_iref iref 0 5f
cw_vctrl vctrl 0 5f
cw_up up 0 5f
cw_up_b up_b 0 5f
cw_dn dn 0 5f
cw_dn_b dn_b 0 5f

.tran 0.5n 1u
.control
run
meas tran up_current avg i(vcontrol) from=650n to=690n
meas tran down_current avg i(vcontrol) from=850n to=890n
let up_ua = up_current * 1e6
let dn_ua = -down_current * 1e6
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
.endc
.end
