.subckt lpf vctrl vc1 vss
xr1 vctrl rm vss sky130_fd_pr__res_high_po_0p35 l=4.26 ; half of R, 0.72 kOhm head plus 4.5 kOhm body
xr2 rm vc1 vss sky130_fd_pr__res_high_po_0p35 l=4.26 ; second half, 10.4 kOhm in all, for 53 deg of sampled margin at ff_cold
xc1a vc1 vss sky130_fd_pr__cap_mim_m3_1 w=91.35 l=91.35 ; quarter of C1, 16.75 pF at 2 fF/um2 with the 0.15 um edge
xc1b vc1 vss sky130_fd_pr__cap_mim_m3_1 w=91.35 l=91.35 ; quarter of C1
xc1c vc1 vss sky130_fd_pr__cap_mim_m3_1 w=91.35 l=91.35 ; quarter of C1
xc1d vc1 vss sky130_fd_pr__cap_mim_m3_1 w=91.35 l=91.35 ; quarter of C1
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=33.76 l=33.76 ; 2.3 pF
.ends
