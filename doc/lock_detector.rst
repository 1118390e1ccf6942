Lock detector
=============

The lock detector is SystemVerilog mapped onto sky130_fd_sc_hd and clocked by d2, the prescaler
output, whose period is two VCO periods (3.125 ns at 640 MHz). It compares the rising edge of the
reference with the rising edge of the divider output on a ruler of half d2 cycles, that is one VCO
period. Output lock rises after 16 consecutive good reference periods. It falls at the first bad one,
and when no reference edge has been seen for 64 d2 cycles, so that a stopped reference drops lock
while the ring keeps running at its floor. The detector is held in reset with the dividers, by
rst_div_b of the sequencer.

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
   * - ref_in
     - input
     - reference clock at the PFD input (ref in the subcircuit, a SystemVerilog keyword)
   * - fb
     - input
     - divider output at the PFD input
   * - rst_b
     - input
     - active-low reset, asserted asynchronously and released on d2
   * - lock
     - output
     - high while locked, straight from a register

Sampling
--------

Each input is sampled on both edges of d2. A rising-edge register takes the rising-edge sample. The
falling-edge sample is held by a latch that is transparent while d2 is high, and a rising-edge
register takes it from the latch half a cycle later. A falling-edge register in its place would leave
that half cycle as the whole budget of a register-to-register path, which the slow corner cannot
meet. Every sample passes two rising-edge registers, so both samples of one cycle reach the d2
domain together and are synchronised before use.

The newest samples form a window of slots one VCO period apart, numbered from slot 0, the newest.
The reference uses five slots and the divider output seven. A reference edge is judged once, when
its first high sample is in slot 2 or 3. The period is good when the first high sample of the
divider output lies at most two slots away, and bad otherwise. Both inputs hold each level for far
longer than the window, so a rising edge across a span of slots shows as a high newest slot and a
low oldest slot. Every sample register resets high, so that an input that is already high at release
is not taken for a rising edge.

Acceptance window
-----------------

The divider output is launched by d2 through the ripple divider, so its edge lies a delay D after a
rising edge of d2 (about 0.5 to 3 ns over the corners). Let f be the fraction of a VCO period T by
which D passes the last sampling edge before it, with 0 < f <= 1 (f = D/T - ceil(D/T) + 1). With
equal halves of d2, a reference edge at an error e after the divider edge is accepted exactly when

   -(2 + f) T < e <= (3 - f) T

The window is five VCO periods wide. It accepts every error of up to two VCO periods either side,
and the fifth period is shared between the two sides according to f, so that an error of between two
and three VCO periods can be taken as good. At 640 MHz (T = 1.5625 ns) the formula gives the
windows below; 1.07 and 1.76 ns are the divider delays that the model bench reads at tt and ss_cold
in the sign-off run of commit 6def1bc.

.. list-table::
   :header-rows: 1

   * - D
     - f
     - Window
   * - 0.50 ns
     - 0.32
     - -3.63 ns to +4.19 ns (-2.32 T to +2.68 T)
   * - 1.07 ns
     - 0.68
     - -4.19 ns to +3.62 ns (-2.68 T to +2.32 T)
   * - 1.76 ns
     - 0.13
     - -3.32 ns to +4.49 ns (-2.13 T to +2.87 T)

Two slots are one whole cycle of d2. When the halves of d2 are unequal, the window therefore still
reaches two VCO periods beyond the divider edge on either side, and the excess over that, on both
sides together, is the half of d2 in which the divider edge falls. The sampling aperture of the first registers, a few tens of
picoseconds, blurs each bound by as much.

Timing
------

The delays below were measured in Icarus on the RTL (runs under ``/work/runs/s8/lockdet2``).

.. list-table::
   :header-rows: 1

   * - Event
     - Delay of lock
   * - 16th consecutive good reference edge
     - lock rises about 7 d2 cycles later (22 ns at 640 MHz)
   * - first bad reference edge
     - lock falls about 7 d2 cycles later
   * - last reference edge before the reference stops
     - lock falls about 72 d2 cycles later (64 counted by the watchdog, the rest pipeline)

The reference period must stay under 64 d2 cycles for the watchdog to stay quiet. That is 60 cycles
at the VCO's ceiling of 1.2 GHz. Reference edges are at least five d2 cycles apart even at the ring's
floor, which the two halves of the lock run rely on.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Description
   * - reset_sync
     - 2
     - 0, asynchronous
     - release of rst_b, synchronised to d2, drives reset_n
   * - ref_fall_latch, fb_fall_latch
     - 1 each
     - none
     - latches that hold the falling-edge samples while d2 is low
   * - ref_rise_sync, fb_rise_sync
     - 2 each
     - 1, asynchronous
     - rising-edge samples, two stages
   * - ref_fall_sync, fb_fall_sync
     - 2 each
     - 1, asynchronous
     - falling-edge samples taken from the latches, two stages
   * - ref_history
     - 3
     - 1, asynchronous
     - slots 2 to 4 of the reference window
   * - fb_history
     - 5
     - 1, asynchronous
     - slots 2 to 6 of the divider window
   * - ref_edge_late, ref_edge_early
     - 1 each
     - none
     - reference edge first seen in slot 3 or slot 2
   * - fb_near_late, fb_near_early
     - 1 each
     - none
     - divider edge first seen in slots 1 to 5, or slots 0 to 4
   * - ref_seen
     - 1
     - 1, synchronous
     - a reference edge was judged, restarts the watchdog
   * - edge_good, edge_bad
     - 1 each
     - none
     - verdict on the reference edge
   * - period_good, run_keep
     - 2 each
     - 0, synchronous
     - controls of the lock run, one pair for each half
   * - idle_low, idle_high
     - 4 each
     - 0, through ref_seen
     - watchdog, two Johnson counters of eight states
   * - idle_low_last, starved
     - 1 each
     - 0, through ref_seen
     - last state of idle_low, and watchdog fired
   * - good_run
     - 15
     - 0, through the controls
     - lower bits of the lock run
   * - lock
     - 1
     - 0, asynchronous
     - top bit of the lock run

The lock count is the constant LOCK_COUNT (16). The run is a thermometer so that every bit is one
gate deep at the slow corner. The verdict takes a register stage of its own for the same reason.

Only the sample registers, the windows, reset_sync and lock are reset asynchronously. The other
registers map to plain flip-flops, whose shorter delay from clock to output the slow corner needs.
The flags and the verdict clear from the windows, which read all high in reset. Synchronous resets
are taken from reset_n, which stays low for two d2 cycles after rst_b rises, so the whole pipeline
is clear before lock leaves reset even when d2 was stopped during reset. Lock itself is low in reset
without a clock.

Transistor-level use
--------------------

lock feeds nothing in the loop, so the transistor benches run the detector's gates on the loop's own
edges. ``make lockdet`` synthesises the RTL onto sky130_fd_sc_hd with Yosys. After an ngspice run, the
bench takes the crossings of d2, ref, fb and rst_div_b at half the supply from the waveforms and
replays them into the gate-level netlist in Icarus, with the kit's functional cell models and 300 ps
from clock to output on every register and latch (rtl/tb/lockdet_replay_tb.sv). The acquisition at
typical judges lock this way.

Two ways of running the gates inside ngspice were tried and dropped. Through d_cosim, Icarus cannot go
back when the analog solver abandons a time step, which a ring oscillator makes it do many times a
run, and lock read unknown after the first. As XSPICE digital models of the cells they ran correctly
but took 26% more CPU for the whole loop, because every digital event sets a time point of the analog
solver (design notes, Lock detector).

Verification
------------

.. list-table::
   :header-rows: 1

   * - Check
     - Bench
     - Pass
   * - unknown lock after reset, in Icarus
     - lockdet_reset
     - 0
   * - violations after detailed routing
     - lockdet_flow
     - 0
   * - worst setup and hold slack at the slow and fast corners with a 5% derate
     - lockdet_flow
     - at least 0 ns
   * - failed checks of the self-checking testbench at every corner of the loop model
     - lockdet
     - 0

The reset test holds rst_b low with unknown, floating and high inputs, releases it with running
clocks three times, and counts every edge of d2 at which lock is unknown. The flow bench runs the stock
OpenROAD flow with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views and d2 at
1.67 ns, half the VCO's ceiling. The inputs and the output are asynchronous to d2, so their paths are
cut.

The self-checking testbench runs the RTL around the loop model, with the model parameters of every
corner, in Verilator. There the latches are modelled as falling-edge registers, because Verilator
would let the rising-edge registers read them open. The testbench takes the window from the corner's
divider delay and judges each reference edge by its error to the nearest divider edge. An error more
than 0.15 T inside the window is good, one more than 0.15 T outside it is bad, and one in between is
left to the detector. Lock must never be high with a bad edge among the last 16 or before 16 edges
since release, and it must be high after 17 good edges. Lock must hold over steps of the reference phase
by 1.9 T each way, under the window. After steps to 0.2 T past each bound of the window it must fall
within 200 ns and return within 4 us. Lock must also fall after a
single bad edge, fall within 2 us of the reference stopping and return after it comes back, and rise
again after en was low for one reference period. A planted fault with a lock count of 15 must fail
the testbench.
