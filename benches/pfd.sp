pfd: pulse widths, gain, output skew and reset of the phase-frequency detector, loaded by the pump

vsupply vdd 0 {vdd}

* reference and feedback edges
vref refs 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rref refs ref 50
vphase fbs_phase 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rphase fbs_phase fb_phase 50
vlag fbs_lag 0 pulse(0 {vdd} 21n 200p 200p 49.8n 100n)
rlag fbs_lag fb_lag 50
vlead fbs_lead 0 pulse(0 {vdd} 19n 200p 200p 49.8n 100n)
rlead fbs_lead fb_lead 50

* release from reset while ref is low
* The hold case starts with both of its latches set and stays in reset through the first reference
* edge, then is released on the falling edge at 70 ns, as the sequencer does.
vrun runs 0 pwl(0 0 5n 0 5.2n {vdd})
rrun runs rst_b 50
vhold holds 0 pwl(0 0 70.2n 0 70.4n {vdd})
rhold holds rst_hold 50
.ic v(xhold.ru)={vdd} v(xhold.rb)=0 v(xhold.rc)={vdd} v(xhold.fu)={vdd} v(xhold.fbl)=0 v(xhold.fc)={vdd}

xphase ref fb_phase rst_b up_phase up_b_phase dn_phase dn_b_phase vdd 0 pfd
xlag ref fb_lag rst_b up_lag up_b_lag dn_lag dn_b_lag vdd 0 pfd
xlead ref fb_lead rst_b up_lead up_b_lead dn_lead dn_b_lead vdd 0 pfd
xhold ref fb_phase rst_hold up_hold up_b_hold dn_hold dn_b_hold vdd 0 pfd

* wire on the inputs
cwref ref 0 5f
cwrst rst_b 0 5f
cwhold rst_hold 0 5f
cwphase fb_phase 0 5f
cwlag fb_lag 0 5f
cwlead fb_lead 0 5f

* each detector drives a pump, held at 0.8 V, with its bias
xbias_run vdd iref_phase iref_lag iref_lead ok_run vdd 0 bias
xbias_hold vdd iref_hold iref_idle_vco iref_idle_pre ok_hold vdd 0 bias
xidle_vco iref_idle_vco iref_idle_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xidle_pre iref_idle_pre iref_idle_pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcontrol control 0 0.8
xcp_phase up_phase up_b_phase dn_phase dn_b_phase iref_phase vdd vctrl_phase vc1_phase vdd 0 cp
xcp_lag up_lag up_b_lag dn_lag dn_b_lag iref_lag vdd vctrl_lag vc1_lag vdd 0 cp
xcp_lead up_lead up_b_lead dn_lead dn_b_lead iref_lead vdd vctrl_lead vc1_lead vdd 0 cp
xcp_hold up_hold up_b_hold dn_hold dn_b_hold iref_hold vdd vctrl_hold vc1_hold vdd 0 cp
rcontrol_phase control vctrl_phase 1
rcontrol_lag control vctrl_lag 1
rcontrol_lead control vctrl_lead 1
rcontrol_hold control vctrl_hold 1
cvc1_phase vc1_phase 0 1p
cvc1_lag vc1_lag 0 1p
cvc1_lead vc1_lead 0 1p
cvc1_hold vc1_hold 0 1p

* wire between detector and pump
cup_phase up_phase 0 5f
cupb_phase up_b_phase 0 5f
cdn_phase dn_phase 0 5f
cdnb_phase dn_b_phase 0 5f
cup_lag up_lag 0 5f
cupb_lag up_b_lag 0 5f
cdn_lag dn_lag 0 5f
cdnb_lag dn_b_lag 0 5f
cup_lead up_lead 0 5f
cupb_lead up_b_lead 0 5f
cdn_lead dn_lead 0 5f
cdnb_lead dn_b_lead 0 5f
cup_hold up_hold 0 5f
cupb_hold up_b_hold 0 5f
cdn_hold dn_hold 0 5f
cdnb_hold dn_b_hold 0 5f
ciref_phase iref_phase 0 5f
ciref_lag iref_lag 0 5f
ciref_lead iref_lead 0 5f
ciref_hold iref_hold 0 5f

* keeps the operating point off the bias's zero-current solution
.nodeset v(xbias_run.pgp)={vdd-0.7} v(xbias_run.pgc)={vdd-0.75} v(xbias_run.ap)=0.6 v(xbias_run.xc)=0.58
+ v(xbias_run.gc)=1.3 v(xbias_run.nb)=0.75
.nodeset v(xbias_hold.pgp)={vdd-0.7} v(xbias_hold.pgc)={vdd-0.75} v(xbias_hold.ap)=0.6 v(xbias_hold.xc)=0.58
+ v(xbias_hold.gc)=1.3 v(xbias_hold.nb)=0.75

.tran 5p 126n 0 50p

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)
wrdata pfd.txt supply v(up_phase) v(up_b_phase) v(dn_phase) v(dn_b_phase) v(up_lag) v(up_b_lag) v(dn_lag) v(dn_b_lag) v(up_lead) v(up_b_lead) v(dn_lead) v(dn_b_lead) v(up_hold) v(up_b_hold) v(dn_hold) v(dn_b_hold)
.endc

.end
