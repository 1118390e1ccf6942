cuypll acquisition from enable with a discharged filter

.include "$ROOT/spice/cuypll.spice"

vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 95n 200p 200p 49.8n 100n)
rref ref_source ref_in 50
ven en_source 0 pwl(0 0 50n 0 50.2n {vdd})
ren en_source en 50

xpll vdd 0 ref_in en clk_out cuypll
cload clk_out 0 100f

.ic v(xpll.vctrl)=0 v(xpll.vc1)=0

* The step limit and tolerances are those of the lock bench, which hold the ring's period to
* 0.5 ps. Free steps would let the ring's frequency move by 0.2% with the step.
.option reltol=1e-3 klu
.tran 15p 4u

.control
set wr_singlescale
set wr_vecnames
save v(clk_out) v(ref_in) v(en) v(xpll.vctrl)
run
wrdata acquire.txt v(clk_out) v(ref_in) v(en) v(xpll.vctrl)
.endc
.end
