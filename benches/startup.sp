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

* consumers: the pump with its switches off, the VCO held stopped and the precharge with pre low,
* so that each bias output drives its real gate load without a running ring
.subckt consumers en icp ivco ipre vdd
vsense1 icp_pin icp 0
vsense2 ivco_pin ivco 0
xcp 0 vdd 0 vdd icp_pin en pump_out pump_c1 vdd 0 cp
rpump pump_out hold 1k
cpump pump_c1 0 1p
vhold hold 0 0.8
xvco hold ivco_pin 0 0 osc clk vdd 0 vco
cclk clk 0 100f
xprecharge ipre 0 pre_out pre_c1 vdd 0 precharge
cpre_out pre_out 0 1p
cpre_c1 pre_c1 0 1p
.ends
xla ena icpa ivcoa iprea vdda consumers
xlb enb icpb ivcob ipreb vddb consumers
xlf vddf icpf ivcof ipref vddf consumers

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
wrdata startup.txt v(ena) v(oka) v(okb) v(vddb) i(vsa) i(v.xla.vsense1) i(v.xla.vsense2) i(v.xlb.vsense1) i(v.xlb.vsense2) i(v.xlf.vsense1) i(v.xlf.vsense2)
.endc
.end
