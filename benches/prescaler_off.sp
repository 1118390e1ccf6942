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
ibias vbp 0 dc {fin / 5.3e12}
xmpsum vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpcopy vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnsum vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmps p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpi osc clk p1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmni osc clk n1 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmns n1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

xpre osc en d2 d2_b vdd_pre 0 prescaler
xdiv d2 vdd fb vdd 0 div32

.include ../spice/div32.spice

* port wires
cw_osc osc 0 5f
cw_en en 0 5f
cw_d2 d2 0 5f
cw_d2_b d2_b 0 5f
cw_fb fb 0 5f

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
