cuypll acquisition from enable with a discharged filter

.include "$ROOT/spice/cuypll.spice"

vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 95n 200p 200p 49.8n 100n)
rref ref_source ref_in 50
ven en_source 0 pwl(0 0 50n 0 50.2n {vdd})
ren en_source en 50

xpll vdd 0 ref_in en clk_out d2 fb rst_div_b cuypll_loop
cload clk_out 0 100f

.ic v(xpll.vctrl)=0 v(xpll.vc1)=0

* Lock is judged on reference-period averages, so a 30 ps step limit is enough here: no period
* figure is read. Free steps would move the ring's frequency by 0.2% or more. The run ends 1.5 us
* after lock, which the lock-time measurement needs to show that lock holds, and after the lock
* detector has had 16 good reference periods from there. d2, fb and rst_div_b are kept for the
* lock detector's gates, which the post script runs on them.
.option reltol=1e-3 klu
.tran 30p 4.3u

.control
set wr_singlescale
set wr_vecnames
save v(clk_out) v(ref_in) v(en) v(xpll.vctrl) v(d2) v(fb) v(rst_div_b)
run
wrdata acquire.txt v(clk_out) v(ref_in) v(en) v(xpll.vctrl) v(d2) v(fb) v(rst_div_b)
.endc
.end
