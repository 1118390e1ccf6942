Lock detector
=============

The lock detector is not built yet. This page holds its design rule, so that the RTL, its
self-checking bench and the loop model follow one definition.

The detector is SystemVerilog mapped onto sky130_fd_sc_hd and clocked by d2, the prescaler output,
whose period is two VCO periods (3.125 ns at 640 MHz). Its output lock rises after 16 consecutive
good reference periods and falls at the first bad one, or when no reference edge has arrived in 64
d2 cycles, which also covers a reference that stops.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - d2
     - input
     - clock, two VCO periods
   * - ref
     - input
     - reference clock at the PFD input
   * - fb
     - input
     - divider output at the PFD input
   * - rst_b
     - input
     - active-low reset from the sequencer
   * - lock
     - output
     - high while locked

Good period
-----------

The rising edge of fb is retimed by d2, which gives the d2 edge at which fb was seen to rise. The
reference is sampled at the d2 edge one cycle before that edge and at the d2 edge one cycle after
it, and both samples are synchronised into the d2 domain before they are used. A reference period
is good only if the earlier sample reads low and the later one reads high, which places the
reference edge within one d2 cycle (two VCO periods) of the divider edge on either side. Any other
pair of samples makes the period bad. No allowance is made for errors between two and four VCO
periods.

A detector that counts a period as good when up or dn is seen high at only one d2 edge accepts
errors of up to four VCO periods. The divider is derived from d2, so that alignment repeats every
period and a loop three VCO periods off lock would raise lock after 16 periods.

Verification
------------

The self-checking bench steps the phase error of the loop model through one, two, three and four
VCO periods on both sides, and expects lock to rise only below two. A planted fault with a lock
count of 15 must fail it.
