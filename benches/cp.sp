charge pump current match over the control range

vsup vdd 0 {vdd}
ven ensrc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
ren ensrc en 50
xbias en iref iref_vco iref_pre bias_ok vdd 0 bias
xla iref_vco vdd load
xlb iref_pre vdd load

vup upsrc 0 {vdd}
vupb upbsrc 0 0
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rup upsrc up 50
rupb upbsrc up_b 50
rdn dnsrc dn 50
rdnb dnbsrc dn_b 50
xcp up up_b dn dn_b iref en vctrl vc1 vdd 0 cp
xlpf vctrl vc1 0 lpf
vvc vc 0 0.8
rvc vc vctrl 1

* wire loads
cw1 iref 0 5f
cw2 vctrl 0 5f
cw3 vc1 0 5f
cw4 up 0 5f
cw5 up_b 0 5f
cw6 dn 0 5f
cw7 dn_b 0 5f

.subckt load iout vdd
xm iout iout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* Every point of a sweep fell back on gmin stepping while these started from 0 V or from fixed
* values that missed the slow and fast corners by 0.1 to 0.3 V. They follow the supply, and they also
* keep the operating point off the bias's zero-current solution.
.nodeset v(xbias.pgp)={vdd-0.8} v(xbias.pgc)={vdd-0.85} v(xbias.ap)=0.63 v(xbias.xc)=0.62 v(xbias.gc)=1.4
+ v(xbias.nb)=0.77 v(iref)={vdd-0.8} v(xcp.pcas)={vdd-1.1} v(xcp.ncas)=0.95 v(xcp.nb)=0.69
.ic v(vctrl)=1.1 v(vc1)=1.1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vvc 0.5 1.1 0.01
wrdata cp_up.txt i(vvc)
let vddv = v(vdd)[0]
set vdd_value = "$&vddv"

* down on
alter vup dc=0
alter vupb dc=$vdd_value
alter vdn dc=$vdd_value
alter vdnb dc=0
dc vvc 0.5 1.1 0.01
wrdata cp_dn.txt i(vvc)

* both off
alter vdn dc=0
alter vdnb dc=$vdd_value
dc vvc 0.5 1.1 0.3
wrdata cp_off.txt i(vvc)

* en falls at 20 ns with both nodes at 1.1 V
alter rvc 1g
tran 0.1n 120n 0 0.5n
wrdata cp_discharge.txt v(en) v(vctrl) v(vc1)
.endc
.end
