precharge of the loop filter from the control-device replica

* supply and bias, pump reference tied to the supply
vsup vdd 0 {vdd}
xbias vdd vdd iref_vco iref_pre bias_ok vdd 0 bias

* pre for four reference periods, then the vco is started on the held voltage
vpre pre_src 0 pwl(0 0 1n 0 1.2n {vdd} 401n {vdd} 401.2n 0)
rpre pre_src pre 50
ven en_src 0 pwl(0 0 395n 0 395.2n {vdd})
ren en_src en 50

xpre iref_pre pre vctrl vc1 vdd 0 precharge
xlpf vctrl vc1 0 lpf
xvco vctrl iref_vco en osc clk_out vdd 0 vco

* port wires and output load
cw_vctrl vctrl 0 5f
cw_vc1 vc1 0 5f
cw_iref iref_pre 0 5f
cw_osc osc 0 5f
cload clk_out 0 100f

.tran 20p 440n 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let half = v(vdd)[0] / 2
meas tran precharge_v find v(vctrl) at=401n
meas tran precharge_vc1_v find v(vc1) at=401n
meas tran first when v(clk_out)=half rise=1 td=415n
meas tran last when v(clk_out)=half rise=11 td=415n
let precharge_mhz = 10 / (last - first) / 1e6
echo "precharge_freq_mhz = $&precharge_mhz"
.endc

.end
