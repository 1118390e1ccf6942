.subckt bias en iref_cp iref_vco iref_pre bias_ok vdd vss
* ptat core
xmp1p ap pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt for headroom at 1.62 V, long for matching to xmp2p
xmp2p pgp pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with xmp1p
xmn1p ap ap vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide, so near weak inversion at about 4 uA
xmn2pa pgp ap sp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one of 8 units, K = 8
xmn2pb pgp ap sp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit of K
xmn2pc pgp ap sp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit of K
xmn2pd pgp ap sp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit of K
xmn2pe pgp ap sp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit of K
xmn2pf pgp ap sp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit of K
xmn2pg pgp ap sp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit of K
xmn2ph pgp ap sp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit of K
xrp sp vss vss sky130_fd_pr__res_high_po_0p35 l=18.7 ; 19.6 kOhm, about 4 uA PTAT share at 27 C

* ctat core, vgs over r
xmp1c gc pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as the ptat mirror
xmp2c pgc pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with xmp1c
xmnac gc xc vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; low density keeps vgs near 0.6 V, leaves drain room for xmnbc at ss_cold
xmnbc pgc gc xc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; follower, wide to keep its vgs small at 1.62 V
* The cap makes gc the dominant pole of the xmnac and xmnbc loop. Without it the current rang at about
* 65 MHz after start-up.
xcc gc vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF, dominant pole of the local loop, 1 pF slowed the start past 600 ns at ss_cold
xrc1 xc xc1 vss sky130_fd_pr__res_high_po_0p35 l=26.8 ; four pieces of 27.7 kOhm, 111 kOhm sets about 5.5 uA CTAT share
xrc2 xc1 xc2 vss sky130_fd_pr__res_high_po_0p35 l=26.8 ; piece 2
xrc3 xc2 xc3 vss sky130_fd_pr__res_high_po_0p35 l=26.8 ; piece 3
xrc4 xc3 vss vss sky130_fd_pr__res_high_po_0p35 l=26.8 ; piece 4

* sum and outputs
xmp3p nb pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copies the ptat share 1:1
xmp3c nb pgc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copies the ctat share 1:1
xmn3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; takes the sum of about 9.7 uA, unit of the outputs
xmo1 iref_cp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units per output give 20 uA
xmo2 iref_cp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second unit
xmo3 iref_vco nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units
xmo4 iref_vco nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second unit
xmo5 iref_pre nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two units
xmo6 iref_pre nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second unit

* start-up
xmsp pgp stp ap vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kicks current from xmp2p into ap
xmwp stp vss wsup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up of 0.3 to 0.95 uA over the corners
xmdp stp ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2/5 of xmn1p, sinks 1.8 times the pull-up at ff_cold once the core runs, 1/5 left the kicker on there
xmop stp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds stp low with en low
xmsc vdd stc gc vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lifts gc against xcc, feeding pgc would starve xmnbc
xmwc stc vss wsup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as xmwp
xmdc stc xc vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; half of xmnac
xmoc stc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds stc low with en low
xmws wsup en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, carries only the pull-up current

* enable
xmep pgp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off state, a small switch is enough
xmec pgc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off state
xmea ap en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off state
xmeg gc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off state
xmen nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns every output off
xmip en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; local inverter, light load
xmin en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; inverter pull-down

* bias_ok
* A poly pull-up holds okn high at any supply. A pmos pull-up let okn float low while the supply ramped
* through 0.6 to 1.3 V with en tied high, and bias_ok rose before the cores had started.
xrk1 vdd rk1 vss sky130_fd_pr__res_high_po_0p35 l=100 ; four pieces of 100.6 kOhm, 402 kOhm sets the threshold near half the running current
xrk2 rk1 rk2 vss sky130_fd_pr__res_high_po_0p35 l=100 ; piece 2
xrk3 rk2 rk3 vss sky130_fd_pr__res_high_po_0p35 l=100 ; piece 3
xrk4 rk3 okn vss sky130_fd_pr__res_high_po_0p35 l=100 ; piece 4
xmkd okn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of xmn3, beats the 2.5 uA the resistor gives at the gate threshold once the bias passes half its current
xmbp1 bok en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor of okn and en_b
xmbp2 bias_ok okn bok vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor, series pull-up
xmbn1 bias_ok okn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nor pull-down
xmbn2 bias_ok en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nor pull-down
.ends
