Design notes
============

These notes keep each design failure met while building cuypll, with its cause and its fix, and
the measurements that sized the long benches. Unless a note names another run, its figures come
from the bench it names, run with ``signoff sim`` on the schematic at the corner it gives, while
the block was being designed.

Simulation cost of the loop
---------------------------

The cost of a loop run is set by the ring. Its edges force small time steps, and every time point
costs a Newton solve of the whole circuit. The step limit also sets how well a period is resolved,
so it was chosen from the numerical floor of the period figures: the VCO with its prescaler,
divider and 100 fF load at a fixed control of 0.7715 V at tt, 100 ns, cycle-to-cycle variation over
the last 60 ns. With no noise in the run, everything read there is numerical. The decks are plain
ngspice runs with the sign-off header, one thread each, timed with ``time``.

.. list-table:: VCO alone at a fixed control, tt
   :header-rows: 1

   * - Step limit and options
     - Points a ns
     - Cycle-to-cycle (ps)
     - Frequency (MHz)
     - CPU (s)
   * - 5 ps, reltol 1e-4
     - 210
     - 0.08
     - 641.475
     - 38.7
   * - 10 ps, reltol 1e-4
     - 105
     - 0.13
     - 641.327
     - 22.3
   * - 15 ps, reltol 1e-4
     - 77
     - 0.30
     - 641.098
     - 18.0
   * - 20 ps, reltol 1e-4
     - 65
     - 1.33
     - 640.795
     - 16.2
   * - free steps, reltol 1e-4
     - 55
     - 6.09
     - 639.879
     - 18.2
   * - 15 ps, reltol 1e-3
     - 67
     - 0.18
     - 641.006
     - 14.0
   * - free steps, reltol 1e-3
     - 15
     - 153
     - 623.6
     - 7.2

Free steps read 6 ps of variation where the circuit has none, and move the frequency itself by
0.2%, so the 2.5 ps window that the first ``lock`` bench forced over its last 410 ns (about 164,000
points, as much CPU as 2 us of free run) was replaced by one limit of 15 ps over the whole run. With
the step held there, reltol can return to its default of 1e-3, and KLU in place of the default
sparse solver saves a little more. On 150 ns of the whole loop at tt the CPU time was 71.6 s with
reltol 1e-4, 61.5 s with KLU, 57.9 s with reltol 1e-3 and 48.8 s with both, at 77 and 67 points a
ns. Because the frequency still moves with the step, the ``lock`` bench's VCO search runs at
exactly the loop's settings, and its last round prints the numerical floor at those settings as
``lock.step_floor_ps``, held to 1 ps by a project row.

Step floor of the widened ring
   At 15 ps the floor read 1.1 ps at ss_cold, so the ``lock`` decks went to 12 ps. After the ring's
   starving mirrors and switches were widened, 12 ps read 1.00 ps at ff_cold in the locked run
   (``signoff sim signoff/cuypll.toml lock --corner ff_cold``, recorded in commit 47786a8), and 1.0 to 1.6 ps on the four copies of its last
   search round over 20 to 40 ns. The same deck at 10 ps read 0.59 to 0.71 ps (plain ngspice decks, same
   commit). The ``lock`` decks now limit the step to 10 ps, with reltol 1e-3 and KLU. The
   ``acquire`` deck keeps 20 ps, because it prints no period figure.

Cost of a locked run
   With the drawn VCO the whole loop costs about 9 ms of CPU a time point, and the step limit sets
   the points (84 a ns at 12 ps). A ``lock`` run at one corner takes about 17 to 21 minutes of CPU
   on a loaded machine: the two search rounds about 4 minutes, the open loop and the offset deck
   about 2, and 1.15 us of loop with its power-down tail the rest (``signoff sim
   signoff/cuypll.toml lock``, recorded in commit 47ed70b).

Step floor of the drawn ring
   A bare copy of the extracted VCO at each corner's lock voltage (the deck of the last search
   round, plain ngspice runs recorded in commit c9e03f0) read 0.02 to 0.40 ps at 10 ps, 0.02 to
   0.51 ps at 12 ps and 0.18 to 0.64 ps at 15 ps. The ``lock`` decks limit the step to 12 ps. A
   ``lock`` run at 15 ps then read a step floor of 0.947 ps at ff_cold against the 1 ps row
   (``signoff sim signoff/cuypll.toml lock --corner ff_cold,ss_cold`` with the step at 15 ps,
   before commit 47ed70b), so the step stayed at 12 ps.

Cuts to the CI cost
   Each cut was run against its own figures with ``signoff sim`` at one bench and one corner, on
   the extracted VCO and prescaler:

   - ``lock``: 12 ps steps, ten locked periods after the preset of the detector and pump, a first
     search round at 20 ps that only brackets 640 MHz, no third round, the first fb edge taken from
     the open-loop run, and one pump period in the offset deck (recorded in commit ecbb2fc). The
     open loop runs 80 ns in place of 110 ns, whose 50 ns of edges still read the frequency to a
     few parts in a million (commit 47ed70b).
   - ``prescaler``: a 40 ps step limit, 54 input periods and the divider's first two stages as the
     load, which halved a run with the low levels within 0.5 mV and the delays within 0.1 ps
     (recorded in commit ecbb2fc).
   - One ngspice thread a run through ``[spice] init``: eight runs side by side had run sixteen
     threads on eight cores.
   - Tried and dropped: nine locked periods (the settling figure rose to 3.1 ps at tt at a 15 ps
     step), KLU on the ``sequence`` deck (5% less CPU side by side with the default solver on a
     loaded machine), a step limit of a twentieth of the input period on the ``prescaler`` deck
     (no fewer points, because the edges set the step), and the default reltol of 1e-3 on
     ``sequence`` and ``startup`` (7% and none).

Kit cells from their layouts
   With the kit cells of the sequencer and the divider extracted from their layouts, 60 ns of the
   ``lock`` bench's loop deck at tt took 33.5 s of CPU against 29.8 s with the kit's plain cell
   netlists, 12% more (plain ngspice runs of that deck, recorded in commit c741d10).

Top cell in the lock bench
   The top cell with the detector's gates costs about 19 ms of CPU a time point at tt against
   about 5 ms for the analog loop: ten locked periods of it took 31 minutes for 96,389 points, and
   the whole ``lock`` bench at tt 41 minutes, against 12.4 before (``signoff sim
   signoff/cuypll.toml lock --corner tt`` with an earlier cut of the present detector in the locked
   run). The locked rows therefore stay on the analog loop, and a separate run of the top cell, one
   reference period to settle and four to measure, at 20 ps steps, gives the power. That run took
   8.5 minutes for 26,025 points and the whole bench at tt 22 minutes (the same command, recorded in
   commit c494926). In the fully loaded ``.ci/run`` of commit c565f4e
   the bench took 1675 s at tt, 710 s of it the top cell, and 900 to 990 s at the other corners.

Settling at ss_cold after the kit cells were extracted
   The ``lock_settling`` row read 4.95 ps at ss_cold against its 5 ps limit in the ``.ci/run`` of
   commit c565f4e, where it had read at most 1.68 ps with the kit's plain cell netlists. The offset
   deck shapes fb with two inverters, while in the loop the divider's extracted output flip-flop
   drives it, so the reference is placed some tens of picoseconds from where the loop balances and
   the slow pole is still moving it in the last windows (mean offset -22.4 ps at ss_cold and
   -27.3 ps at ss_hot). The row is met with 1% to spare. Driving the offset deck's fb from a toggling
   dfrbp_1, as the divider does, is the next step and has not been run.

CI cost of commit b9fef54
   ``.ci/run`` in a fresh clone of commit b9fef54 took 1993 s of wall time and 13378 s of CPU (223
   minutes), 12991 s of it in ``signoff run signoff/cuypll.toml``. From the run folders' file
   times the five ``lock`` runs took 5217 s (search rounds about 190 s, open loop and offset deck
   about 115 s and the locked loop about 740 s a corner), ``acquire`` 1394 s, the prescaler's 175
   runs 1235 s, ``precharge`` 707 s, ``vco`` 662 s, ``cp`` 556 s, ``sequence`` 477 s, ``lockdet``
   455 s and ``model`` 446 s. The ``precharge`` bench costs ten times its earlier 75 s because its
   ring now runs through pre, as in the loop, so that the VCO's bias filter charges through its
   bypass. Later runs of commits e9a637a and 15e767a, with the same figures, took 14388 s and
   14508 s (240 and 242 minutes). The aim of 180 CPU minutes is missed by 43 to 62 minutes, and
   this is open.

Architecture change: precharge split from the pump
--------------------------------------------------

The plan places the replica precharge inside the charge pump. It is a block of its own
(``precharge``, ports iref, pre, vctrl, vc1, vdd, vss), because it has its own bias input and its
own bench, and the pump then carries no pre port. The function is as planned. A k-scaled copy of
the VCO control device is fed during pre only and drives both filter nodes to the control voltage
for about 600 MHz. This change has not had an independent review.

Bias
----

The notes below were recorded in commit 449d2b4 unless they name another run.

Single-loop PTAT and CTAT core
   A resistor across the beta-multiplier diode took most of the current, so the core ran only at
   45 to 100 uA and rose 20% from 27 to 85 C. The PTAT and CTAT currents now come from two
   separate cores that are summed in one diode.

Beta multiplier with no running solution
   With K = 4 and about 12 kOhm the multiplier had only its zero-current state. K = 8 with a
   smaller resistor starts.

Standard-threshold PMOS mirrors
   A standard pfet_01v8 needs about 1.3 V of gate drive at 5 uA and -40 C, which left the CTAT
   follower in triode, so the current followed the supply. Low-threshold PMOS mirrors fixed it.

Start-up kicker latched on
   A kicker from the CTAT mirror gate to the Vgs node shorted the two and held a state of 28 uA
   with the kicker stuck on. An NMOS follower from vdd now lifts the Vgs node instead.

bias_ok during a supply ramp
   With en tied high, bias_ok rose at 0.65 to 1.3 V of supply before any current flowed, because a
   PMOS pull-up does not conduct that low. A poly pull-up replaced it, and the detector device was
   halved to put the threshold near half of the running current. A separate pull-up path for the
   detector also removed a 0.36 uA idle leak and a glitch at the en edge.

Ringing of the CTAT loop
   The local loop of the CTAT core rang at about 65 MHz. 1 pF at its gate node stopped the ringing
   but made ss_cold settle in 625 ns. 0.5 pF with a stronger kicker settles in 391 ns with one
   crossing of the 1% band. Without xcc the ``bias_loops`` bench gives 13 degrees of phase margin
   at 67 MHz at tt, which matches the ringing (``signoff sim signoff/cuypll.toml bias_loops
   --corner tt`` on a copy of the netlist, recorded in commit 63572f6).

Stability of the local loops
   Each core has one local loop, and no loop passes between the cores, because pgp and pgc reach
   the sum diode only through xmp3p and xmp3c. The ``bias_loops`` bench cuts each loop in a copy of
   the bias netlist and combines a voltage and a current injection by Tian's method, which keeps
   the loading on both sides of the cut and the DC operating point. The CTAT loop is cut at the
   gate of xmnbc and judged by its phase margin (row ``bias_ctat_margin``, at least 45 degrees).
   The beta multiplier is a positive loop with a gain below one, so it is cut at every gate that ap
   drives except xmn1p's own and judged by its largest loop-gain magnitude (row
   ``bias_ptat_peak``, at most 0.5). Row ``bias_kicker_off`` holds both kickers at least 200 mV
   off. At the five corners and the four supply crossings the CTAT margin is 48.7 to 68.8 degrees
   (least at ff_cold), the PTAT peak 0.334 to 0.354 and the kickers are off by 546 to 642 mV
   (``signoff sim signoff/cuypll.toml bias_loops`` at the corners and the supply crossings,
   recorded in commit 63572f6).
   The CTAT loop's DC gain falls to 7.4 at ss_cold and 11.7 at ff_cold at 1.62 V, because xmp1c
   keeps only 0.16 and 0.21 V there, so the CTAT current rejects the supply less well at those two
   points.

PTAT kicker left on at ff_cold
   The first run of ``bias_loops`` gave the beta multiplier a DC loop gain of +0.55 at ff_cold,
   that is negative feedback. The kicker's gate stp sat at 1.31 V in the running state, because
   the detector xmdp, at 1/5 of xmn1p, could not sink the 0.95 uA of the pull-up xmwp. The
   ``startup`` bench had not caught it, because its forced instance sat in the same state. xmdp is
   now 2/5 of xmn1p (w = 4 um). ``bias_startup`` is unchanged at 391 ns worst (ss_cold), and
   ``pump_start`` stays at 27.3 to 36.6 uA (recorded in commit 63572f6).

Charge pump
-----------

The pump sources and sinks the unit current (27 to 37 uA over the corners, 31.5 uA at tt) through
a complementary pass gate between each current source and its cascode, so vctrl only sees the two
cascode drains. While a side is off, its current is steered through a second pass gate into a
dummy cascode, which holds the source node (pu, nd) at its running voltage. The up cascode is a
low-threshold PMOS of 18/0.75 um and the sink cascode an NMOS of 11/0.75 um. The reference branches
repeat every pass gate and cascode so that the units see the same drain voltage.

``cp_offset`` gives the net charge of one in-phase reference period divided by the up current of
the same run, as a time, and the largest charge packet, the peak of the running integral of the
pump current in that period. Positive means net charge into vctrl. The table comes from
``signoff sim signoff/cuypll.toml cp_offset --corner CORNER`` and the ``cp`` bench on the
schematic, recorded in commit 21cd4de.

.. list-table:: Pump figures on the schematic
   :header-rows: 1

   * - Corner
     - Offset over 0.6 to 1.0 V (ps)
     - Largest packet (fC)
     - Systematic mismatch (%)
     - Worst of 40 mismatch samples (%)
     - Leakage into vctrl (nA)
   * - tt
     - -2.1 to 6.1
     - 2.40
     - 0.87
     - 2.09
     - 0.005
   * - ss_cold
     - -23.1 to -8.2
     - 2.80
     - 1.27
     - 2.94
     - 0.003
   * - ss_hot
     - -26.8 to 8.5
     - 2.81
     - 1.73
     - 2.92
     - 0.064
   * - ff_cold
     - 3.7 to 9.7
     - 2.77
     - 0.68
     - 2.02
     - 0.002
   * - ff_hot
     - 16.8 to 23.8
     - 2.77
     - 0.76
     - 1.72
     - 0.112

The notes below were recorded in commit 449d2b4 unless they name another commit.

Reference pin left open
   The pump's iref port was not connected to its reference diode, so the pump current was zero.
   The post script of the ``cp`` bench stops on a pump that does not run, which caught it.

Up switch leakage
   A low-threshold switch gave a 1.3% offset at ff_hot, and a minimum-length standard switch
   leaked 18.8 nA, about 51 ps of static phase offset. Every pass-gate device is now a
   standard-threshold device at L = 0.5 um, and the pump leaks at most 0.11 nA into vctrl (ff_hot,
   ``cp`` bench, recorded in commit 21cd4de).

Pump dead after en rose
   The first whole-loop run from enable never pumped, because the pump ran at 16 nA instead of
   32 uA. The up cascode bias pcas came from a diode fed from nb, and nb came through the same
   cascodes, so after en low had pulled nb to vss the two held each other off. The ``cp`` bench
   starts with en high and never saw it. pcas now takes its 4 uA from a branch of its own, and the
   ``cp_start`` bench with the project row ``pump_start`` raises en from power-down.

Charge dumped at every up edge
   The first locked run settled with fb about 300 ps ahead of ref, and ``cp_offset`` showed 20.7 fC
   of net up charge per period at tt. With the switch off, the source node pu rose toward vdd and
   emptied into vctrl at the next up edge. The idle current of each side is now steered into a
   dummy cascode, which holds pu and nd at their running voltages (recorded in commit 21cd4de).

Cascode source nodes bleeding into vctrl
   With the switch off, each cascode conducts until its own source node (pus, nds) falls below
   threshold, and that charge reaches vctrl over tens of ns. With an lvt 72/1.5 um up cascode and a
   sink cascode a tenth as large the two bleeds did not cancel, and ``cp_offset`` read 94 to 167 ps
   with packets of 4.6 to 6.1 fC. Short cascodes made the bleed follow vctrl through drain-induced
   barrier lowering (ss_hot -80 ps at 1.0 V with L = 0.5 um). At L = 0.75 um ss_hot moves by 35 ps
   from 0.6 to 1.0 V, so the cascodes are 18/0.75 um (up) and 11/0.75 um (sink), and the width of
   the sink cascode sets the balance (recorded in commit 21cd4de).

Bleed clipped near the top of the control range
   When vctrl comes within about 0.3 V of the running voltage of pus, the up cascode stops pus from
   falling and even conducts back from vctrl, so the up side loses part of its bleed charge. This
   sets the slope of the offset at ss_hot (8.5 ps at 0.6 V, -26.8 ps at 1.0 V) and at the
   low-supply crossings (recorded in commit 21cd4de).

Single devices against pass gates
   Single switches with half-size dummies were compared with complementary pass gates in
   ``cp_offset``, each with the detector's up_b pull-down sized for its best worst case. The dummy
   of a single switch adds to the bleed, and that scheme moved by more than 250 ps when the
   pull-down went from 0.5 to 1 um. The pass gates are kept because their worst offset is 27 ps
   against 49 ps, while the pump before either change read up to 167 ps (recorded in commit
   21cd4de).

Offset bench held a fixed current and control
   ``cp_offset`` divided the net charge by a fixed 32 uA at vctrl = 0.8 V, so it read 20% high at
   the slow corners and never saw the ends of the lock window. The deck now lets fb miss one edge
   so that it measures the up current itself, and it repeats the run at 0.6 to 1.0 V in steps of
   0.1 V. The trapezoidal rule rings on the held source's current by about 0.5 uA, which does not
   disturb the integral because the samples alternate (recorded in commit 21cd4de).

DC sweep cost
   Every point of the ``cp`` bench's DC sweeps fell back on gmin stepping, because the pump's bias
   nodes started from 0 V and the bias nodesets were fixed voltages 0.1 to 0.3 V off at the slow
   and fast corners. A mismatch sample cost 7.4 to 13.6 s of CPU. The nodesets now follow the
   supply and include the pump's bias nodes, none of the 200 samples falls back, and a sample costs
   1.6 to 2.7 s (``ngspice -b`` on the sample's deck, recorded in commit 21cd4de).

Supply crossings
   At slow silicon with 1.98 V and fast silicon with 1.62 V the offset moves up with the supply by
   35 to 80 ps, and the bleed is clipped earlier at the low supply. Fast silicon at 1.62 V misses
   the project limit of 50 ps at 1.0 V (-62.5 ps at 85 C) and reads -29 to -40 ps near its lock
   voltage of about 0.72 V. A wider pcas diode moved both supplies alike. A 6 um up pass-gate NMOS
   moved the offset by about -7 ps everywhere, and cascodes a third as wide steepened the slope
   (-106.7 ps at ff_hot, 1.62 V and 1.0 V). None narrowed the spread of about 110 ps, which is the
   bled charge of the two cascode source nodes, so all were dropped and the spread is open at the
   fast 1.62 V crossing (``signoff sim`` at the crossings, recorded in commits 21cd4de and
   c5ca980).

   .. list-table:: Crossings on the schematic, recorded in commit 21cd4de
      :header-rows: 1

      * - Case
        - Offset at 0.6 / 0.8 / 1.0 V (ps)
        - Largest packet (fC)
        - Systematic mismatch (%)
        - Reset pulse (ps)
      * - ss_cold, 1.98 V
        - 25.9 / 21.7 / 16.6
        - 3.45
        - 0.59
        - 278.8
      * - ss_hot, 1.98 V
        - 46.0 / 40.8 / 36.6
        - 3.54
        - 0.61
        - 312.2
      * - ff_cold, 1.62 V
        - -38.9 / -40.5 / -49.6
        - 1.77
        - 1.59
        - 306.2
      * - ff_hot, 1.62 V
        - -26.9 / -32.5 / -62.5
        - 2.31
        - 3.15
        - 297.5

Phase detector and sequencer
----------------------------

The detector drives the pump's pass gates directly. up and up_b each carry about 50 fF of gate and
wire, dn and dn_b about 20 fF. The ``pfd`` bench loads every detector with a pump and its bias
held at 0.8 V. On the schematic the reset pulse is 210 to 437 ps (290 ps at tt), the worst
true-to-complement skew 48 to 68 ps and the gain error 17.5 to 33.3 ps over the five corners
(``signoff sim signoff/cuypll.toml pfd --corner CORNER``, recorded in commit 21cd4de). The notes
below were recorded in commit 449d2b4 unless they name another commit.

Reset pulse too long
   The reset chain at L = 0.5 um gave 490 ps at tt. L = 0.25 um gives 299 ps.

Output skew
   The pass gate that balances the complementary outputs passed the rising edge slowly with a
   1 um PMOS, a skew of 18.5 ps at ss_cold. 1.5 um PMOS and 0.42 um NMOS give 8.2 ps.

Output stages sized for 15 fF
   The bench loaded every output with 15 fF, while the pump loaded up about four times as heavily
   as dn, so at ss_cold up was 400 ps wide at vdd/2 against 467 ps for dn. The bench now loads each
   detector with a real pump. The up-side and sink-side gates still hold their channels at opposite
   gate levels, so the widths at vdd/2 (up 268 ps, dn 312 ps at tt) do not give the charge, and the
   stages are sized on ``cp_offset`` (recorded in commit 21cd4de).

Up switch late at the slow corners
   At ss_cold the up cascode started to conduct about 250 ps after up_b fell, because pus had to
   be refilled first, so the pump read -58 ps. Doubling the pull-down of the up_b inverter (xuo4,
   2 um) turns the up switch on earlier where the edges are slow. Larger output stages shortened
   the pulses and cost more than they gained (-84 ps and -324 ps at ss_cold). The
   true-to-complement skew of 48 to 68 ps is therefore by design (recorded in commit 21cd4de).

Release from reset
   The locked run holds rst_b low until a falling reference edge. The hold case of the ``pfd``
   bench starts with both latches set, holds rst_b through the first reference edge and releases
   it at 70 ns. Every output stays at its reset level from 2 ns on at every corner and crossing
   (project row ``pfd_hold``), and the next pulses differ from the phase case by at most 9.7 ps
   (ff_cold at 1.62 V, recorded in commit 21cd4de).

Lag and lead not symmetric
   The series PMOS order in the four-input NOR made the reset delay depend on which input arrived
   last (1283 against 1319 ps at tt). Two half-width stacks in opposite order give 1307 against
   1305 ps.

Uneven pre
   pre from a NOR of two counter stages had different delays on its two edges and could glitch
   while the counter reset. pre now comes straight from a flip-flop and lasts 399.94 to 399.98 ns
   at every corner.

Broken order read as not measured
   The first post script of the ``sequence`` bench stopped when rst_div_b never rose, so a broken
   order read as a missing figure. A missing release now counts as the rest of the run and the
   count is printed.

VCO
---

Ring too slow
   The first ring reached only 402 MHz at a control of 1.1 V, because the copies of the
   prescaler input on every node doubled the estimated node capacitance. The floor, control and
   ceiling currents were raised.

No headroom under the summing mirror
   A standard PMOS summing diode needed 1.3 to 1.4 V, which left the floor and control devices in
   triode at 1.62 V. Low-threshold PMOS mirrors and a wider NMOS bias diode fixed it.

Switch-limited ring at the slow corners
   With the real bias the ring topped out at 660 MHz at ss_cold with the control at the supply,
   whatever the current. Three times wider ring switches and all currents scaled by 1.25 fixed
   it. Wider starving devices were tried and rejected, because they raised the floor and made the
   fast-to-slow ratio worse.

Ring too slow with drawn wiring
   With 3 fF of wiring on every ring node (about what the drawn prescaler puts on its input) and
   the tap copies resized to the drawn prescaler input (clock PMOS 0.7 um), the ring reached only
   609 MHz at ss_hot and a control of 1.1 V, and no 640 MHz crossing at all at 1.62 V
   (``signoff sim`` run ``vco3f_ss_hot``). The top of the curve was flat, because the stage stack
   had no headroom at 1.62 V. Raising the clamp or the switch widths alone did not help: the ratio
   of the ff_cold ceiling to the slow corners' frequency at 1.1 V stayed at 1.9 to 2.0 with
   standard-threshold switches, against the 1.64 that the two rows leave with 2% margin each. Part
   of that ratio is the bias (iref is 14.0 uA at ss_cold and 21.5 uA at ff_cold, because
   res_high_po moves by -15% and +14% over the process), and part is the supply, since the slow
   corners run at 1.62 V and the fast ones at 1.98 V. The fix was in the starving mirrors, which
   now run at low overdrive (every mirror device 2.75 times wider at the same current, PMOS
   70/0.5 um and NMOS 17.6/0.5 um), with switches 2.2 times wider and all bias currents 1.6 times
   larger. The ring is then current-limited at every corner, and the ratio fell to 1.36. The
   sweeps ran on a private copy of the bench points (one ngspice run a point, 30 ns each).

.. list-table:: Tuning curve of the current ring with 3 fF on every ring node (``signoff sim``, runs ``e1_vco_*``)
   :header-rows: 1

   * - Corner
     - Floor (MHz)
     - 0.5 V (MHz)
     - 1.1 V (MHz)
     - Supply (MHz)
     - Lock voltage (V)
     - Kvco at lock (GHz/V)
   * - tt
     - 421
     - 448
     - 930
     - 974
     - 0.720
     - 1.06
   * - ss_cold
     - 437
     - 441
     - 782
     - 803
     - 0.817
     - 0.79
   * - ss_hot
     - 425
     - 452
     - 783
     - 813
     - 0.793
     - 0.64
   * - ff_cold
     - 399
     - 415
     - 1011
     - 1067
     - 0.729
     - 1.34
   * - ff_hot
     - 350
     - 401
     - 909
     - 983
     - 0.766
     - 1.01

Kvco still spreads by a factor of 2.1 over the corners, lowest at ss_hot, where the top of the
curve bends over as the stack runs out of headroom.

Control path noise from the floor and clamp bias
   The jitter estimate read 65.0 ps at tt, 64.6 ps of it from the VCO's control path, referred to
   vctrl 760 nV/rtHz at 10 kHz and 145 nV/rtHz at 1 MHz. Each device's share of the control path
   (its vector in the bench's .noise run, weighted by the loop's shaping) put 84% of it in the chain
   that sets nbias: the bias block
   (46%, of which xmn3 21% and the two iref_vco output devices 10%), the nbias diode mnbias (31%,
   nearly all 1/f) and the reference mirror (3%). That chain is multiplied 4.25 times into the floor
   and about 13 times into the clamp. The floor and clamp gates (nbias_f) now take nbias through
   40 res_high_po_0p35 bars of l = 20 um in series (746 kOhm) and three MIM capacitors of 26 by
   26 um (4.1 pF), a corner near 50 kHz against the loop's crossover of 0.57 to 1.49 MHz. No DC
   current flows in the filter, so the tuning curve and Kvco did not move: the ``vco`` bench's
   figures at the five corners and at the supply crossings are those of the drawing without the
   filter to within 0.1 MHz (``signoff sim signoff/cuypll.toml vco``). The estimate fell to
   28.5 ps at tt with 27.6 ps from the control path (``signoff sim signoff/cuypll.toml model
   --corner tt``).

Filter start-up
   From a discharged filter, the floor and clamp would take the resistor's 3 us time constant to
   reach their current, longer than the lock time. A bypass across the resistor is closed while the
   sequencer holds rst_b low, from enable until the detector is released (about 510 ns at ff_hot
   to 820 ns at ss_cold), so that the reference current charges the capacitors. A second NMOS
   (mnoff, 1/0.5 um on en_b) empties them when en falls, because the charged floor device would
   otherwise draw its current through the vbp pull-up for microseconds and break the power-down
   limit 40 ns after en. The power-down current at tt reads 1.5 uA with it (``signoff sim
   signoff/cuypll.toml lock --corner tt``). The acquisition on transistors from enable at tt locks in
   2.245 us and raises lock at 3.17 us, as before the filter (``signoff sim signoff/cuypll.toml
   acquire --corner tt``). The loop model holds the VCO's frequency as a function of vctrl alone, so
   it does not see the filter's start. In the same bench at ss_cold, where the filter has the least
   time, the ring ran at 509 MHz in the last reference period of pre, against a landing of 552 MHz
   in the ``precharge`` bench, whose filter starts settled. The run reached the 0.2% band at 3.25 us from enable, as the model
   does at ss_cold, and stayed in it to the end of the run at 4.3 us. That is 1.05 us of holding,
   under the 1.5 us that the bench's post asks for, so the bench gives no figure there
   (``signoff sim signoff/cuypll.toml acquire --corner ss_cold``, the lock time read from its
   waveform without the holding margin).

Bypass on pre too slow
   The first bypass was an NMOS of 1/0.5 um closed by pre. The ``precharge`` bench then left nbias_f
   8.7 mV short of nbias at tt and 113 mV short at ss_cold when pre fell (``vco_filter_error_mv``),
   and at ss_cold the ring ran too slowly for the bench to read a landing frequency. The NMOS passes
   about 0.85 V with little overdrive at 1.62 V and -40 C, and the nbias diode takes most of the
   reference current while the capacitors charge. The bypass is now a PMOS of 4/0.35 um (lvt) closed
   by rst_b, wide enough that nbias sits below the diode's threshold while it charges, in its own
   well on nbias, so that it has no body effect. On a deck of the bias and the extracted VCO, with
   both started by en and the bypass closed, nbias_f was 0.8 mV short at 500 ns and 0.1 mV at
   600 ns at tt, and 5.2 mV at 700 ns and 1.1 mV at 800 ns at ss_cold. The whole loop with the
   pre-driven bypass had locked at tt in 1.45 us from enable (``signoff sim signoff/cuypll.toml
   acquire --corner tt`` at commit 4954dd0).

Copies started from an enable edge
   The VCO copies of the ``lock`` search and of the jitter estimate's ring run started from an
   enable edge, after which the filter would have been empty. They now start enabled from the
   operating point with osc held low, as the model's tables already did, with the bypass open as in
   lock. The ``precharge`` bench enabled the VCO 6 ns before pre fell, and now runs it enabled and
   held in reset through pre, as the loop does. Its landing reads 552.0 MHz at ss_cold and 581.3 to
   692.2 MHz at the other corners (``signoff sim signoff/cuypll.toml precharge``), against 552.4
   and 581 to 697 MHz before.

Attempts on the jitter rows
   Three attempts were made on jitter_rms and jitter_rms_corners. The bias filter above took the
   estimate at tt from 65.0 to 28.5 ps, and to 27.9 to 31.0 ps over the corners (``signoff sim
   signoff/cuypll.toml model`` at each corner). What remains of the control path at tt is mostly
   the 1/f noise of the NMOS starving mirror's diode mnsum (40%, 39 to 44% over the corners), of
   the floor device mnfloor (29%, 21 to 30%), of the five NMOS starving devices (8%), of the PMOS
   diode mpsum (6%) and of the bias filter's own resistors (6%, 5 to 10%). The second and third
   attempts gave mnsum, the starving NMOS devices and mnfloor four and sixteen times their area at
   the same W/L, on a copy of the extracted VCO in the model bench's noise deck (plain ngspice
   decks, recorded in commit cfedf9e). The control path fell to about 20 ps and 18 ps, where the
   thermal noise of the low-overdrive starving mirrors dominates. The 10 ps of the rows needs more
   overdrive in the starving mirrors than the stage stack's headroom at 1.62 V leaves, which is a
   new ring and not a resizing, so both rows stay missed with their best figures.

Precharge
---------

While pre is high, the block mirrors iref_pre into a replica of the VCO control device at eight
times its current (lvt NMOS of 144/0.5 um over 32 res_high_po_0p35 of l = 1.68 um and a clamp of
138.4/0.65 um on its own copy of the clamp bias) and connects the diode-connected replica to vctrl
and vc1 through pass gates. The feed is 53 times iref, less the current of a long NMOS (4.6/4 um)
whose gate is pre. With pre low, the reference mirror and the sink are off and both pass gates are
open, so the block draws only leakage. The ``precharge`` bench loads the ring with the prescaler and
div32, as in the loop, and reads the VCO frequency 14 to 30 ns after pre falls.

With the drawn VCO the landing is 552 MHz at ss_cold and 581 to 696 MHz at the other corners, so
precharge_start is missed at ss_cold (recorded in commit 6dea5ee). With the schematic ring it was
599 to 681 MHz at the corners and the supply and resistor crossings, except 443 and 452 MHz with
fast silicon and high resistance (``signoff sim signoff/cuypll.toml precharge --corner CORNER`` and
``signoff sim crossings/cuypll_crossings.toml precharge`` at the crossings, recorded in commit
af100af). The block draws 0.02 to 0.06 nA before the first pre. After pre falls, mpoff pulls the
reference node to the supply, and the feed mirror conducts a tail that averages 84 to 308 nA over
9 to 39 ns after pre (same runs, recorded in commit af100af) and 4.3 nA 400 to 500 ns after pre at
ss_hot (a plain ngspice deck of the block, recorded in commit af100af).

Cut switch nearly off
   The switch that connects the replica's reference diode was a PMOS driven by pre_b, with only
   about 0.76 V of gate drive, so the replica got well under its current and landed about 0.2 V
   short. An NMOS gated by pre replaced it (recorded in commit 449d2b4).

Ring without its divider load
   The first bench left osc without the prescaler and div32, and the replica then read 704 MHz at
   tt against 661 MHz with the load (``precharge`` bench at tt, recorded in commit af100af). The
   bench now loads osc with the drawn prescaler and div32.

Replica of the old control device
   After the VCO was redesigned, the replica still copied the old control device and landed at
   578 MHz at ss_hot and at 430 to 713 MHz over the crossings (``precharge`` bench at the corners
   and crossings, recorded in commit af100af). The replica now copies the new device, eight times.

Hot corners low with a plain copy
   With the feed at 25 times iref the new copy landed at 565 MHz at ss_hot, 566 MHz at ff_hot and
   688 MHz at ss_cold with 1.98 V. The ring needs 6 to 24% more current at 85 C than at -40 C,
   while iref is flat over temperature and rises with the supply. A long NMOS gated by pre now
   sinks part of a larger feed. Its mobility-limited current falls at 85 C and rises with the
   supply, which narrowed the landing from 565 to 688 MHz to 599 to 681 MHz. The feed and sink
   come from a linear fit to three runs with other values (``precharge`` bench, recorded in commit
   af100af).

High resistance with fast silicon
   At ff_cold and ff_hot with high resistance and 1.98 V the replica lands at 452 and 443 MHz. iref
   falls by 26% from low to high resistance at fast silicon, while the ring's current at 640 MHz
   does not depend on the resistors, so a feed taken from iref moves the wrong way. The best
   three-term fit of iref and transistor-set currents left 54 MHz of error against the 60 MHz that
   the row allows (plain ngspice decks of the ring at lock, recorded in commit af100af). With the
   drawn VCO the landing there is 490 and 471 MHz (``make crossings``, recorded in commit dfdffe6).
   This is open, and a precharge that measures the ring against the reference is the likely fix.

Reference diode out of headroom
   The reference diodes of the VCO and the precharge (PMOS of 2/1 um) needed about 1.4 V at
   ss_hot, which left the bias output at about 0.19 V, in triode at 1.62 V. iref at the VCO is
   14.0 uA at ss_cold and 1.62 V against 17.3 uA at 1.98 V, which adds to the supply dependence of
   the lock voltage (a plain ngspice deck of the bias and VCO, recorded in commit af100af).

vc1 late at the slow corners
   At 401 ns vc1 was 22 mV above vctrl at ss_cold and 29 mV below it at ss_hot, because the vc1
   pass gate had little gate drive at 1.62 V and slow silicon. It is now three times wider (12 and
   24 um). With vc1 settled, the landing moved from 599 to 585 MHz at ss_cold and from 603 to
   617 MHz at ss_hot (``precharge`` bench, recorded in commit 6dea5ee).

Refit for the drawn ring
   The drawn VCO has a new control device (18/0.5 um, clamp 17.3/0.65 um) and a floor of 4.25 times
   iref, and the replica follows it eight times. The feed and sink scaled from the last fit landed
   at 578 MHz at ss_cold and 766 to 802 MHz at the fast corners and tt. A linear model from two more
   runs gave a best point with 58 MHz of error. Its neighbour (feed 53 times iref, sink 4.6/4 um)
   is kept with 552 MHz at ss_cold and 581 to 696 MHz elsewhere (``precharge`` bench, recorded
   in commit 6dea5ee). The ratio of 1.26 between the ff_cold and ss_cold landings exceeds the 1.21
   that the window leaves, because the drawn ring's Kvco at ff_cold (1.70 GHz/V) turns each
   millivolt of replica error into more frequency. This is the third attempt on precharge_start, and
   the row stays open at ss_cold. The landing is above the prescaler's 300 MHz floor, so the
   detector sees the right sign of error. A frequency-locked step during pre is the scheme to try
   next (design review, row 26).

Prescaler layout
----------------

The prescaler is drawn by ``layout/prescaler.tcl`` from the kit's device generators and is
21.1 by 9.66 um (203.8 um2). One NMOS row holds, from the left, the enable inverter, the master
latch and the clock inverter, then the slave latch and the two output inverters, with a power-down
holder beyond each keeper. The PMOS row above sits in one n-well under the supply tap rail, and a
ground tap rail runs between the two rows. Every NMOS gate of the latches is contacted on the lower
side, where seven metal 2 tracks run at a pitch of 0.5 um, in this order from the top: slave,
master, a ground shield, master_b, slave_b, in and in_b. Sources run up to the ground rail on
metal 1, and each ratioed node rises from the drain block of its keeper and sampling device to its
PMOS load on metal 2. The load gates share one metal 1 line (en_b) at the foot of the PMOS row.
``make layout`` writes ``build/layout/prescaler.gds`` and the extracted netlist, and
``doc/layout_png.py`` draws ``doc/img/prescaler_layout.png`` from that GDS.

.. image:: img/prescaler_layout.png
   :width: 100%

Each latch reads, from its outer end, keeper, sampling device, foot, sampling device, keeper, so
that the keepers, the sampling devices and, above them, the loads of the true and complement nodes
stand side by side as mirror images about the foot. The drains of a keeper and its sampling device
form one metal 1 block, and the load sits above the block. The gate of each keeper is the
complement node, and its drop to the tracks is jogged 0.42 um outward, away from the drop of the
keeper's own drain node. The two tracks of a node pair have equal length, and every drop of a pair
reaches down to the lower of its two tracks, so each node passes under the other's track the same
number of times. The shield between master and master_b spans the master pair and is tied to
ground at the source of mnhm. The foot, a single finger of w = 1 um, is the one device that is not
symmetric about the latch axis.

The slave loads are 1.25 um wide and the master loads 1 um, both with l = 0.3 um. A wider load is
raised in the PMOS row so that its gate contact stays on the en_b line.

Power-down state
~~~~~~~~~~~~~~~~

With en low all four loads are off. The holders below set a state that no sampling device
opposes whether the input stops high, stops low or keeps running, and d2 stays low. All holders
are 0.42/0.15 um. The NMOS holders sit beyond the keepers and join their nodes on metal 2 over
them, and mphsb and mpds sit in the PMOS row beside the slave loads.

.. list-table:: Power-down holders
   :header-rows: 1

   * - Device
     - Node
     - Gate
     - State while disabled
   * - mnhm
     - master
     - en_b
     - low
   * - mnhmb
     - master_b
     - en_b
     - low
   * - mnhs
     - slave
     - en_b
     - low
   * - mndsb
     - slave_b
     - vss
     - off dummy, same load as mnhs
   * - mphsb
     - slave_b
     - en
     - high
   * - mpds
     - slave
     - vdd
     - off dummy, same load as mphsb

The ``prescaler_off`` bench drives the prescaler from a copy of the resized ring stage at 640 MHz
with the divider's first two stages on d2, takes en low at 3 ns, lets the input run for 4.5 ns
more and then rests it low, as the VCO holds osc while disabled. It prints the prescaler's supply
current over 2 ns from 2 ns after the input stops (``prescaler_off.idle_na``) and the highest d2
level from 2 ns after en falls (``prescaler_off.out_mv``), because an output edge under way when
en falls still leaves within about 1.3 ns at ss_cold. On the extracted block at the five corners
the idle current is 0.02 to 56.2 nA (the most at ff_hot) and the highest d2 level 1.8 to 2.6 mV
(``signoff sim signoff/cuypll.toml prescaler_off --corner CORNER``, recorded in commit dfdffe6).
While the input still runs, the clock inverter keeps switching in_b and draws about 4 uA at ff_hot
(schematic, recorded in commit bb9a208).

The redrawing cut the coupling between master and master_b from 1.32 to 0.57 fF. Each master node
carries about 6 fF of wiring and each slave node about 7.6 fF, of which the largest part
(2.2 to 2.7 fF) is to vss, and the input port adds 3.7 fF to the ring node that drives it
(``signoff extract signoff/prescaler.toml prescaler``, recorded in commit 78d5d48, against the
first drawing of commit 02a5476).

``signoff run signoff/prescaler.toml`` ended SIGNOFF PASS on the sources of commit 144b57b, with
DRC clean in KLayout and in Magic's full rules, LVS matched, the planted fault caught and
prescaler_range met on the extracted block at every corner. No case at 300 MHz or 1.2 GHz
miscounted, the worst low level was 178 mV (ss_hot, 1.2 GHz) and the delay 278 to 770 ps. In
prescaler_mismatch at ss_cold and 1.2 GHz none of 40 samples failed, with a worst low level of
103 mV against 469 mV for the first drawing (``signoff sim signoff/cuypll.toml prescaler --corner
ss_cold``, recorded in commit 144b57b, and recorded in commit 02a5476 for the first drawing). All
four mismatch cases have since run in the loop's sign-off, and in ``.ci/run`` on a fresh clone of
commit 5d3ad37 no sample of the 160 miscounted (recorded in commit 6f1afb0).

The notes below were recorded in commit 02a5476 unless they name another commit.

Top cell named after the save path
   Magic's ``save`` to a path under the build folder renamed the top cell to the path, and the GDS
   then held no cell ``prescaler``. The script now writes the GDS only.

N-well overlap of the supply tap
   The tap rails ended 0.1 um inside the n-well at both ends of the block, under the 0.18 um of
   diff/tap.10 (Magic, full rules). They now stop 0.3 um inside the block edge.

GDS removed as an intermediate file
   The first ``layout`` target made the GDS only on the way to the extracted netlist, so make
   deleted it afterwards. It is kept as precious.

Ratioed nodes too slow with the drawn wiring
   The first drawing gave 4.9 fF on master and 6.4 fF on slave, about 1.5 fF of it between the
   nodes of a pair. On the schematic the divider counted at ss_cold and 1.2 GHz with 1.5 fF on the
   ratioed nodes, missed 2 edges with 2 fF and 19 with 2.5 fF, and the drawing cannot come near
   1.5 fF because each track must cross the block. The four PMOS loads are therefore twice as wide
   (w = 1 um, l = 0.3 um). With 3 fF a node they divided there with 470 ps of delay, against
   519 ps for the first loads with 1 fF.

Slave clock late with the drawn wiring
   With the wider loads the extracted block still missed 19 edges at ss_cold and 1.2 GHz, because
   in_b carried 3.7 fF of wiring, 0.9 fF of it to in, and the weak clock PMOS opened the slave too
   late. The clock inverter now sits between the latches with its PMOS gate wire 1 um from in_b
   (0.71 fF left), and mpck is widened from 0.42 to 0.7 um in proportion to the drawn load.

Power-down holders against the sampling devices
   The first holders held master high and master_b low, and the sampling device pulled master low
   against its holder whenever the input was high. The disabled block drew 74 uA at ff_hot with
   the input running and 122 uA with it held high, against 92.7 nA with it held low
   (``prescaler_off`` bench on the schematic, recorded in commit 78d5d48). Both master nodes are
   now held low, which turns every master device off, and slave_b is held high.

Shield between the master tracks alone
   A ground track between the master tracks left 1.28 fF between the two nodes, most of it from
   each node's drop to the neighbouring keeper gate drop 0.32 um away. The keeper gate drops are
   now jogged 0.42 um outward, and the coupling is 0.57 fF (``signoff extract
   signoff/prescaler.toml prescaler``, recorded in commit 78d5d48).

Holder drains on the tracks
   The first holders reached their nodes through drops to the tracks, so the slave nodes carried
   8.6 fF and the extracted block missed 19 edges at ss_cold and 1.2 GHz (``prescaler`` bench with
   mismatch, recorded in commit 78d5d48). The NMOS holders now join their nodes on metal 2 over the
   keepers, the PMOS holder of slave_b and its dummy sit beside the slave loads, and the track
   pitch is 0.5 um in place of 0.7 um (recorded in commit 144b57b).

Slave pair held by one PMOS holder
   With slave_b held high through mphsb alone, the keeper of slave_b held that node low against the
   weaker holder whenever en fell with slave high, so d2 stayed high at ff_cold and the block drew
   111 uA there (``prescaler_off`` on the schematic of commit 4d717a9, recorded in commit 144b57b).
   mnhs now pulls slave low, which turns that keeper off.

Slave too slow in mismatch
   With 1 um slave loads the redrawn block counted at ss_cold and 1.2 GHz without mismatch, but 22
   of 40 mismatch samples failed there with low levels up to 807 mV, because the slave nodes rose
   too slowly under the longer tracks and the holder. Slave loads of 1.25 um restored the count on
   the worst sample (``prescaler`` bench, recorded in commit 78d5d48).

Planted wide pull-up
   The planted fault ``prescaler_wide_pullup`` widens the four loads ten times in the schematic and
   the layout. The wide loads do not fit the PMOS row, so the patch draws them in rows above the
   block and reaches them on metal 3, which keeps LVS matched. The fault is judged by
   ``signoff/prescaler.toml`` against prescaler_range, because the whole-loop configuration
   simulates the extracted layout and a patch to the schematic alone changes nothing there
   (recorded in commit 78d5d48).

VCO layout
----------

The VCO is drawn by ``layout/vco.tcl`` from the kit's device generators and is 169.3 by 29.6 um
(5010 um2), of which the floor and clamp bias filter takes the left 95 um. The five ring stages are identical columns at a pitch of 7.2 um in one row, all in
the same orientation. Each column holds, from the supply rail down, the PMOS starving device
(8 fingers of 12.25 um), the PMOS switch (2 fingers of 3.3 um), the NMOS switch (one finger of
3.3 um) and the NMOS starving device (6 fingers of 4.1 um). The switch gates meet in one metal 1
block in the gap between the two halves, and the switch drains are joined by a metal 2 line
across it. The tap copy of the prescaler input (clock inverter copy and foot copy) stands to the
right of the switches in every column, fed from the column's own output. In stage 5 that slot is
empty because osc leaves the block, and in stage 3 the tap copy is the first buffer stage. The
starving gates run the length of the row on metal 1 (vbp under the PMOS starving devices, vbn
over the NMOS ones), and metal 2 straps at the column edge carry the supplies to the tap copies.

The row is folded, in the physical order 1, 5, 2, 4, 3, so that no node runs back along the whole
row. Every ring node is one metal 3 track two column pitches and one input offset long (15.4 um),
with one via stack at its driver's output line and one at its receiver's input line. The two
nodes that span only one pitch (ring3 and osc) run on past their ends, so every track has the
same length. Three track levels 1.4 um apart carry the five nodes, and the output and input lines
of every column reach all three levels, so every drop has the same length as well.

The summing mirrors are copies of the starving devices in two more columns left of the row
(mpsum, mpcopy, mnsum). The enable devices and mnhold sit in the gap of the mpcopy column, and
mnctrl sits in the gap of the mpsum column above mnclamp. Further left are the floor, reference
and bias devices and the four res_high_po bars of the degeneration, with cs and cl on metal 3.
The nbias line is cut between mpfloor's drain and mnfloor, so that the floor and clamp gates form
nbias_f. The output buffer is placed right of the row, each finger of its l = 0.15 um devices drawn
as a device of its own, because the generator alternates the gate contacts of narrow multi-finger
devices between the two sides.

The bias filter stands left of the degeneration. Its 40 resistor bars, one generator array at a
pitch of 0.83 um, are joined in series by metal 1 straps alternately at the bottom and the top, so
that both ends are at the top. The three MIM capacitors lie over the bars and to their left. Their
bottom plates are joined on metal 3 and taken to the ground rail at the left end, so that the
plate on nbias_f is shielded from the substrate and the bars. The top plates are joined on metal 4
above the plates and come down on metal 2 beside the last bar to nbias_f, the bypass mprst and the
discharge device mnoff. mprst stands in its own n-well with a tap on nbias above it. nbias returns from the first bar on metal 3 above the capacitors.
nbias_f reaches the floor and clamp gate line on metal 3, and en_b reaches mnoff on metal 3 from the
enable inverter. The ground rail and its tap run under the whole filter, and the n-well and supply
rail stop at the bias devices. The filter adds 197 fF of wiring to nbias_f, and the ring nodes keep
7.69 to 7.82 fF (osc 6.74 fF), as before. ``make layout`` writes ``build/layout/vco.gds`` and the extracted
netlist, and ``doc/layout_png.py`` draws ``doc/img/vco_layout.png`` from that GDS.

.. image:: img/vco_layout.png
   :width: 100%

The schematic keeps each device at its total width. Signoff's LVS merges the parallel fingers of
the layout before it compares sizes, so the schematic needed no change for the fingers. The
schematic's wire estimates on the drawn nodes were removed, because the extracted netlist now
carries the wiring.

.. list-table:: Wiring capacitance of the first drawing (``signoff extract signoff/vco.toml vco``, Magic, "c", recorded in commit 3f9d2c9)
   :header-rows: 1

   * - Node
     - Schematic estimate (fF)
     - Extracted (fF)
     - Largest parts (fF)
   * - ring1
     - 3
     - 7.66
     - 1.65 to vss, 1.41 to osc, 0.92 to ring2
   * - ring2
     - 3
     - 7.72
     - 1.40 to ring3, 1.30 to vss, 0.92 to ring1
   * - ring3
     - 3
     - 7.79
     - 1.81 to vss, 1.40 to ring2, 0.87 to ring4
   * - ring4
     - 3
     - 7.74
     - 1.17 to vss, 1.02 to vdd, 0.89 to p4
   * - osc
     - 3
     - 6.75
     - 1.41 to ring1, 1.22 to vss, 0.83 to p5
   * - tap1, tap2, tap4
     - 1
     - 1.02, 1.01, 1.02
     - 0.40 to the tapped ring node
   * - buf1, buf2, buf3
     - 1
     - 2.00, 2.44, 6.46
     -
   * - vbp, vbn, nbias
     - 1
     - 64.1, 29.6, 8.8
     - 40.0 of vbp to vdd

The four inner ring nodes agree within 0.13 fF. osc is 1 fF lighter because its slot has no tap
copy, and in the loop the prescaler's input wiring (3.5 fF, see the prescaler's table) takes its
place. About 3.3 fF of every ring node couples to the other ring nodes. Much of that is between
a stage's own input and output, where it counts twice.

.. list-table:: Tuning curve of the first drawing (bench ``vco`` in ``signoff/vco.toml``, ``signoff run signoff/vco.toml``, recorded in commit 3f9d2c9)
   :header-rows: 1

   * - Corner
     - Floor (MHz)
     - 0.5 V (MHz)
     - 1.1 V (MHz)
     - Supply (MHz)
     - Lock voltage (V)
     - Kvco at lock (GHz/V)
   * - tt
     - 321
     - 339
     - 722
     - 758
     - 0.920
     - 0.63
   * - ss_cold
     - 315
     - 318
     - 602
     - 621
     - none
     - none
   * - ss_hot
     - 314
     - 333
     - 612
     - 637
     - none
     - none
   * - ff_cold
     - 318
     - 329
     - 797
     - 844
     - 0.860
     - 0.89
   * - ff_hot
     - 291
     - 329
     - 733
     - 792
     - 0.926
     - 0.67

With the loop configuration (``signoff sim signoff/cuypll.toml vco --corner ss_hot,ff_cold``,
recorded in commit 3f9d2c9), ff_cold
read 801 MHz at 1.1 V, a ceiling of 851 MHz and 329 MHz at 0.5 V in that first drawing.
ss_hot read 613 MHz at 1.1 V and had no 640 MHz crossing, so vco_high was missed.

Ring too slow with the drawn wiring
   The extracted ring runs about 22% below the schematic with its 3 fF estimates at every corner
   (612 against 783 MHz at ss_hot with the control at 1.1 V), because every ring node carries
   6.8 to 7.8 fF of drawn wiring. A spacing of 1.4 um between the track levels in place of
   0.8 um took only 0.1 to 0.25 fF off a node. Six PMOS starving fingers in place of eight, at a
   column pitch of 5.4 um, took off another 0.35 fF but made the column too tall for the supply
   tap (LU.3, P diffusion more than 15 um from an N tap), so it was not kept. The wiring that is
   left sits mostly inside the column: the source stripes beside the drain stripe of each switch,
   the input block and input line beside the output line, and the tracks over the substrate.

Ring resized for the drawn wiring
   The ring was resized on the extracted netlist itself, with the layout rebuilt for each try
   (a few seconds) and a private copy of the bench points run on it. Scaling the mirror devices
   and the control device by 1.4 and keeping the clamp and floor at their first ratios met the
   slow corners (746 MHz at ss_cold and 1.1 V) and the ceiling (1135 MHz at ff_cold), but lifted
   the floor to 537 MHz at tt and 602 MHz at ss_cold with 1.98 V, where the lock voltage fell under
   0.5 V and the vco bench found no crossing between its points (``signoff sim`` runs
   ``e3_vco_*``). The floor now takes a smaller share (8.5/1 um, 4.25 times iref) and the clamp a
   larger one. The clamp cannot grow past four fingers of 4.3 um above the ground rail, so it has
   a shorter channel (17.3/0.65 um). With the clamp at l = 0.7 and 10 um of floor the floor device
   reached the rail and shorted vbp to ground. The starving mirrors are 98/0.5 um (PMOS) and
   24.6/0.5 um (NMOS), the NMOS in six fingers. The ring nodes now carry 7.69 to 7.82 fF (osc
   6.76 fF), about what the first drawing had.

.. list-table:: Tuning curve of the resized drawn VCO in the loop configuration (``signoff sim signoff/cuypll.toml vco``, runs ``e4_vco_*``)
   :header-rows: 1

   * - Corner
     - Floor (MHz)
     - 0.5 V (MHz)
     - 1.1 V (MHz)
     - Supply (MHz)
     - Lock voltage (V)
     - Kvco at lock (GHz/V)
   * - tt
     - 375
     - 404
     - 949
     - 1000
     - 0.727
     - 1.22
   * - ss_cold
     - 387
     - 391
     - 746
     - 769
     - 0.861
     - 0.77
   * - ss_hot
     - 371
     - 400
     - 761
     - 794
     - 0.836
     - 0.66
   * - ff_cold
     - 358
     - 377
     - 1100
     - 1169
     - 0.713
     - 1.70
   * - ff_hot
     - 312
     - 373
     - 1017
     - 1109
     - 0.729
     - 1.34

Kvco spreads from 0.66 GHz/V (ss_hot) to 1.70 GHz/V (ff_cold), wider than the plan's 0.89 to
1.18. The ceiling keeps 2.6% of margin at ff_cold and the slow corners 6% at 1.1 V.

Switches out of reach of the well tap
   The PMOS starving fingers of 12.25 um put the switch diffusion more than 15 um from the supply
   tap at the top of the block (LU.3, 45 places). Minimum length on the starving PMOS (68.6/0.35 um,
   the same W/L) kept the fingers short, but the ring then reached only 690 MHz at ss_cold and
   1.1 V. A small n-well tap at the supply strap of every column, level with the switches, fixed it
   with the sizes unchanged.

Drop to vbn on a source stripe
   With mnsum in six fingers its last source stripe came under the via that drops vbn from the
   mpcopy drain bar (metal 1 spacing). The drop now stands 0.43 um to the right of that stripe.
   The ring sizes must be set again for the drawn load. This is still open.

Metal notches at via pads
   A via pad wider than the wire it joins left notches under 0.14 um on metal 1 at the
   resistor bars and on metal 2 at the bar under each NMOS switch source (m1.2, m2.2). Those
   bars are now drawn at the full height of the pad.

Buffer wiring overwrote the output folder
   The buffer loop reused the name of the script's output folder variable, so ``gds write`` went
   to a folder named clk_out. The loop variables were renamed.

Standard cells of the divider missing
   With the prescaler, bias and div32 given through the configuration's ``[spice] include``,
   ngspice found no sky130_fd_sc_hd__dfrbp_1, because signoff adds a standard cell's netlist only
   for cells that it reads in the deck. The ``vco`` deck now includes the three loads itself. In
   ``signoff/cuypll.toml``, where they are listed cells, signoff replaces those copies with the
   listed views.

Planted contact fault failed to build
   The fault ``vco_missing_contact`` leaves out the via from the source of stage 2's NMOS switch
   to its starving device. Built with ``make layout``, the extraction step refused the layout that
   no longer matches, and signoff counts a failed build as no catch. The fault builds only the
   GDS (``make build/layout/vco.gds``), and LVS catches it with n2 split in two. Its patch was
   made again for the script with the filter, whose new procedure moved the context by eight
   lines.

Metal 3 notch at the top plate's via
   The first drawing of the filter joined the metal 3 pads of the top plate's via3 and via2 with a
   narrower wire, which left a 0.26 um notch between the pads (m3.2). One rectangle now covers both
   pads.

Benches
-------

The notes below were recorded in commit 449d2b4 unless they name another commit.

Slope points off the bend of the tuning curve
   At slow silicon with low resistance and 1.98 V (crossing ss_cold_rlo) the ``vco`` bench gave no
   figures, because the curve bends between the coarse points at 0.5 and 0.7 V (564 and 694 MHz)
   and the interpolated slope points fell 40 mV below 640 MHz. The bench now takes a second pair
   around the first pair's crossing when that crossing is more than 10 mV from their middle, and
   it then read 0.651 V and 1.02 GHz/V there (``make crossings`` on the sources of commit c9e03f0,
   extracted VCO and prescaler, recorded in commit c9e03f0).

Crossing page never written
   ``make crossings`` stopped when ``signoff sim`` exited with 1 for a missed row, before the page
   generator ran. The target now accepts that exit status, and the generator stops instead on a
   row that no run measured (recorded in commit c9e03f0).

Lock voltage found without wire loads
   The first ``lock`` search ran the VCO copies without the 5 fF wire loads of the top cell, so it
   found 0.734 V at tt where the loop settled at 0.770 V. The search now carries the same wire
   loads as the top cell.

Search too slow
   The first search ran twelve VCO copies with their whole divider for 60 ns, more than 13 minutes
   of CPU a round. Only the first divider stage reaches the prescaler, so the search now loads it
   with that stage alone and runs seven copies for 40 ns.

ngspice control code
   A failed ``meas`` in a control block voids the whole run, each ``tran`` starts a new plot, and a
   control loop cannot read a ``.param``. The VCO bench keeps its figures in variables, reads the
   run length from the ``.tran`` line and takes the floor point in its post script.

Fault run that crashed
   With the planted wide pull-ups the prescaler output stops, and the post script then failed on
   its divider check after printing the miscount, so the fault counted as a crash and not as a
   catch. The divider check is now skipped with a message when there are too few output edges.

Prescaler bench left behind by the ring
   After the ring's switches and starving devices were widened, the starved stages that feed the
   prescaler in its bench still had the first sizes. The bench stages now copy the ring's devices
   and take a starving current scaled to the input frequency (about 120 uA at 640 MHz, recorded in
   commit fc8f188).

Filter current read as pump current
   The first ``cp_start`` deck connected the filter to the held control node, and the charging
   current of C1 through R (about 60 uA at first) swamped the pump current. The deck now holds
   vctrl with a source and puts 1 pF on vc1 (recorded in commit fc8f188).

Locked run read its own settling
   The first ``lock`` bench released the dividers on a reference edge, so the first fb edge came 2
   to 6 ns late, and the detector started in whatever state the operating point gave (dn on at
   ss_cold, which pulled vctrl down by 370 mV in 120 ns). After 3.4 us the slow pole still carried
   that error. The bench now starts with every latch preset and the divider three d2 edges from
   its wrap, times the first fb edge in a run of 40 ns with ref held low and places the first
   reference edge on it (recorded in commit 98386a7).

Preset of C1 off the loop's voltage
   Each 0.1 mV left on C1 needs tens of ps of phase error over the slow pole to remove, so the
   filter preset must be the loop's own lock voltage. The loop held open at the search's voltage
   gives the correction from its own output frequency, -0.002 mV at tt and -0.09 mV at ss_cold and
   ss_hot with the search at the loop's step settings, against about 2 mV without them (recorded
   in commit 98386a7).

Loop started in phase with a pump offset
   Started with fb on ref, a loop whose pump needs 220 ps of offset took about 1 us to get there.
   A copy of the detector, pump and filter at three fixed skews of fb now gives the skew of zero net
   charge, and the reference is placed there. With the pass-gate pump the estimate reads -12 ps at
   tt and the loop settles at -1 ps (recorded in commit 98386a7).

Too few reference periods
   With 10 locked periods the first pump read a change of 64 ps between the last two windows. With
   14 periods and the pass-gate pump the change was 0.2 ps at tt and 0.5 ps at ss_cold and ff_cold
   (``lock`` on the schematic with the extracted prescaler, recorded in commit 98386a7). The run
   went back to ten periods once the preset below was added (recorded in commit ecbb2fc).

First pump event from the operating point
   With 10 locked periods and 12 ps steps the settling figure read 9.6 ps at ss_hot, and fb moved
   from -23.9 to -46.1 ps against ref in the first period alone. The operating point leaves the
   series nodes of the detector and the pump's switch nodes up to 0.6 V from where a period in lock
   leaves them, and the charge that they share at the first edge raised vctrl by 1.2 mV against
   0.4 mV at later edges. The offset deck's copy at -50 ps now keeps these nodes, and their values
   before its second reference edge preset the loop. The settling figure then read 0.3 to 1.9 ps at
   the five corners (``signoff sim signoff/cuypll.toml lock --corner CORNER``, extracted VCO and
   prescaler, recorded in commit ecbb2fc).

Long locked run
   The sign-off configuration stops a lock run after 40 minutes, so the first long run gave no
   figures. ``make lock-long CORNER=ss_hot`` now runs 60 reference periods (6.1 us of loop, 4051 s
   of CPU) through ``crossings/cuypll_long.toml``, whose only change is more time. The last four
   periods read a phase offset of 20.93 ps and a change of 0.02 ps, against 20.90 ps and 1.70 ps
   in the ten-period run, and after the first 600 ns single edges stay between -18.8 and -21.0 ps,
   so the short run's figure stands within about 2 ps (extracted VCO and prescaler, recorded in
   commit 6f1afb0).

Loop model
----------

The model (model/pll_model.sv under Verilator) takes its blocks from runs at each corner through
``cuypll/characterise.py``: the VCO's tuning table in the loop's surroundings, Kvco from a pair
10 mV either side of 640 MHz, the pump's up and down currents over the whole control range, the
detector's reset pulse with the pump as load, the prescaler and divider delays, the curve that the
precharge of vctrl and vc1 follows, the time from en to bias_ok, and R, C1 and C2 fitted to an AC
sweep of the filter. At tt the table and Kvco agree with the ``lock`` bench's search to 0.3 mV and
0.8%, the reset pulse with the ``pfd`` bench to 1 ps and bias_ok with the ``startup`` bench to
1 ns. The model bench takes 99 to 130 s of CPU a corner, nearly all of it in the characterisation
(``signoff sim signoff/cuypll.toml model --corner CORNER``, recorded in commit 1690e6a). The notes
below were recorded in commit 6050f81 unless they name another commit.

Divider's first edge
   The five ripple stages count down, so fb rises one d2 edge after release, through the whole
   ripple (1.07 ns at tt, 1.76 ns at ss_cold). A first model that assumed an up counter put the
   first fb edge 16 d2 edges late, about 50 ns ahead of the reference. The characterisation now
   counts the d2 edges from release to the first fb edge.

Sampled margin at ff_cold
   With R at 13.0 kOhm the sampled phase margin was 50.0 deg at ff_cold, on the limit, because
   Kvco at lock there is 1.69 GHz/V against the 1.18 GHz/V of the plan. A sweep of R and C2 on the
   same parameters, outside the project's targets, showed that R is the lever and C2 moves the
   margin by under 1 deg. R is now 10.4 kOhm (two res_high_po of l = 4.26 um), the lowest margin is
   53.1 deg at ff_cold and the lock time at ss_cold falls from 3.65 to 3.25 us (``signoff sim
   signoff/cuypll.toml model --corner ff_cold``).

Table deck cost
   One deck with all 19 VCO copies of the tuning table took 115 s of CPU at tt, because every time
   step waits for the copy that converges last. The table now runs in decks of four from the
   bottom of the curve up, each stopped at 5.6 periods of the fastest ring below it, in about 45 s.

Table deck cut short
   At ss_hot the characterisation failed because the deck's stop time was written with four digits
   (1.089e-08 s) where its reader expected 1.08923e-08 s. The stop is now written in full.

Filter fit
   A linear least-squares start for R, C1 and C2 returned negative values, because the unknowns
   differ by about 20 decades. The columns are solved at unit norm and a Gauss-Newton refinement
   follows, and the worst residual is below 1e-6 relative.

Precharge time constant
   Started from the ``precharge`` bench's operating point, vctrl sat at 0.65 V from leakage and
   dipped before rising, which gave 35 ns. The deck starts the filter at 0 V, as the loop has it
   after en.

Precharge landing
   The model first took vctrl 400 ns after pre rises as the final value of one exponential from
   0 V, so it started the loop 2.2 mV low at tt, 5 mV at ss_hot and 9 mV at ss_cold. The replica
   stays near 0 V for about 20 ns, slews, and then settles on a tail that is slower than its start
   at the slow corners. The characterisation now fits an exponential to the last 2% of the change
   on vctrl and on vc1 (34 ns at tt, 109 ns at ss_cold), and the model follows that curve.
   The model's lock time moved from 2.145 to 2.245 us at tt, equal to the acquisition on
   transistors, and from 3.045 to 2.945 us at ss_hot, while the other corners and the margins did
   not change (recorded in commit 1690e6a).

Precharge fit under the swapped filter
   The fit refused a time constant over twice the stretch it was fitted on. Under the
   ``filter_swap`` fault the tail at ss_cold is 177 ns over 62 ns, so the model bench stopped
   there instead of reporting the lost margin. The model reads the curve only up to the fall of
   pre, so the fit is now held only to the samples (0.1% of the change, recorded in commit
   7cf1d0a).

Divider delay step
   At the table's 20 ps step the divider delay read 6 to 14 ps long against a 5 ps run and moved by
   8 ps between runs. The pair deck uses the ``lock`` bench's 12 ps step, where the error is about
   3 ps.

Ring start-up in the table
   A ring started from the operating point runs its first two periods about 0.2% short while the
   starving mirrors settle, and initial conditions on the ring nodes did not help. Those periods
   are left out of every frequency.

First detector pulse
   The first detector pulse after the operating point is 9 ps wider than the second, so the reset
   pulse is read on the second reference edge, as the ``pfd`` bench does.

Time step
   The model advances in 5 ps steps. A check of lock time at 5 and 2.5 ps could not resolve its 1%
   limit, because lock time moves in whole reference periods (3.1 to 5.4% of it). The bench now
   prints the largest difference of vctrl at the reference edges of the two acquisitions (row
   ``model_step``, at most 7.5 uV, which is 1% of the 0.2% lock band at the steepest Kvco). The
   runs read 0.55 to 4.3 uV (recorded in commit 1690e6a).

Agreement with the transistors
   From 20 mV below the lock voltage at tt the transistor loop moved vctrl by 7.70 mV over four
   reference periods and the model by 7.88 mV, 2.3%, with the first fb edge within 0.01 ps
   (``signoff sim signoff/cuypll.toml agreement --corner tt``, extracted VCO and prescaler, 7.3
   minutes of CPU, recorded in commit 5aa6008).

Landing below the window
   The precharge lands at 443 to 490 MHz at some crossings (design review, row 29). The model with
   each corner's parameters and the precharge moved to land there locks in 2.25 to 3.45 us from
   enable, so the acquisition still fits in 4 us (Verilator model runs with the parameters of
   ``make model-parameters`` and the precharge voltage set by hand, recorded in commit 8699851).
   The crossings' own block parameters were not characterised.

Top cell and lock port
   The top cell lost its lock pin when the lock detector's gates moved out of ngspice into a replay
   in Icarus. ``cuypll`` (spice/cuypll_top.spice) now holds the analog loop ``cuypll_loop``
   (spice/cuypll.spice) and the detector's gates ``lockdet`` (spice/lockdet.spice), which ``make
   lockdet-spice`` writes with Yosys's write_spice. The loop benches instantiate ``cuypll_loop``
   alone and keep the replay. The gates' 57 clock pins would load d2 with 102 fF at tt, so the top
   cell drives them through one clkbuf_4, which adds 2.1 fF to d2. The buffer's delay is left out of
   the replay and was not simulated. The ``top`` bench holds the whole top cell disabled for 80 ns,
   and at the five corners lock stays within 0.001 mV of ground and the macro draws 0.70 to 5.0 uA
   (``signoff sim signoff/cuypll.toml top --corner CORNER``, recorded in commit 5aa6008).

Cost of the model and lock detector benches
-------------------------------------------

Wall times come from the file times of the runs of ``.ci/run`` (``signoff run signoff/cuypll.toml``)
on fresh clones of commits 6def1bc and 5d3ad37, one thread a run and eight runs side by side
(recorded in commit 4a70f13). The ``lock`` runs took 7724 s against 5500 s, and ``acquire``, at
4.3 us in place of 3.85 us, 1960 s against 1289 s. The new benches took 639 s (``model``), 498 s
(``agreement``) and 131 s (``lockdet_flow``, ``lockdet`` and ``lockdet_reset``), and the planted
faults 200 s, most of it the model bench under the swapped filter. The ``vco`` bench's two-stage
divider load cut it from 815 to 749 s. The unchanged open-loop deck of the ``lock`` bench took 73 s
in the earlier run and 114 s alone on the idle machine afterwards, so the machine ran about 1.5
times slower than in the earlier run. That run took 264 CPU minutes, of which the new benches, the
new faults and the longer acquisition account for about 37.

Jitter estimate
---------------

ngspice has no periodic noise analysis, so the jitter row is an estimate: the control path of the
VCO (control device, degeneration, floor and starving mirrors, the bias filter and the bias feeding
them) from .noise with the ring's switches left out and its stage supplies held at their conducting
level, the ring's own white noise from the closed form of Hajimiri, Limotyrakis and Lee ("Jitter and
phase noise in ring oscillators", IEEE Journal of Solid-State Circuits, 1999), the pump from .noise
with up and dn held on and scaled by the reset pulse's share of the period, the filter's R as 4kTR,
and the 50 ohm reference source over its 200 ps edge. Each is shaped by the sampled loop with the
model's parameters at the corner. The model bench runs the estimate at every corner, and the
project row jitter_rms_corners holds it to the 10 ps of jitter_rms, as a stretch row like the
specification's. The bench prints each source, the share of the degeneration and of the bias
filter's resistors in the control path (both must be above zero, so that a silent resistor model
fails the run), and the largest devices of the control path, with the fingers of an extracted
device summed. It writes the output phase spectra that it integrates to ``jitter_spectra.csv`` in
its run folder, from which ``doc/plots.py`` draws the datasheet's phase noise curve.

.. list-table:: Estimate with the bias filter (``signoff sim signoff/cuypll.toml model --corner CORNER``, extracted VCO)
   :header-rows: 1

   * - Corner
     - Total (ps)
     - Control path (ps)
     - Ring (ps)
     - Filter R (ps)
     - Pump (ps)
     - Bias filter R (% of control path)
     - Crossover (MHz)
   * - tt
     - 28.5
     - 27.6
     - 4.5
     - 5.4
     - 1.8
     - 6.3
     - 1.03
   * - ss_cold
     - 31.0
     - 30.1
     - 6.0
     - 4.0
     - 1.8
     - 8.7
     - 0.61
   * - ss_hot
     - 27.9
     - 26.6
     - 7.1
     - 4.5
     - 1.7
     - 9.6
     - 0.57
   * - ff_cold
     - 29.6
     - 28.8
     - 3.2
     - 5.6
     - 1.7
     - 5.4
     - 1.49
   * - ff_hot
     - 28.1
     - 27.2
     - 3.8
     - 6.0
     - 1.6
     - 6.9
     - 1.26

The reference source adds under 0.1 ps at every corner.

Control path noise
   The estimate read 58.8 ps at tt with 13.0 kOhm and 65.0 ps with 10.4 kOhm in the loop filter,
   against the 10 ps of the stretch row, 64.6 ps of it from the VCO's control path. The floor and
   clamp bias filter (VCO, Control path noise from the floor and clamp bias) took the control path
   to 26.6 to 30.1 ps over the corners. It is still the largest source, now set by the 1/f noise of the
   NMOS starving mirror and the floor device (VCO, Attempts on the jitter rows), so jitter_rms and
   jitter_rms_corners stay missed.

Pump run with no noise plot
   A .noise run whose input source had no AC value wrote no noise plot, so the pump's first run
   gave nothing. The hold source now carries ``ac 1``.

Grids of .ac and .noise
   ``ac dec 20`` and ``noise dec 20`` put their points at different frequencies, so the
   transconductance is interpolated onto the noise frequencies before the noise is referred.

Lock detector
-------------

The first detector sampled ref and fb on both edges of d2 into windows of one-VCO-period slots
and accepted a reference edge whose divider edge was at most one slot away. The notes up to
Reference stopping on transistors concern that design. The present detector (rtl/lockdet.sv,
described in the lock detector page) samples a skew pulse on both edges of d2 and judges one
period at each falling edge of fb, and the notes from Power over the limit on concern it. The
figures below come from ``make lockdet-flow``, the ``lockdet_reset`` bench and ``signoff sim
signoff/cuypll.toml lockdet --corner CORNER`` unless a note names another run. The notes up to
Reference stopping on transistors were recorded in commit 8699851 and those from Power over the
limit on in commit c494926, unless they name another commit.

Port named ref
   ref is a SystemVerilog keyword, so the port is ref_in in the RTL and ref only in the SPICE
   subcircuit.

Fake first edge after reset
   The sample registers reset low, so a reference already high at release looked like a rising
   edge, and with fb running lock rose after 15 real periods in the first d_cosim run. Every sample
   register now resets high.

Falling-edge registers too slow
   At the flow's slow corner (ss, 100 C, 1.60 V) a register takes 0.9 ns from clock to output, so
   with 0.2 ns of setup the half-cycle transfer of 0.835 ns could not close, and the falling-edge
   register also failed its removal check. The falling-edge sample is now held by a latch open while
   d2 is high and taken by a rising-edge register, so every timed path is a whole cycle.

Latch race in simulation
   Verilator ran the latch ahead of the rising-edge registers, so the register took the latch's new
   value on the edge that opens it, and the window gained a whole slot on the positive side (5.0 ns
   accepted against a bound of 3.62 ns at a divider delay of 1.07 ns). Under Verilator alone the
   latch is a falling-edge register, which holds the same value when read, while Icarus, Yosys and
   the flow take the latch.

Wrong latch cell
   Yosys's dfflibmap picked the kit's isolation latch (lpflow_inputisolatch_1) and ignored
   -dont_use. Latches are mapped with the stock flow's cells_latch_hd.v to dlxtp_1.

Window of two slots
   A window of two slots, -(2 + f) T < e <= (3 - f) T, was tried so that every edge within 2 T
   would pass. At the ss_cold divider delay of 1.763 ns it accepted -2.13 T to +2.87 T, so a
   reference edge 4.4 ns after the divider edge counted as good and sixteen of them raised lock. A
   ruler of one VCO period cannot both take every edge within 2 T and refuse every edge beyond, so
   the window is back to one slot, -(1 + f) T < e < (2 - f) T. Samples two slots apart are one d2
   cycle apart whatever the duty cycle, so no edge of 2 T or more passes at any divider delay,
   mismatch or supply. The Icarus sweep of ``tests/test_lockdet_window.py`` holds both bounds for
   d2 high 0.9, 1 and 1.1 T, and the flow closes with setup slack +0.067 ns and hold +0.162 ns. On
   the model lock rises 3.366 us after enable at tt against 3.066 us with two slots, and 4.365 us
   at ss_cold, inside the 5.6 us that the testbench allows (recorded in commit 1313695). In the
   acquisition on transistors at tt, with the gates replayed on the run's edges, lock rises
   3.566 us after enable against 3.166 us with two slots, and 1.321 us after the output is within
   0.2% (``signoff sim signoff/cuypll.toml acquire --corner tt``, 1405 s of CPU, recorded in commit
   06df108).

Ruler stretched by the pump
   During the pump pulse of a large error the ring's speed changes, and the ruler with it. A guard
   of 0.2 T was set from tt, where two periods around the edge spanned 2.127 T. At ff_cold, where
   Kvco is 1.59 GHz/V against 1.16 GHz/V at tt, the span reached 2.263 T, past 2.2 T, so a correct
   detector could have taken an edge that the bench calls bad. The guard is now 0.3 T, which also
   covers the aperture and the unequal halves of d2. With steps of up to 2.4 T the span is 2.269 T
   at ff_cold, which leaves 0.03 T (47 ps) of aperture (recorded in commit 1313695).

Testbench limits from the detector's formula
   The bench computed its good and bad limits from the detector's own window formula, so a wrong
   window could not fail it. The limits are now 0.7 T and 2.3 T, from the two VCO periods of the
   lock rule and the guard, and the planted fault lockdet_window restores the two-slot window and
   fails the bench (recorded in commit 1313695).

Count of 17 passed
   The check "lock low after 17 good edges" fired only with 17 clean edges before the next
   reference edge, so a detector counting 17 passed (lock at 3.2158 us in place of 3.1158 us at
   tt), and the bench also paired the release edge that the detector never sees. Lock must now be
   high once the last 16 judged edges were good, and the release edge is not paired. Because a
   recovery can pass through edges between the limits, the events case also holds the detector
   alone in reset for 250 ns while the loop stays locked, and lock must rise at exactly the 16th
   edge after release. The planted faults lockdet_count15 and lockdet_count17 both fail there
   (recorded in commit 1313695).

Phase step read too early
   The model takes a new reference delay from the second reference edge after it is set, so the
   first edge with the step can come 200 ns later. The check 200 ns after each step passed only
   because the steps fell just before a reference edge, and it failed once the case was lengthened.
   Lock is now read 400 ns after each step (recorded in commit 1313695).

Bench on old parameters
   The bench read model/parameters from an old model run. It now characterises the VCO and
   prescaler at its own corner in the same run, as the model bench does, and row lockdet_corners
   holds the failures at 0 at every corner. A run takes 102 s of CPU at tt and 106 to 115 s at the
   other corners (recorded in commit 1313695).

Setup slack
   Binary lock and watchdog counters gave -1.14 ns at the slow corner. A 16-bit thermometer and two
   Johnson counters gave -0.21 ns, and a register stage of its own for the verdict -0.097 ns. The
   asynchronous reset was then taken off every register but the samples, the windows, the reset
   synchroniser and lock, which clear synchronously while reset is held with d2 running, and
   set-type flip-flops (1.16 ns from clock at the slow corner) were kept out. Setup slack was then
   +0.053 ns and hold +0.115 ns.

lock as an output path
   A 20% output delay on lock failed by 0.30 ns, because the clock tree's insertion delay counts
   against it. lock is a slow status level that any reader must synchronise, so it is a false path
   in the constraints.

Gates inside the loop
   Through ngspice's d_cosim, Icarus stopped the acquisition at tt with "time reversal in Icarus
   Shim VPI" at 3.216 us, where the analog solver abandoned a time step that Icarus had already
   run past, and lock then read half the supply (recorded in commit 541cecc). As XSPICE models in
   ngspice's event-driven simulator the gates ran correctly, but 600 ns of the acquisition took
   410 s of CPU against 325 s without them, because every digital event sets an analog time point,
   and the full acquisition passed the bench's 40 minutes (runs on the sources of commit 541cecc,
   recorded in commit 6def1bc). A first XSPICE model of a21o_1 also named an inner node x, which
   ngspice, blind to case, took for the output X. lock drives nothing in the loop, so the benches
   now replay the run's edges of d2, ref, fb and rst_div_b into the same netlist in Icarus after the
   run. A test gives lock rising at 1.641 us and falling at 2.541 us for the same stimulus in the
   replay, in the XSPICE models and in d_cosim.

Reference stopping on transistors
   ``make reference-stop`` ran the whole loop at tt from its lock voltage for 30 reference periods
   and then none, with the detector's XSPICE gates inside the loop (on the sources of commit
   541cecc, extracted VCO and prescaler, recorded in commit 4a70f13). Lock rose at 1.641 us and
   fell 299 ns after the last reference edge, about 72 d2 cycles as the ring slowed, and at the end
   the ring ran at its floor of 376 MHz with vctrl at 0.21 V. The run took 56 minutes of wall time
   on one core, so it stays outside CI. The target now replays the run's edges into the gates after
   the run and has not been run since that change.

Power over the limit with the detector running
   The ``power`` row was read on the analog loop alone, 2.39 mW at tt, and the benches ran the
   detector's gates only with en low, from the kit's cell netlists, which carry no junctions and no
   wiring. The ``lock`` bench now adds a run of the top cell at tt, from the locked run's preset,
   with the detector's gates clocked and every kit cell as extracted from its layout. With the
   first detector it read 3.35 mW against the 3 mW limit (``signoff sim signoff/cuypll.toml lock
   --corner tt`` on commit c741d10, which still has that detector). Its 57 registers and latches
   were clocked by d2 at 320 MHz whatever the loop did. On a plain deck of the detector and its
   clkbuf_4 alone at tt, driven by a 320 MHz clock and 10 MHz edges, they drew 0.78 mW and the
   buffer 0.14 mW. The present detector clocks 19 pins at every edge of d2 and its lock run only
   after a judgement, and on the same deck it draws 0.26 mW and its clkbuf_2 0.06 mW (plain ngspice
   decks with the kit's cells extracted, recorded in commit c494926). The top cell then reads
   2.74 mW at tt, 2.42 mW of it the analog loop (``.ci/run`` of commit c565f4e).

Clock gate enable late at the slow corner
   The flow's clock tree delayed the ungated registers by about 0.7 ns to match the gated run
   registers behind the clock gate, so an enable launched by those registers and passed through
   three gates reached the gate 0.47 ns after its setup time at the slow corner. The enable now
   comes straight from a register, and the tree is built with no inserted latency, which left
   -0.17 ns on the path from period_good, an enable flip-flop, to the run. The last stage of fb's
   synchroniser now holds low until armed, so the end of a period is one gate from registers. After
   the changes of the next notes, which added logic on the same paths, the pair of samples, the end
   of a period and the verdict each take a register stage, and the slack is +0.019 ns for setup and
   +0.045 ns for hold (``make lockdet-flow`` on commit c494926, the same in the ``.ci/run`` of
   commit c565f4e). The worst path is now inside the gated run, whose
   clock never comes on two cycles running, although the timing takes it as a whole cycle.

Enable flip-flop too slow for a half period
   The flow's metrics give setup and hold slack but no pulse width checks. OpenSTA on the routed
   gates with their parasitics found that period_good, mapped to an enable flip-flop (edfxtp_1),
   needs d2 high for 0.97 ns at the slow corner and gets 0.87 ns. The kit's enable flip-flops are
   now not used, in Yosys and in the flow, and the ``lockdet_flow`` bench runs that check at both
   corners for the project row ``lockdet_pulse_width``, +0.23 ns at the slow corner (the same
   runs; the check was found by the independent review of the detector, recorded in commit
   c494926).

First judgement from a stale synchroniser
   fb's synchroniser still read the low of reset for two d2 cycles after fb had risen. At every
   start-up on the model fb's first edge came just before reset_n, so the detector armed at once and
   judged that period good with no pulse seen, and lock rose after 15 observed edges. The
   synchroniser now reads high in reset and the pulse registers stay clear until the detector is
   armed, so an edge before arming is never counted. The testbench counts edges from 16 ns after
   the release, just over the longest time that arming takes at 640 MHz (found by the independent
   review on the model's edges in Icarus, recorded in commit c494926).

Next period judged bad after a cleared pulse
   After a bad period with the pulse still high, such as a missing reference edge, the samples
   still held the pulse for two cycles after resync had cleared it, so the next period was judged
   bad too, and with one reference edge missing in every 17 lock never rose. resync now clears the
   samples with the pulse registers, and bad restarts when period_good takes it, dropping the pair
   registered just before (found by the same review, recorded in commit c494926).

Net named error
   The skew pulse was first the net error, and the ngspice runs of the command benches, which fail
   on any line of the log with that word, failed on the operating-point listing of the top cell.
   The net is skew (recorded in commit c494926).

Skew pulse wider than the error
   On transistors the skew pulse lasts the clear path of its two registers beyond the second edge.
   On a plain deck of the detector alone with edges 0.8 ns apart, it was 0.43 to 0.48 ns wider than
   the error at tt, 0.75 to 0.80 ns at ss_cold and 0.30 to 0.33 ns at ff_hot. The detector then
   refuses more and never accepts more, and the always-good band on transistors is the shorter half
   of d2 less this time (plain ngspice decks with the kit's cells extracted, recorded in commit
   c494926).
