.subckt vco vctrl iref en rst_b osc clk_out vdd vss

* reference diode and floor bias
mpref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, sets the 20 uA mirror reference
mpfloor nbias iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy of iref into the nmos diode
mnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, reference for floor and clamp
mnfloor vbp nbias_f vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; 4.25x iref, floor near 375 MHz at tt and above the prescaler range at every corner

* floor and clamp bias filter, 746 kOhm and 4.1 pF, corner near 50 kHz
* The bias block and the nbias diode made about 85% of the control path's noise. The bypass shorts
* the resistor from enable until the loop is released, so that nbias_f has settled by then.
xrfilt1 nbias nf1 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt2 nf1 nf2 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt3 nf2 nf3 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt4 nf3 nf4 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt5 nf4 nf5 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt6 nf5 nf6 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt7 nf6 nf7 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt8 nf7 nf8 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt9 nf8 nf9 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt10 nf9 nf10 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt11 nf10 nf11 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt12 nf11 nf12 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt13 nf12 nf13 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt14 nf13 nf14 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt15 nf14 nf15 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt16 nf15 nf16 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt17 nf16 nf17 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt18 nf17 nf18 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt19 nf18 nf19 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt20 nf19 nf20 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt21 nf20 nf21 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt22 nf21 nf22 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt23 nf22 nf23 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt24 nf23 nf24 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt25 nf24 nf25 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt26 nf25 nf26 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt27 nf26 nf27 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt28 nf27 nf28 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt29 nf28 nf29 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt30 nf29 nf30 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt31 nf30 nf31 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt32 nf31 nf32 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt33 nf32 nf33 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt34 nf33 nf34 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt35 nf34 nf35 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt36 nf35 nf36 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt37 nf36 nf37 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt38 nf37 nf38 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt39 nf38 nf39 vss sky130_fd_pr__res_high_po_0p35 l=20
xrfilt40 nf39 nbias_f vss sky130_fd_pr__res_high_po_0p35 l=20
xcfilt1 nbias_f vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcfilt2 nbias_f vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcfilt3 nbias_f vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
mprst nbias rst_b nbias_f nbias sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bypass in reset, wide so that the nbias diode takes little of the charging current, well on nbias for the least threshold
mnoff nbias_f en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties the filter within the power-down settling time

* degenerated control device with ceiling clamp
mnctrl vbp vctrl cs vss sky130_fd_pr__nfet_01v8_lvt w=18.0 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; low threshold, starts conducting near 0.5 V
xrdega cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; four in parallel, about 400 Ohm, with 1/gm sets Kvco
xrdegb cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; second of four
xrdegc cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; third of four
xrdegd cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; fourth of four
mnclamp cl nbias_f vss vss sky130_fd_pr__nfet_01v8 w=17.3 l=0.65 ad=5.017 as=5.017 pd=35.18 ps=35.18 ; short channel for about 13x iref in the four fingers that fit above the rail, keeps ff_cold under 1.2 GHz

* starving current mirrors
mpsum vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6 ; low overdrive leaves the stage stack headroom at 1.62 V
mpcopy vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6 ; 1:1 into the nmos starving diode
mnsum vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78 ; matches the ring nmos starving devices

* enable
mpen vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the pmos starving devices off
mpenb en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
mnenb en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
mnhold osc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds one ring node low while disabled

* ring
mps1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6 ; same as mpsum, 1:1 starving current
mpi1 ring1 osc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78 ; wide against the tap and wiring load, keeps the ring current-limited at ss_hot
mni1 ring1 osc n1 vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; low threshold, matches the pmos switch
mns1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78 ; same as mnsum, 1:1 starving current

mps2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6 ; same as mpsum
mpi2 ring2 ring1 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78 ; same as stage 1
mni2 ring2 ring1 n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; same as stage 1
mns2 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78 ; same as mnsum

mps3 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6 ; same as mpsum
mpi3 ring3 ring2 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78 ; same as stage 1
mni3 ring3 ring2 n3 vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; same as stage 1
mns3 n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78 ; same as mnsum

mps4 p4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6 ; same as mpsum
mpi4 ring4 ring3 p4 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78 ; same as stage 1
mni4 ring4 ring3 n4 vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; same as stage 1
mns4 n4 vbn vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78 ; same as mnsum

mps5 p5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=0.5 ad=28.42 as=28.42 pd=196.6 ps=196.6 ; same as mpsum
mpi5 osc ring4 p5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78 ; same as stage 1
mni5 osc ring4 n5 vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; same as stage 1
mns5 n5 vbn vss vss sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 ad=7.134 as=7.134 pd=49.78 ps=49.78 ; same as mnsum

* taps matching the prescaler input on every other node
mptap1 tap1 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; copy of the prescaler clock inverter
mntap1 tap1 ring1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the prescaler clock inverter
mnfoot1 vss ring1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the prescaler master foot

mptap2 tap2 ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; copy of the prescaler clock inverter
mntap2 tap2 ring2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the prescaler clock inverter
mnfoot2 vss ring2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the prescaler master foot

mptap3 buf1 ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; first buffer stage, same input as the prescaler
mntap3 buf1 ring3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first buffer stage, same input as the prescaler
mnfoot3 vss ring3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the prescaler master foot

mptap4 tap4 ring4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; copy of the prescaler clock inverter
mntap4 tap4 ring4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the prescaler clock inverter
mnfoot4 vss ring4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the prescaler master foot

* output buffer into 100 fF
mpbuf2 buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper of 4
mnbuf2 buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper of 4
mpbuf3 buf3 buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; taper of 3
mnbuf3 buf3 buf2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; taper of 3
mpbuf4 clk_out buf3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; edges under 100 ps into 100 fF
mnbuf4 clk_out buf3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; edges under 100 ps into 100 fF

.ends
