pfd: pulse widths, gain and output skew of the phase-frequency detector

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

* release from reset while ref is low, except in the hold case
vrun runs 0 pwl(0 0 5n 0 5.2n {vdd})
rrun runs rst_b 50
vhold holds 0 0
rhold holds rst_hold 50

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

* pump switch gates and wire
cup_phase up_phase 0 15f
cupb_phase up_b_phase 0 15f
cdn_phase dn_phase 0 15f
cdnb_phase dn_b_phase 0 15f
cup_lag up_lag 0 15f
cupb_lag up_b_lag 0 15f
cdn_lag dn_lag 0 15f
cdnb_lag dn_b_lag 0 15f
cup_lead up_lead 0 15f
cupb_lead up_b_lead 0 15f
cdn_lead dn_lead 0 15f
cdnb_lead dn_b_lead 0 15f
cup_hold up_hold 0 15f
cupb_hold up_b_hold 0 15f
cdn_hold dn_hold 0 15f
cdnb_hold dn_b_hold 0 15f

.tran 5p 126n 0 50p

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd)
wrdata pfd.txt supply v(up_phase) v(up_b_phase) v(dn_phase) v(dn_b_phase) v(up_lag) v(up_b_lag) v(dn_lag) v(dn_b_lag) v(up_lead) v(up_b_lead) v(dn_lead) v(dn_b_lead) v(up_hold) v(up_b_hold) v(dn_hold) v(dn_b_hold)
.endc

.end
