bias start-up from an en edge and from a supply ramp

* en edge with the supply up
vsa vdda 0 {vdd}
vena ensrc 0 pulse(0 {vdd} 50n 200p 200p 10u 20u)
rena ensrc ena 50
xa ena icpa ivcoa iprea oka vdda 0 bias

* supply ramp with en tied high
vsb vddb 0 pwl(0 0 1u {vdd})
renb vddb enb 50
xb enb icpb ivcob ipreb okb vddb 0 bias

* reference instance, started from its running state
vsf vddf 0 {vdd}
xf vddf icpf ivcof ipref okf vddf 0 bias
.ic v(xf.pgp)=1.0 v(xf.pgc)=1.05 v(xf.ap)=0.62 v(xf.xc)=0.58 v(xf.gc)=1.3 v(xf.nb)=0.7

* consumer diodes
.subckt load iout vdd
vsense vdd s 0
xm iout iout s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
xla1 icpa vdda load
xla2 ivcoa vdda load
xla3 iprea vdda load
xlb1 icpb vddb load
xlb2 ivcob vddb load
xlb3 ipreb vddb load
xlf1 icpf vddf load
xlf2 ivcof vddf load
xlf3 ipref vddf load

* wire loads
cwa1 ena 0 5f
cwa2 icpa 0 5f
cwa3 ivcoa 0 5f
cwa4 iprea 0 5f
cwa5 oka 0 5f
cwb1 enb 0 5f
cwb2 icpb 0 5f
cwb3 ivcob 0 5f
cwb4 ipreb 0 5f
cwb5 okb 0 5f
cwf1 icpf 0 5f
cwf2 ivcof 0 5f
cwf3 ipref 0 5f
cwf4 okf 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.2n 2u 0 0.5n
wrdata startup.txt v(ena) v(oka) v(okb) v(vddb) i(vsa) i(v.xla1.vsense) i(v.xla2.vsense) i(v.xlb1.vsense) i(v.xlb2.vsense) i(v.xlf1.vsense) i(v.xlf2.vsense)
.endc
.end
