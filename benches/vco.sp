vco tuning curve with the prescaler and the divider's first stages as load

* supply, enable and bias, unused reference outputs tied to the supply
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 50
xbias vdd vdd iref vdd bias_ok vdd 0 bias

* control voltage through 50 ohm
vctl ctl_src 0 dc 0
rctl ctl_src vctrl 50

xvco vctrl iref en vdd osc clk_out vdd 0 vco
xpre osc en d2 d2_b vdd 0 prescaler

* the divider's first two stages; the later ones do not reach the ring
xstage1 d2 q1_b rst_b 0 0 vdd vdd q1 q1_b sky130_fd_sc_hd__dfrbp_1
xstage2 q1 q2_b rst_b 0 0 vdd vdd q2 q2_b sky130_fd_sc_hd__dfrbp_1

* loads for a configuration that lists the VCO alone; where these blocks are listed cells, their
* listed views replace these copies
.include ../build/extracted/prescaler.spice
.include ../spice/bias.spice

* divider reset released after 1 ns
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_src rst_b 50

* port wires and output load
cw_vctrl vctrl 0 5f
cw_iref iref 0 5f
cw_osc osc 0 5f
cw_d2 d2 0 5f
cw_d2_b d2_b 0 5f
cw_q1 q1 0 5f
cload clk_out 0 100f

.control
set wr_singlescale
set wr_vecnames

* floor point
alter vctl dc = 0
tran 10p 30n 0 50p
wrdata sweep_0 v(clk_out) v(vctrl) v(vdd)
let top = v(vdd)[0]
let half = top / 2
set top = $&top
set half = $&half

* coarse sweep, frequencies kept in variables because each run starts a new plot
foreach v 0.5 0.7 0.9 1.1
  alter vctl dc = $v
  tran 10p 30n 0 50p
  wrdata sweep_$v v(clk_out) v(vctrl) v(vdd) v(xvco.cs) v(xvco.cl)
  meas tran first when v(clk_out)=$half rise=1 td=10n
  meas tran last when v(clk_out)=$half rise=5 td=10n
  let freq = 4 / (last - first)
  set freq_$v = $&freq
end

* control at the supply
alter vctl dc = $top
tran 10p 30n 0 50p
wrdata sweep_vdd v(clk_out) v(vctrl) v(vdd)

* lock voltage from the coarse sweep
compose points values 0.5 0.7 0.9 1.1
compose freqs values $freq_0.5 $freq_0.7 $freq_0.9 $freq_1.1
let vlock = -1
let k = 1
while k < 4
  if vlock < 0
    if freqs[k] >= 640e6
      let vlock = points[k - 1] + (640e6 - freqs[k - 1]) * (points[k] - points[k - 1]) / (freqs[k] - freqs[k - 1])
    end
  end
  let k = k + 1
end
if vlock < 0
  echo "no 640 MHz crossing in the coarse sweep"
  quit 1
end
let vlow = vlock - 0.01
let vhigh = vlock + 0.01
set vlow = $&vlow
set vhigh = $&vhigh

* slope either side of 640 MHz; where the curve bends between the coarse points (slow silicon at
* 1.98 V with low resistance put 640 MHz 40 mV from the first pair), a second pair is taken around
* the first pair's crossing
set again = 1
repeat 2
  if $again > 0
    alter vctl dc = $vlow
    tran 10p 30n 0 50p
    wrdata kvco_lo v(clk_out) v(vctrl) v(vdd)
    meas tran first when v(clk_out)=$half rise=1 td=10n
    meas tran last when v(clk_out)=$half rise=9 td=10n
    let freq = 8 / (last - first)
    set flow = $&freq
    alter vctl dc = $vhigh
    tran 10p 30n 0 50p
    wrdata kvco_hi v(clk_out) v(vctrl) v(vdd)
    meas tran first when v(clk_out)=$half rise=1 td=10n
    meas tran last when v(clk_out)=$half rise=9 td=10n
    let freq = 8 / (last - first)
    set fhigh = $&freq
    let vlock = $vlow + (640e6 - $flow) * ($vhigh - $vlow) / ($fhigh - $flow)
    let vmid = ($vlow + $vhigh) / 2
    set again = 0
    if abs(vlock - vmid) > 0.01
      set again = 1
      let vlow = vlock - 0.01
      let vhigh = vlock + 0.01
      set vlow = $&vlow
      set vhigh = $&vhigh
    end
  end
end

* even and odd periods at lock, at the lock bench's step floor (0.4 ps or less at 10 ps)
alter vctl dc = $&vlock
tran 5p 50n 0 10p
wrdata lock v(clk_out) v(vctrl) v(vdd)
.endc

.end
