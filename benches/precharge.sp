precharge of the loop filter from the control-device replica

* supply and bias, pump reference tied to the supply
vsup vdd 0 {vdd}
xbias vdd vdd iref_vco iref_pre bias_ok vdd 0 bias

* precharge supply through its own sense source
vsense vdd vdd_pre 0

* pre for four reference periods with the vco running and held in reset, as in the loop, where the
* vco's floor and clamp bias filter has settled through its bypass by the end of pre
vpre pre_src 0 pwl(0 0 1n 0 1.2n {vdd} 401n {vdd} 401.2n 0)
rpre pre_src pre 50
ven en_src 0 {vdd}
ren en_src en 50

xprecharge iref_pre pre vctrl vc1 vdd_pre 0 precharge
xlpf vctrl vc1 0 lpf
xvco vctrl iref_vco en 0 osc clk_out vdd 0 vco
xprescaler osc en d2 d2_b vdd 0 prescaler
xdiv32 d2 rst_b fb vdd 0 div32

* divider reset released after 1 ns
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_src rst_b 50

* port wires and output load
cw_vctrl vctrl 0 5f
cw_vc1 vc1 0 5f
cw_iref iref_pre 0 5f
cw_osc osc 0 5f
cw_d2 d2 0 5f
cw_d2_b d2_b 0 5f
cw_fb fb 0 5f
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

* step on vctrl as pre falls (401 to 401.2 ns): charge from the switches and the replica node as the
* sink turns off on the same edge; vctrl also starts to relax towards vc1 through the filter's R
meas tran vctrl_before find v(vctrl) at=400.9n
meas tran vctrl_after find v(vctrl) at=402n
let pre_kick_mv = (vctrl_after - vctrl_before) * 1e3
echo "pre_kick_mv = $&pre_kick_mv"

* the vco's floor and clamp bias filter against its input as pre falls
meas tran filter_out find v(xvco.nbias_f) at=401n
meas tran filter_in find v(xvco.nbias) at=401n
let vco_filter_error_mv = (filter_out - filter_in) * 1e3
echo "vco_filter_error_mv = $&vco_filter_error_mv"

* supply current of the precharge with pre low, after pre and before it
meas tran idle_after avg i(vsense) from=410n to=440n
meas tran idle_before find i(vsense) at=0.9n
let idle_after_na = idle_after * 1e9
let idle_before_na = idle_before * 1e9
echo "idle_after_na = $&idle_after_na"
echo "idle_before_na = $&idle_before_na"
.endc

.end
