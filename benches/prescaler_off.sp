prescaler power-down with its input still running

.param fin = 640e6
.param period = {1 / fin}

* supplies, the prescaler on its own
vsup vdd 0 {vdd}
vpre vdd_pre 0 {vdd}

* en falls at 3 ns
ven en_src 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
ren en_src en 50

* five clock pulses through 50 ohm, then the clock rests high and the stage holds osc low,
* as the vco holds its own osc while disabled
vclk clk_src 0 pulse({vdd} 0 0.5n 50p 50p {period / 2 - 50p} {period} 5)
rclk clk_src clk 50

* starved stage as in the prescaler bench
ibias vbp 0 dc {fin / 3.2e12}
xmpsum vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6
xmpcopy vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6
xmnsum vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78
xmps p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6
xmpi osc clk p1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78
xmni osc clk n1 0 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmns n1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78

xpre osc en d2 d2_b vdd_pre 0 prescaler

* the divider's first two stages, as in the prescaler bench
xstage1 d2 q1_b vdd 0 0 vdd vdd q1 q1_b sky130_fd_sc_hd__dfrbp_1
xstage2 q1 q2_b vdd 0 0 vdd vdd q2 q2_b sky130_fd_sc_hd__dfrbp_1

* port wires
cw_osc osc 0 5f
cw_en en 0 5f
cw_d2 d2 0 5f
cw_d2_b d2_b 0 5f

.tran 5p 11.5n 0 20p

.control
run
meas tran idle avg i(vpre) from=9.5n to=11.5n
let idle_na = -idle * 1e9
echo "idle_na = $&idle_na"
meas tran out_peak max v(d2) from=5n to=11.5n
let out_mv = out_peak * 1e3
echo "out_mv = $&out_mv"
.endc

.end
