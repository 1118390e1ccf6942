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
The reference uses five slots and the divider output six. A reference edge is judged once, when its
first high sample is in slot 2 or 3. The period is good when the first high sample of the divider
output lies at most one slot away, and bad otherwise. Both inputs hold each level for far longer
than the window, so a rising edge across a span of slots shows as a high newest slot and a low
oldest slot. Every sample register resets high, so that an input that is already high at release
is not taken for a rising edge.

Acceptance window
-----------------

The divider output is launched by d2 through the ripple divider, so its edge lies a delay D after a
rising edge of d2 (0.74 to 1.76 ns at the five corners). Let f be the fraction of a VCO period T by
which D passes the last sampling edge before it, with 0 < f <= 1 (f = D/T - ceil(D/T) + 1). With
equal halves of d2, a reference edge at an error e after the divider edge is accepted exactly when

   -(1 + f) T < e < (2 - f) T

The window is three VCO periods wide and lies inside two VCO periods on both sides. Any two samples
two slots apart are one whole cycle of d2 apart, whichever half of d2 lies between them, so no edge
one d2 cycle or more from the divider edge is ever accepted, whatever the divider delay and the duty
cycle of d2. Every edge closer than the shorter half of d2 is always accepted. Between the two, the
divider delay decides. A ruler of one VCO period cannot both take every edge within two periods and
refuse every edge beyond them, and the detector keeps the second.

These bounds are in periods of the ring as it runs. Three effects move them against the nominal
period T of 640 MHz:

- the sampling aperture of the first registers and latches, a few tens of picoseconds
- the unequal halves of d2 (1.06 T high and 0.94 T low at tt, in the divider run of the ``lockdet``
  bench's characterisation)
- the ring's own change of speed during the pump pulse that a large error drives, which slows it
  while fb leads and speeds it up while ref leads

On the model, two ring periods around the edges of phase steps of up to 2.4 T spanned up to 2.27 T
at ff_cold, where the gain of the ring is highest (``ruler_span_periods`` of the ``lockdet`` bench in the sign-off run of commit b9fef54,
2.07 to 2.22 T at the other corners). A guard of 0.3 T covers the three. At 640 MHz
(T = 1.5625 ns) the bands are:

.. list-table::
   :header-rows: 1

   * - Error of the reference edge
     - Verdict
   * - within 0.7 T (1.09 ns) either way
     - always good
   * - 0.7 T to 2.3 T either way
     - good or bad, as the divider delay sets
   * - more than 2.3 T (3.59 ns) either way
     - always bad

The windows below follow from the divider delays that the ``lockdet`` bench reads at each corner
(``signoff sim signoff/cuypll.toml lockdet --corner CORNER``, the same in the sign-off run of
commit b9fef54), with equal halves of d2.

.. list-table::
   :header-rows: 1

   * - Corner
     - D
     - f
     - Window
   * - tt
     - 1.069 ns
     - 0.68
     - -2.63 ns to +2.06 ns (-1.68 T to +1.32 T)
   * - ss_cold
     - 1.763 ns
     - 0.13
     - -1.76 ns to +2.92 ns (-1.13 T to +1.87 T)
   * - ss_hot
     - 1.745 ns
     - 0.12
     - -1.75 ns to +2.94 ns (-1.12 T to +1.88 T)
   * - ff_cold
     - 0.737 ns
     - 0.47
     - -2.30 ns to +2.39 ns (-1.47 T to +1.53 T)
   * - ff_hot
     - 0.788 ns
     - 0.50
     - -2.35 ns to +2.34 ns (-1.50 T to +1.50 T)

Timing
------

The delays below are from the events case of the ``lockdet`` bench at tt (``signoff sim
signoff/cuypll.toml lockdet --corner tt`` on the sources of commit 0101fbc).

.. list-table::
   :header-rows: 1

   * - Event
     - Delay of lock
   * - 16th consecutive good reference edge
     - lock rises 20.7 ns later (about 7 d2 cycles)
   * - first bad reference edge
     - lock falls 21.7 ns later (about 7 d2 cycles)
   * - last reference edge before the reference stops
     - lock falls 299 ns later, 72 d2 cycles as the ring slows (64 counted by the watchdog, the
       rest pipeline)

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
     - 4
     - 1, asynchronous
     - slots 2 to 5 of the divider window
   * - ref_edge_late, ref_edge_early
     - 1 each
     - none
     - reference edge first seen in slot 3 or slot 2
   * - fb_near_late, fb_near_early
     - 1 each
     - none
     - divider edge first seen in slots 2 to 4, or slots 1 to 3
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
   * - errors of two VCO periods or more accepted in the window sweep, in Icarus
     - tests/test_lockdet_window.py
     - none

The reset test holds rst_b low with unknown, floating and high inputs, releases it with running
clocks three times, and counts every edge of d2 at which lock is unknown. The flow bench runs the stock
OpenROAD flow with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views and d2 at
1.67 ns, half the VCO's ceiling. The inputs and the output are asynchronous to d2, so their paths are
cut.

The self-checking testbench runs the RTL around the loop model in Verilator. Each ``lockdet`` run
first characterises the blocks at its own corner, as the model bench does, and runs the testbench on
those parameters. There the latches are modelled as falling-edge registers, because Verilator would
let the rising-edge registers read them open. The testbench pairs each reference edge with the
nearest divider edge and judges it by its error in VCO periods of 640 MHz, with limits that do not
come from the detector's window. An error within 0.7 T is good, one beyond 2.3 T is bad (two VCO
periods and the guard), and one in between is left to the detector. The reference edge that
releases the dividers finds the detector in reset and is not counted.

At every reference edge the testbench checks the edges before it. Lock must never be high with a
bad edge among the last 16, or before 16 edges have been judged since release, and it must be high
once the last 16 edges were all good. Lock must rise within 4 us and 16 reference periods of enable,
and not before the output is within 0.2% of 640 MHz. The reference phase is stepped out and back
by 0.6, 0.8, 2.2 and 2.4 T, either side of both limits. The model applies a step from the second
reference edge after it is set, so lock is read 400 ns after each step. It must have held through
the steps of 0.6 T and fallen after those of 2.4 T, and it must be back 4 us after every step. The
detector alone is also held in reset for 250 ns while the loop stays locked, so that every edge
after its release is good and lock must rise at exactly the 16th. Lock must also fall after a
single bad edge, fall within 2 us of the reference stopping and return after it comes back, and rise
again after en was low for one reference period. The bench prints the longest span of two VCO
periods around the edges of the phase steps with errors of 1.5 to 3 T (``ruler_span_periods``),
which the guard must cover.

Three planted faults must fail the testbench at tt: a lock count of 15, a lock count of 17, and the
divider edge taken up to two slots from the reference edge.

The window itself is swept in Icarus by ``tests/test_lockdet_window.py`` on the RTL, with the divider
delay over more than one d2 cycle and d2 high for 0.9, 1 and 1.1 VCO periods, in steps of 0.02 T of
the error. No edge of two VCO periods or more is accepted, every edge within the shorter half of d2
is, and with equal halves the verdict follows the formula above.
