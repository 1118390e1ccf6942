.subckt cp up up_b dn dn_b iref en vctrl vc1 vdd vss
xmi1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; local inverter, light load
xmi2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; inverter pull-down

* reference, 20 uA from the bias
* Every branch repeats the 4 uA pmos unit and its own switch replica, so that the units see the same drain voltage.
xmpr1 pr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 5, 60 um2 each for matching
xmpr2 pr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 5
xmpr3 pr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 5
xmpr4 pr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 5
xmpr5 pr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 5
xmprs prs vss pr vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 ; always on, 5/8 of xmpus
xmprn prs vdd pr vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; always on, 5/8 of xmpun
xmprc iref pcas prs vdd sky130_fd_pr__pfet_01v8_lvt w=11.25 l=0.75 ad=3.2625 as=3.2625 pd=23.08 ps=23.08 ; 5/8 of xmpuc, gate ties the unit to this drain

* 32 uA copy into the nmos reference
xmpc1 pc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8, same as the up source
xmpc2 pc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpc3 pc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpc4 pc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpc5 pc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpc6 pc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpc7 pc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpc8 pc iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpcs pcs vss pc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; always on, replica of xmpus
xmpcn pcs vdd pc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, replica of xmpun
xmpcc nb pcas pcs vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.75 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; replica of xmpuc
xmncc nb ncas ncs vss sky130_fd_pr__nfet_01v8 w=11 l=0.75 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; replica of xmndc
xmncs ncs vdd nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, replica of xmnds
xmncp ncs vss nc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, replica of xmndp
xmnc1 nc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8, 18 um2 each for matching
xmnc2 nc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnc3 nc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnc4 nc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnc5 nc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnc6 nc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnc7 nc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnc8 nc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8

* up source
* Each switch is a complementary pass gate driven by up and up_b (dn and dn_b below), so that every
* detector output carries one pmos and one nmos gate. Both cascode source nodes bleed into vctrl
* while their switch is off and are refilled at the next edge, so their charge is kept small and alike.
xmpu1 pu iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8, 32 uA
xmpu2 pu iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpu3 pu iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpu4 pu iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpu5 pu iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpu6 pu iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpu7 pu iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpu8 pu iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; unit of 8
xmpus pus up_b pu vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; pass gate pmos, standard vt at L=0.5 because a minimum-length switch leaked 19 nA into vctrl at ff_hot
xmpun pus up pu vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pass gate nmos, its gate charge cancels most of the pmos charge on pus
xmpuc vctrl pcas pus vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.75 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; cascode, L=0.75 because at 0.5 the bleed of its source node followed vctrl
* While up is off its current is steered into a dummy cascode, so that pu stays at its running
* voltage. Left to rise to vdd, pu dumped about 20 fC into vctrl at every up edge.
xmpusd pusd up pu vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; steering pass gate, same as xmpus
xmpusn pusd up_b pu vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steering pass gate, same as xmpun
xmpucd vss pcas pusd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.75 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; dummy cascode, same as xmpuc

* down sink
xmndc vctrl ncas nds vss sky130_fd_pr__nfet_01v8 w=11 l=0.75 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; cascode, sized with xmpuc so that the two source nodes bleed alike
xmndp nds dn_b nd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate pmos, small, only takes back gate charge
xmnds nds dn nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pass gate nmos, L=0.5 for low leakage
xmndsd ndsd dn_b nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; steering pass gate, holds nd while dn is off
xmndsp ndsd dn nd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; steering pass gate, same as xmndp
xmndcd vdd ncas ndsd vss sky130_fd_pr__nfet_01v8 w=11 l=0.75 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; dummy cascode, same as xmndc
xmnd1 nd nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8, 32 uA
xmnd2 nd nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnd3 nd nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnd4 nd nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnd5 nd nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnd6 nd nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnd7 nd nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8
xmnd8 nd nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit of 8

* cascode gates
xmpb pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow diode sets pcas so that the units keep about 0.2 V at ss_cold
* pcas takes its current from a branch of its own, because with pcas fed from nb the
* cascodes held each other off and the pump stayed dead after en rose
xmpx nbx iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; one unit, 4 uA
xmnx nbx nbx vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one unit as a diode
xmnb pcas nbx vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one unit, 4 uA
xmpn ncas iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; one unit, 4 uA
xmnn ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow diode lifts ncas so that the sink units stay out of deep triode

* enable
xmop iref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns every pmos unit off
xmon nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns every nmos unit off
xmdv vctrl en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; C2 only, R isolates it from C1
xmdc vc1 en_b vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; empties 67 pF within a reference period, L=0.5 keeps its leakage low
.ends
