prescaler divide range from a starved ring stage

.param period = {1 / fin}
* 10 input periods to settle and 40 counted, and the divider's first stage checked up to the 48th;
* 54 periods leave margin
.param tstop = {2n + 54 * period}

* supply and enable
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 50

* clock at fin through 50 ohm with 50 ps edges
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p {period / 2 - 50p} {period})
rclk clk_src clk 50

* starving current scaled to fin, about 200 uA at 640 MHz as in the ring
ibias vbp 0 dc {fin / 3.2e12}
xmpsum vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6
xmpcopy vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6
xmnsum vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78

* two ring stages, then the prescaler and the next ring stage on the same node
xmps1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6
xmpi1 stage1 clk p1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78
xmni1 stage1 clk n1 0 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmns1 n1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78
xmps2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6
xmpi2 osc stage1 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78
xmni2 osc stage1 n2 0 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmns2 n2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78
xmps3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6
xmpi3 stage3 osc p3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78
xmni3 stage3 osc n3 0 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xmns3 n3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78
cw_stage1 stage1 0 3f
cw_stage3 stage3 0 3f

xpre osc en d2 d2_b vdd 0 prescaler

* the divider's first two stages, as in div32: the first is the prescaler's load and is checked, the
* second loads the first; the later stages do not reach the prescaler
xstage1 d2 q1_b rst_b 0 0 vdd vdd q1 q1_b sky130_fd_sc_hd__dfrbp_1
xstage2 q1 q2_b rst_b 0 0 vdd vdd q2 q2_b sky130_fd_sc_hd__dfrbp_1

* divider reset released after 1 ns
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_src rst_b 50

* port wires
cw_osc osc 0 5f
cw_d2 d2 0 5f
cw_d2_b d2_b 0 5f

* the figures are edge counts and the lowest level of the ratioed nodes, so a 40 ps step limit
* (20 points in a 1.2 GHz period) is enough
.tran 10p {tstop} 0 40p

.control
set wr_singlescale
set wr_vecnames
run
wrdata prescaler v(osc) v(d2) v(vdd) v(xpre.master) v(xpre.master_b) v(xpre.slave) v(xpre.slave_b) v(q1)
.endc

.end
