Lock detector
=============

The lock detector is SystemVerilog mapped onto sky130_fd_sc_hd. Two registers, clocked by the rising
edges of the reference and of the divider output, form a skew pulse as a phase detector does. It
is high from the first of the two edges to the second. The rest of the detector is clocked by d2,
the prescaler output, whose period is two VCO periods (3.125 ns at 640 MHz). It samples the skew
pulse on both edges of d2, a ruler of one VCO period, and a reference period is bad when two
consecutive samples find the pulse high. Each period is judged at the falling edge of fb, half a
reference period away from the pulses. Output lock rises after 16 consecutive good periods and
falls at the first bad one. The detector is held in reset with the dividers, by rst_div_b of the
sequencer.

When the reference stops, the next divider edge sets its register with no reference edge to clear
it, so the skew pulse stays high, that period is bad and lock falls. This takes the place of a
watchdog counter and needs only that the ring keeps running, which its floor current ensures.

Only the skew pulse's samplers, the synchronisers and the judgement run on every edge of d2, 19
clock pins in all. The lock run is clocked through a clock gate once after each judgement. The
detector and the clock buffer that drives it in the top cell draw about a third of the power of the
earlier design, which sampled both inputs at every edge of d2 into 57 registers and latches (design
notes, Lock detector).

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

Skew pulse
----------

ref_hit and fb_hit are set by the rising edges of ref_in and fb and cleared together once both are
set, so the pulse ref_hit or fb_hit lasts from the first edge to the second and then for the clear
path of the two registers. A bad period also clears them, in the cycle after the end of the period,
together with every sample of the pulse. A reference edge missed in reset, or a reference that
stops and comes back, would otherwise leave the pair out of step with the edges for good, because
the locked loop never slips a cycle to bring it back. Both registers are held clear until the
detector is armed.

Sampling
--------

A rising-edge register takes the pulse at each rising edge of d2. The falling-edge sample is held by
a latch that is transparent while d2 is high, and a rising-edge register takes it from the latch half
a cycle later. A falling-edge register in its place would leave that half cycle as the whole budget
of a register-to-register path, which the slow corner cannot meet. Each sample then passes one more
register. Any two consecutive samples hold one falling-edge sample, so the pulse is long when that
sample and the rising-edge sample before or after it are both high. A register takes this pair, and
the flag bad holds it until the end of the period.

fb passes a two-stage synchroniser and one more register, whose last stage stays low until the
detector is armed. The synchroniser reads high in reset, so the detector arms only on fb sampled low
after reset, four to five d2 cycles after rst_b rises at the earliest. Its first judgement then
covers a whole period, and an edge that came before it armed is never counted. The falling edge of
fb ends a period. The verdict is registered in the next cycle, and the gated run takes it in the
cycle after that.

Acceptance window
-----------------

Let W be the width of the skew pulse, T the VCO period, and d2 high for a part of 2 T and low for the
rest. A period is good exactly when at most one edge of d2 falls inside the pulse. A pulse narrower
than the shorter half of d2 can hold only one edge, and any span of 2 T holds two consecutive edges,
whatever the duty cycle of d2. So:

- every pulse narrower than the shorter half of d2 is accepted
- no pulse of 2 T or wider is ever accepted
- in between, the phase of the edges against d2 decides

On the RTL the pulse is exactly the error e between the edges, so an error within the shorter half of
d2 (about one VCO period) is always accepted and one of two VCO periods or more never is. On
transistors the pulse is wider than the error by the clear path of the two registers, which moves both
bounds down by that amount. The detector then refuses more, never less, and no edge of two VCO
periods or more is accepted at any corner, divider delay or duty cycle. In the top cell locked at tt
the pulse is 0.58 ns wide (``lockdet_pulse_ps`` of the ``lock`` bench in the ``.ci/run`` of commit
c565f4e). On a plain deck of the detector alone the clear path adds 0.43 to 0.48 ns at tt,
0.75 to 0.80 ns at ss_cold and 0.30 to 0.33 ns at ff_hot, so at ss_cold an error within about
0.4 T is always accepted (design notes, Skew pulse wider than the error).

These bounds are in periods of the ring as it runs. During the pump pulse that a large error drives
the ring slows while fb leads and speeds up while ref leads, which stretches or shrinks the ruler. On
the model, two ring periods around the edges of phase steps of up to 2.4 T spanned up to 2.23 T at ff_cold
(``ruler_span_periods`` of the ``lockdet`` bench in the same run). A guard of 0.3 T covers this and the unequal
halves of d2 (1.06 T high and 0.94 T low at tt in the divider run of the ``lockdet`` bench's
characterisation). At 640 MHz (T = 1.5625 ns) the bands on the RTL are:

.. list-table::
   :header-rows: 1

   * - Error of the reference edge
     - Verdict
   * - within 0.7 T (1.09 ns) either way
     - always good
   * - 0.7 T to 2.3 T either way
     - good or bad, as the phase of d2 sets
   * - more than 2.3 T (3.59 ns) either way
     - always bad

Timing
------

The delays below are from the events case of the ``lockdet`` bench at tt, in the ``.ci/run`` of
commit c565f4e (``signoff sim signoff/cuypll.toml lockdet --corner tt`` gives the same).

.. list-table::
   :header-rows: 1

   * - Event
     - Delay of lock
   * - 16th consecutive good reference edge
     - lock rises 63.8 ns later, at the falling edge of fb and about four d2 cycles more
   * - first bad reference edge
     - lock falls 62.1 ns later, the same way
   * - last reference edge before the reference stops
     - lock falls 197 ns later, at the end of the period that the next divider edge begins

fb is high and then low for 16 d2 cycles in every period, so its synchroniser always sees both
levels, and the end of a period lies 16 cycles from the divider edge that begins it.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Reset
     - Description
   * - reset_sync
     - 2
     - d2
     - 0, asynchronous
     - release of rst_b, synchronised to d2, drives reset_n
   * - ref_hit, fb_hit
     - 1 each
     - ref_in, fb
     - 0, asynchronous
     - the skew pulse, cleared once both are set, after a bad period and in reset
   * - skew_fall_latch
     - 1
     - d2 (latch)
     - none
     - holds the falling-edge sample while d2 is low
   * - skew_rise, skew_fall
     - 2 each
     - d2
     - 0 with resync
     - rising-edge and falling-edge samples, two stages
   * - skew_rise_last, skew_long
     - 1 each
     - d2
     - 0 with resync
     - the rising-edge sample of the cycle before, and two consecutive samples high
   * - fb_sync
     - 3
     - d2
     - 1, synchronous
     - fb, synchronised, and the stage after, low until armed
   * - armed
     - 1
     - d2
     - 0, synchronous
     - fb seen low since reset
   * - bad
     - 1
     - d2
     - 0, synchronous
     - the pulse was long in this period
   * - judged, run_enable, resync
     - 1 each
     - d2
     - none
     - the end of a period delayed by one and two cycles, and the clear of the pulse after a bad one
   * - period_good
     - 1
     - d2
     - none
     - verdict of the last period, held for a whole period
   * - run
     - 8
     - gated d2
     - 0, asynchronous
     - lock run, a Johnson counter of 16 states
   * - lock
     - 1
     - gated d2
     - 0, asynchronous
     - set at the 16th good period, cleared at a bad one

The lock count is set by the run's eight stages and the decoded state 15, the only state with the top
bit set and the one below clear. Every bit of the run is one gate deep. The run registers take
period_good, which holds for a whole period, and are reset asynchronously, so none of their inputs
changes near the gated clock edge.

Transistor-level use
--------------------

The top cell joins the detector's gates, a SPICE subcircuit of the kit's cells written by Yosys, to
the analog loop, with one clkbuf_2 on d2. Every bench simulates the kit's cells as extracted from
their own layouts. The ``lock`` bench runs this top cell locked at tt, where the power row is judged,
in a run of its own beside the locked run of the analog loop. lock feeds nothing in the loop, so the acquisition from
enable at typical runs the detector's gates on the loop's own edges. ``make lockdet`` synthesises the
RTL onto sky130_fd_sc_hd with Yosys. After the ngspice run, the bench takes the crossings of d2, ref,
fb and rst_div_b at half the supply from the waveforms and replays them into the gate-level netlist in
Icarus, with the kit's functional cell models and 300 ps from clock to output on every register and
latch (rtl/tb/lockdet_replay_tb.sv).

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
   * - worst minimum clock pulse width slack at the slow and fast corners
     - lockdet_flow
     - at least 0 ns
   * - failed checks of the self-checking testbench at every corner of the loop model
     - lockdet
     - 0
   * - verdicts unlike the count of d2 edges inside the skew pulse, in the window sweep in Icarus
     - tests/test_lockdet_window.py
     - none

The reset test holds rst_b low with unknown, floating and high inputs, releases it with running
clocks three times, and counts every edge of d2 at which lock is unknown. The flow bench runs the stock
OpenROAD flow with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views and d2 at
1.67 ns, half the VCO's ceiling. The inputs and the output are asynchronous to d2, so their paths are
cut, and ref_hit and fb_hit stay unclocked. The clock tree is built with no inserted latency, which
would leave the gate's enable less time than a register's clock-to-output delay at the slow corner.
The flow's reports hold no pulse width checks, so the bench runs OpenSTA on the routed gates and
their parasitics at both corners for them. The kit's enable flip-flops are not used, because at the
slow corner they need d2 high for 0.97 ns, more than half of its period.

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

Three planted faults must fail the testbench at tt: the run decoded one state early (a count of
15), a run of nine stages (a count of 17), and a skew pulse taken from the reference register alone,
which never sees the divider edge ahead.

The window itself is swept in Icarus by ``tests/test_lockdet_window.py`` on the RTL, with the edges
at every phase of d2 and d2 high for 0.9, 1 and 1.1 VCO periods, in steps of 0.02 T of the error. The
verdict of every edge must equal the count of d2 edges inside the skew pulse, at most one for a good
period, so no edge of two VCO periods or more is accepted and every edge within the shorter half of
d2 is.
