.subckt precharge iref pre vctrl vc1 vdd vss

* pre inverter
mppreb pre_b pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives both switch gates
mnpreb pre_b pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives both switch gates

* reference diode, cut off while pre is low
mpref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the vco reference diode
* An nmos passes the reference. A pmos cut with its gate at pre_b saw only the 0.8 V of the diode node
* as gate drive, stayed nearly off and left the replica starved by 0.2 V.
mncut ref pre iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; full gate drive while pre is high
mpoff ref pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the mirrors off while pre is low

* clamp bias, copy of the vco arrangement
mpbias nbias ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy of iref
mnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the vco clamp reference

* replica of the control device at 8 times its current
mpfeed replica ref vdd vdd sky130_fd_pr__pfet_01v8 w=106 l=1 ad=30.74 as=30.74 pd=212.6 ps=212.6 ; 53x iref, set with mnsink for the least spread over corners and supply crossings
* The ring needs more current at 85 C than the flat iref gives, and slow silicon needs less at 1.98 V
* than at 1.62 V. A long nmos gated by pre takes more of the feed at high supply and at cold.
mnsink replica pre vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=4 ad=1.334 as=1.334 pd=9.78 ps=9.78 ; long for a mobility-limited current, off with pre
mnrep replica replica cs vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 ad=41.76 as=41.76 pd=288.6 ps=288.6 ; 8 times the vco control device
xrrep1 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep2 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep3 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep4 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep5 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep6 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep7 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep8 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep9 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep10 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep11 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep12 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep13 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep14 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep15 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep16 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep17 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep18 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep19 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep20 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep21 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep22 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep23 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep24 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep25 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep26 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep27 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep28 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep29 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep30 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep31 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
xrrep32 cs cl vss sky130_fd_pr__res_high_po_0p35 l=1.68 ; one of 32, eight copies of the vco degeneration
mnclamp cl nbias vss vss sky130_fd_pr__nfet_01v8 w=138.4 l=0.65 ad=40.14 as=40.14 pd=277.4 ps=277.4 ; 8 times the vco clamp

* switches onto both filter nodes
mnsw1 vctrl pre replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 200 ohm with the pmos, small beside the replica
mpsw1 vctrl pre_b replica vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; conducts near 1 V at 1.62 V
mnsw2 vc1 pre replica vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; three times the vctrl switch, C1 settles within pre at 1.62 V
mpsw2 vc1 pre_b replica vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; three times the vctrl switch

.ends
