charge per reference period of the detector and pump with ref and fb in phase, and the up current

vsup vdd 0 {vdd}
xbias vdd iref iref_vco iref_pre bias_ok vdd 0 bias
xload_vco iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_pre iref_pre iref_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ref and fb together for three periods, 200 ps edges through 50 ohm
* fb then misses its fourth edge, so up stays on from 320 ns and shows the up current
vref ref_source 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rref ref_source ref 50
vfb fb_source 0 pwl(0 0 20n 0 20.2n {vdd} 70n {vdd} 70.2n 0 120n 0 120.2n {vdd} 170n {vdd} 170.2n 0
+ 220n 0 220.2n {vdd} 270n {vdd} 270.2n 0)
rfb fb_source fb 50

* released while ref is low, as the sequencer does
vrun run_source 0 pwl(0 0 5n 0 5.2n {vdd})
rrun run_source rst_b 50

xpfd ref fb rst_b up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b iref vdd vctrl vc1 vdd 0 cp
vcontrol control 0 0.8
rcontrol control vctrl 1
cvc1 vc1 0 1p

cw_ref ref 0 5f
cw_fb fb 0 5f
cw_rst_b rst_b 0 5f
cw_iref iref 0 5f
cw_vctrl vctrl 0 5f
cw_up up 0 5f
cw_up_b up_b 0 5f
cw_dn dn 0 5f
cw_dn_b dn_b 0 5f

* The bias has a zero-current solution, and the pump's own bias loop does not converge from 0 V,
* so the operating point starts near the running state. The values follow the supply.
.nodeset v(xbias.pgp)={vdd-0.8} v(xbias.pgc)={vdd-0.85} v(xbias.ap)=0.63 v(xbias.xc)=0.62 v(xbias.gc)=1.4
+ v(xbias.nb)=0.77 v(iref)={vdd-0.8} v(xcp.pcas)={vdd-1.1} v(xcp.ncas)=0.95 v(xcp.nb)=0.69

.control
set wr_singlescale
set wr_vecnames
save i(vcontrol)

* control voltages across the lock window of the tuning law
foreach point 0.6 0.7 0.8 0.9 1.0
  alter vcontrol dc=$point
  tran 10p 390n 0 50p
  wrdata cp_offset_{$point}.txt i(vcontrol)
end
.endc
.end
