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
   (``signoff sim`` run ``lock_e1_ff_cold``), and 1.0 to 1.6 ps on the four copies of its last
   search round over 20 to 40 ns. The same deck at 10 ps read 0.59 to 0.71 ps (plain ngspice runs in
   ``floor``). The ``lock`` decks now limit the step to 10 ps, with reltol 1e-3 and KLU. The
   ``acquire`` deck keeps 20 ps, because it prints no period figure.

The whole loop then costs about 5.8 CPU minutes a simulated microsecond at tt (1.3 us of loop in
7.5 min). One ``lock`` run at tt takes 10.6 min of CPU in all: 58 s for the three search rounds,
62 s for the open-loop check of the preset, 56 s for the pump's zero-charge skew, 16 s to time the
first fb edge and 7.5 min for 1.4 us of loop and its power-down tail.

CI cost with the drawn blocks
   In ``.ci/run`` on a fresh clone of commit 421c7d9 (eight cores, every core busy), the loop's
   sign-off took 17811 s of CPU in 2250 s. Estimated from the file times of each run folder, the
   five ``lock`` runs took 163 minutes, 22 of them in the main locked run at ss_cold (1.4 us of loop
   and the power-down tail) and about 10 in the search, open-loop and offset decks. The prescaler's
   160 mismatch samples and corner runs took 58 minutes, ``acquire`` 32 minutes, the ``vco`` runs
   17 minutes and every other bench 27 minutes together. The drawn VCO (widened starving mirrors,
   186 capacitors in its extracted netlist) and the 10 ps step limit roughly doubled the cost of a loop run against
   the schematic figures above. The whole of CI, at 309 CPU minutes, is over the aim of 180, and the
   ``lock`` and ``acquire`` runs are over 25 minutes each. This is open. A step limit of 12 ps
   (the step floor read 0.12 to 0.24 ps at 10 ps with the drawn ring), ten locked periods in place
   of fourteen (the settling figure reads 0.1 to 1.5 ps against its 5 ps limit) and a 10 ps step on
   the prescaler bench are the next cuts, each to be checked against its own figure.

Step floor of the drawn ring
   A bare copy of the extracted VCO at each corner's lock voltage (the deck of the last search
   round, 40 ns, variation over the last 20 ns, plain ngspice runs in ``/work/runs/s7/floor``) read 0.02 to
   0.40 ps at 10 ps, 0.02 to 0.51 ps at 12 ps and 0.18 to 0.64 ps at 15 ps, with 4014, 3348 and
   2681 points. The ``lock`` decks now limit the step to 12 ps, 17% fewer points than 10 ps with
   half the 1 ps limit to spare; 15 ps would leave a third.

Cuts to the CI cost
   Each cut was run against its own figures with ``signoff sim`` at one bench and one corner, on
   the extracted VCO and prescaler and the other blocks' schematics:

   - ``lock``: 12 ps steps, ten locked periods (after the preset of the detector and pump below),
     a first search round at 20 ps (it only brackets 640 MHz for the next), no third round (the
     open-loop run corrects what a 10 mV round leaves), the first fb edge taken from the open-loop
     run in place of a run of its own, 110 ns of open loop in place of 150, and one pump period in
     the offset deck in place of two. Runs ``/work/runs/s7/lock2_*``: 902 to 1040 s of CPU each,
     with eleven runs on the eight cores, against 1640 to 1890 s of wall time in the CI run above.
   - ``acquire``: 30 ps steps and 3.85 us in place of 20 ps and 4 us (the lock-time measurement
     needs 1.5 us past lock). Run ``/work/runs/s7/acquire_tt``: lock at 2.245 us, as at 20 ps,
     in 1099 s of CPU against 1828 s of wall time in CI.
   - ``prescaler``: a 40 ps step limit, 54 input periods in place of 62, and the divider's first
     two stages as the load in place of the whole div32, whose later stages do not reach the
     prescaler. At ss_cold with two samples (runs ``psc_new`` and ``psc_old``) the two-stage load
     took 43.5 s of CPU against 86.6 s, with the low levels within 0.5 mV and the delays within
     0.1 ps.
   - ``vco``: the even and odd periods at lock at a 10 ps step limit in place of 5 ps.
   - Signoff's deck runs took ngspice's default of two threads, so eight runs side by side ran
     sixteen threads on eight cores: one prescaler sample took 30.0 s of CPU in 16.0 s with two
     threads and 23.0 s with one, on a loaded machine. ``[spice] init`` now sets one thread a run
     in each configuration.
   - Tried and dropped: the default reltol of 1e-3 on the ``sequence`` deck saved 7% of its points
     and on ``startup`` none.

CI cost after the cuts
   ``.ci/run`` in a fresh clone of commit 5d3ad37 (eight cores, every core busy) took 1441 s of
   wall time and 10621 s of CPU, 177 minutes against the aim of 180. The loop's sign-off took
   10225 s of CPU in 1336 s. From the run folders' file times: five ``lock`` runs 5500 s (the
   longest 1193 s, at ff_cold), ``acquire`` 1289 s, the prescaler's 175 runs 1148 s, ``vco`` 815 s,
   ``cp`` 520 s, ``sequence`` 509 s, ``cp_offset`` 250 s, ``startup`` 182 s, ``pfd`` 101 s,
   ``precharge`` 75 s and the rest 19 s. A lock run at a corner costs about 330 s for its search,
   open-loop and offset decks and about 770 s for 1.15 us of loop with its power-down tail (96,300
   points, 84 a ns), near 11 minutes of CPU a simulated microsecond with the drawn VCO at 12 ps
   steps. The CPU time is
   within the aim by only 2%; the next cuts would be the two-stage divider load in the ``vco``
   bench (it carries the whole div32, about 130 of its 380 devices) and fewer cycles in the
   prescaler bench.

Architecture change: precharge split from the pump
--------------------------------------------------

The plan places the replica precharge inside the charge pump. It is a block of its own
(``precharge``, ports iref, pre, vctrl, vc1, vdd, vss) because it has its own bias input and its
own bench, and the pump then carries no pre port. The function is as planned: a k-scaled copy of
the VCO control device is fed during pre only and drives both filter nodes to the control voltage
for about 600 MHz. This change has not had an independent review.

Bias
----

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
   crossing of the 1% band. On a copy of the netlist without xcc, the ``bias_loops`` bench gives
   13 degrees of phase margin at 67 MHz at tt, which matches the ringing.

Stability of the local loops
   The block has two local loops, one in each core, and no loop passes between the cores, because
   pgp and pgc reach the sum diode only through xmp3p and xmp3c. The ``bias_loops`` bench cuts each
   loop inside a copy of the bias netlist that signoff hands over. The copy moves the named device
   terminals off the loop's net to a new net, by device and terminal name, and stops if a device is
   missing or its terminal sits on another net. The two ends become ports of the copy, and the
   testbench joins them through a zero-volt source with a current source into the moved side. Every
   cut is simulated twice in the same AC run, once with 1 V of AC in the series source and once with
   1 A into the moved side, in two copies of the block. The loop gain is combined from the two runs
   by Tian's method (Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2)), which holds with the loading on
   both sides of the cut and leaves the DC operating point untouched.

   The CTAT loop is cut at the gate of the follower xmnbc, the only gate on gc. The cut holds the
   negative loop through xmnac, the positive loop through xmnbc's drain and the PMOS mirror, and
   the kicker xmsc, so the figure is the net loop gain of the core. It is judged by its phase
   margin at the unity crossing with the least margin (row ``bias_ctat_margin``, at least 45
   degrees).

   The beta multiplier is cut at every gate that ap drives except the diode xmn1p's own: the eight
   units of xmn2p and the kicker's detector xmdp. Its loop is positive with a gain below one, so a
   phase margin means nothing there. Its largest loop-gain magnitude over frequency is judged
   instead (row ``bias_ptat_peak``, at most 0.5). A loop whose magnitude stays below one at every
   frequency can never encircle -1, and 0.5 keeps 6 dB of gain margin. The loop gain T is given
   with 1 + T as the return difference, so a negative-feedback loop has positive T at DC and the
   beta multiplier has negative T.

   The bench prints the PTAT and CTAT shares (at the drains of xmp3p and xmp3c) and the three
   output currents into consumer diodes at the operating point of every copy, and stops if one is
   under half of 4, 5.5 and 19.4 uA, because the .nodeset could land in the zero-current state.
   It also prints the least source-to-gate voltage of the two kickers (row ``bias_kicker_off``, at
   least 200 mV). The sweep runs from 1 kHz to 10 GHz at 50 points a decade. One run of the bench
   at tt took 1.3 s of CPU with signoff around it, of which ngspice took 0.4 s.

   .. list-table:: ``bias_loops`` on the schematic
      :header-rows: 1

      * - Corner
        - CTAT phase margin (deg)
        - CTAT crossover (MHz)
        - CTAT DC gain
        - PTAT DC gain
        - PTAT peak of abs(T)
        - Kickers off by (mV)
      * - tt
        - 52.7
        - 18.0
        - 74.6
        - -0.342
        - 0.342
        - 588
      * - ss_cold
        - 68.8
        - 17.0
        - 7.39
        - -0.354
        - 0.354
        - 642
      * - ss_hot
        - 57.5
        - 12.0
        - 42.6
        - -0.341
        - 0.341
        - 576
      * - ff_cold
        - 48.7
        - 27.6
        - 92.6
        - -0.344
        - 0.344
        - 603
      * - ff_hot
        - 51.7
        - 16.9
        - 87.0
        - -0.337
        - 0.337
        - 546
      * - ss_cold at 1.98 V
        - 51.1
        - 20.4
        - 88.4
        - -0.343
        - 0.343
        - 619
      * - ss_hot at 1.98 V
        - 55.1
        - 12.3
        - 83.9
        - -0.334
        - 0.334
        - 565
      * - ff_cold at 1.62 V
        - 58.6
        - 26.2
        - 11.7
        - -0.354
        - 0.354
        - 622
      * - ff_hot at 1.62 V
        - 54.0
        - 16.7
        - 46.0
        - -0.343
        - 0.343
        - 557

   The peak of abs(T) of the beta multiplier lies at DC at every corner. The CTAT loop's DC gain
   falls to 7.4 at ss_cold and 11.7 at ff_cold at 1.62 V, because xmp1c keeps only 0.16 and
   0.21 V across it there (gc at 1.46 and 1.41 V). The loop is still stable, but the CTAT current
   rejects the supply less well at those two points.

PTAT kicker left on at ff_cold
   The first run of ``bias_loops`` gave the beta multiplier a positive DC loop gain of 0.55 at
   ff_cold, that is negative feedback. The kicker's gate stp sat at 1.31 V in the running state,
   because the pull-up xmwp gives 0.95 uA at ff_cold and the detector xmdp, at 1/5 of xmn1p, could
   sink only about a fifth of the 4.2 uA branch current. The ``startup`` bench showed the same state after the en edge and the
   supply ramp, with 22.66 uA out instead of 22.46 uA, and had not caught it because its forced
   instance sat in the same state. xmdp is now 2/5 of xmn1p (w = 4 um), which sinks about 1.8
   times the pull-up at ff_cold. ``bias_startup`` is unchanged at 391 ns worst (ss_cold), and
   ``pump_start`` stays at 27.3 to 36.6 uA over the five corners.

Charge pump
-----------

The pump sources and sinks the unit current (27 to 37 uA over the corners, 31.5 uA at tt) through
a complementary pass gate between each current source and its cascode, so vctrl only sees the two
cascode drains. While a side is off, its current is steered through a second pass gate into a
dummy cascode, which holds the source node (pu, nd) at its running voltage. The up cascode is a
low-threshold PMOS of 18/0.75 um and the sink cascode an NMOS of 11/0.75 um. The reference branches
repeat every pass gate and cascode so that the units see the same drain voltage.

The figures below come from ``signoff sim`` on the schematic. ``cp_offset`` gives the net charge
of one in-phase reference period divided by the up current of the same run, as a time, and the
largest charge packet, which is the peak of the running integral of the pump current inside that
period. Positive means net charge into vctrl.

.. list-table:: Pump and detector together, in-phase offset (ps) at each control voltage
   :header-rows: 1

   * - Corner
     - 0.6 V
     - 0.7 V
     - 0.8 V
     - 0.9 V
     - 1.0 V
     - Largest packet (fC)
     - Up current at 0.8 V (uA)
   * - tt
     - 6.1
     - 3.6
     - 1.7
     - -0.2
     - -2.1
     - 2.40
     - 31.45
   * - ss_cold
     - -8.2
     - -14.8
     - -15.2
     - -18.9
     - -23.1
     - 2.80
     - 27.08
   * - ss_hot
     - 8.5
     - 4.4
     - 2.0
     - -4.4
     - -26.8
     - 2.81
     - 27.83
   * - ff_cold
     - 9.7
     - 8.2
     - 6.4
     - 5.1
     - 3.7
     - 2.77
     - 36.92
   * - ff_hot
     - 23.8
     - 21.0
     - 19.6
     - 18.1
     - 16.8
     - 2.77
     - 37.16

.. list-table:: Other pump figures (``cp`` and ``cp_start`` benches)
   :header-rows: 1

   * - Corner
     - Systematic mismatch (%)
     - Worst of 40 mismatch samples (%)
     - Leakage into vctrl (nA)
     - Up current after en rises (uA)
   * - tt
     - 0.87
     - 2.09
     - 0.005
     - 31.46
   * - ss_cold
     - 1.27
     - 2.94
     - 0.003
     - 27.10
   * - ss_hot
     - 1.73
     - 2.92
     - 0.064
     - 27.84
   * - ff_cold
     - 0.68
     - 2.02
     - 0.002
     - 36.92
   * - ff_hot
     - 0.76
     - 1.72
     - 0.112
     - 37.17

Reference pin left open
   The pump's iref port was not connected to its reference diode, so the pump current was zero.
   The post script of the ``cp`` bench stops on a pump that does not run, which caught it.

Up switch leakage
   A low-threshold switch gave a 1.3% offset at ff_hot, and a minimum-length standard switch
   leaked 18.8 nA, about 51 ps of static phase offset. Every pass-gate device is a standard-threshold
   device at L = 0.5 um, and the pump leaks at most 0.11 nA into vctrl (ff_hot).

Pump dead after en rose
   The first whole-loop run from enable never pumped: vctrl stayed at the precharge voltage while
   the detector gave up pulses of 10 to 30 ns. The up cascode bias pcas was set by a diode fed
   from nb, and nb came through the same cascodes, so after en low had pulled nb to vss the two
   held each other off (16 nA instead of 32 uA). The ``cp`` bench starts with en high from its
   operating point and never saw it. pcas now takes its 4 uA from a branch of its own, and the
   ``cp_start`` bench with the project row ``pump_start`` raises en from power-down.

Charge dumped at every up edge
   The first locked run settled with fb about 300 ps ahead of ref and still moving, and the
   ``cp_offset`` bench showed 20.7 fC of net up charge per period at tt. With the switch off, the
   source node pu rose toward vdd and emptied into vctrl at the next up edge. The idle current of
   each side is now steered into a dummy cascode, which holds pu and nd at their running voltages.

Cascode source nodes bleeding into vctrl
   With the switch off, the cascode keeps conducting until its own source node (pus, nds) has
   fallen below threshold, and the source refills that node at the next edge. The charge is the
   node capacitance times a swing of 0.3 to 0.6 V, and it reaches vctrl over tens of ns. With the
   up cascode at lvt 72/1.5 um (about 0.6 pF of gate on pus) and the sink cascode at a tenth of
   that, the two sides did not cancel, and ``cp_offset`` read 94 to 167 ps at the five corners
   over 0.6 to 1.0 V with packets of 4.6 to 6.1 fC. Cascodes of 24/0.5 um took the offset at
   0.8 V to -23 to +29 ps, but the bleed then followed vctrl through drain-induced barrier
   lowering, and ss_hot read -80 ps at 1.0 V. At L = 0.35 um it read -117 ps there. At L = 0.75 um
   ss_hot moves by 35 ps from 0.6 to 1.0 V against 45 ps at 0.5 um, so the cascodes are 18/0.75 um
   (up) and 11/0.75 um (sink). The width of the sink cascode sets the balance of the two bleeds.

Bleed clipped near the top of the control range
   When vctrl comes within about 0.3 V of the running voltage of pus (slow corners and low supply
   at 1.0 V), the up cascode stops pus from falling further and even conducts back from vctrl,
   so the up side loses part of its bleed charge. This sets the slope of the offset with vctrl
   at ss_hot (8.5 ps at 0.6 V, -26.8 ps at 1.0 V) and at the low-supply crossings below.

Single devices against pass gates
   The two switch schemes were compared in ``cp_offset`` with the same cascodes. The single
   scheme has a PMOS (10/0.5 um) or NMOS (4/0.35 um) switch with a half-size dummy on the cascode
   side. The pass-gate scheme has PMOS 6/0.5 with NMOS 4/0.5 um on the up side and NMOS 2/0.5 with
   PMOS 1/0.5 um on the sink side, and every steering gate matches its switch. Each scheme had its
   detector's up_b pull-down sized for the best worst case (0.75 um for the single scheme, 2 um
   for the pass gates). In the single scheme the dummy's channel sits on pus while the switch is
   off, which adds to the bleed, and its offset moved by more than 250 ps when that pull-down went
   from 0.5 to 1 um. The pass gates leave less charge at tt, ff_cold and ff_hot and about the same
   at ss_hot, the single scheme less at ss_cold and a smaller packet at every corner. The pass
   gates are kept because their worst offset is 27 ps against 49 ps.

   .. list-table:: Worst offset over 0.6 to 1.0 V (ps) and largest packet (fC), ``cp_offset``
      :header-rows: 1

      * - Corner
        - Pump as landed before
        - Single devices
        - Pass gates
      * - tt
        - 156.2, 4.89
        - 44.2, 2.11
        - 6.1, 2.40
      * - ss_cold
        - 104.7, 4.64
        - 14.0, 1.77
        - -23.1, 2.80
      * - ss_hot
        - 138.9, 6.01
        - -26.0, 2.13
        - -26.8, 2.81
      * - ff_cold
        - 144.1, 5.30
        - 49.5, 2.62
        - 9.7, 2.77
      * - ff_hot
        - 166.6, 6.10
        - 48.2, 2.21
        - 23.8, 2.77

Offset bench held a fixed current and control
   ``cp_offset`` divided the net charge by a fixed 32 uA and held vctrl at 0.8 V, so it read 20%
   high at the slow corners and never saw the top and bottom of the lock window. It now lets fb
   miss one edge after the measured period, so that up stays on and the deck measures the up
   current itself, and it repeats the run at 0.6, 0.7, 0.8, 0.9 and 1.0 V. With vctrl held
   through 1 ohm, the trapezoidal rule rings on the source current by about 0.5 uA from one step
   to the next. The integral is unaffected because the samples alternate. The five transients
   take 55 s of CPU at ss_cold.

DC sweep cost
   Every point of the ``cp`` bench's DC sweeps fell back on gmin stepping (126 times a run),
   which made a mismatch sample cost 7.4 to 13.6 s of CPU. Plain Newton iteration did not reach
   the operating point: the pump's bias nodes (iref, pcas, ncas, nb) started from 0 V, and the
   bias nodesets were fixed voltages 0.1 to 0.3 V away from the slow and fast corners. Once the
   first point of a sweep had needed gmin stepping, every later point of that sweep did too. A
   floating node was ruled out, because a shunt of 1 nS on every node, the KLU solver, looser
   tolerances and 300 iterations a point changed nothing. The nodesets now follow the supply and
   include the pump's bias nodes, and none of the 200 samples falls back. A sample costs 1.6 to
   2.7 s of CPU (``ngspice -b`` on the sample's deck, user time, one thread). The bench's two
   spare bias outputs were also loaded on nets of other names and left open, which is mended.

Supply crossings
   Each pump and detector bench was run once at slow silicon with 1.98 V and fast silicon with
   1.62 V, at -40 and 85 C. The offset moves up with the supply by 35 ps (slow) to 80 ps (fast)
   over 1.62 to 1.98 V, and the bleed is clipped earlier at the low supply, so fast
   silicon at 1.62 V misses the project limit of 50 ps at 1.0 V (-62.5 ps at 85 C). At the lock
   voltage that the VCO crossing figures suggest there (about 0.72 V, taking 1 GHz/V from 417 MHz
   at 0.5 V) it reads -29 to -40 ps. At ff_hot with 1.62 V the up current also falls by 3% from
   0.5 to 1.1 V, and the worst of 40 mismatch samples is 4.35%. Raising pcas with a wider diode moved the offset by the same amount at both
   supplies and did not narrow the spread. Two more changes were tried at the crossings
   (``signoff sim`` runs ``cpx/out_*``). An up pass-gate NMOS of 6 um instead of 4 um, with its
   steering copy, moved the offset by about -7 ps everywhere (fast at 1.62 V and 1.0 V -71.2 ps,
   slow at 85 C and 1.98 V +38.6 ps), so it shifts the spread without narrowing it. Cascodes a third
   as wide (6/0.75 um up, 3.7/0.75 um sink) with a longer pcas diode and narrower ncas diode, to
   cut the bled charge in proportion to the source-node capacitance, made the slope with vctrl
   steeper: -106.7 ps at ff_hot, 1.62 V and 1.0 V, and +80.7 ps at ss_hot, 1.98 V and 0.6 V. Both
   were dropped. The spread of about 110 ps between the two supply extremes is the bled charge of
   the two cascode source nodes, whose swings follow the supply differently, and it is still open
   at the fast 1.62 V crossing.

   .. list-table:: Crossings, schematic
      :header-rows: 1

      * - Case
        - Offset at 0.6 / 0.8 / 1.0 V (ps)
        - Largest packet (fC)
        - Systematic mismatch (%)
        - Up current after en rises (uA)
        - Reset pulse (ps)
      * - ss_cold, 1.98 V
        - 25.9 / 21.7 / 16.6
        - 3.45
        - 0.59
        - 30.15
        - 278.8
      * - ss_hot, 1.98 V
        - 46.0 / 40.8 / 36.6
        - 3.54
        - 0.61
        - 29.33
        - 312.2
      * - ff_cold, 1.62 V
        - -38.9 / -40.5 / -49.6
        - 1.77
        - 1.59
        - 34.24
        - 306.2
      * - ff_hot, 1.62 V
        - -26.9 / -32.5 / -62.5
        - 2.31
        - 3.15
        - 35.49
        - 297.5

Phase detector and sequencer
----------------------------

The detector drives the pump's pass gates directly: up and up_b each carry about 50 fF of gate
and wire, dn and dn_b about 20 fF. Its ``pfd`` bench loads every detector with a pump and its
bias, held at 0.8 V.

.. list-table:: ``pfd`` bench with the pump as the load, schematic
   :header-rows: 1

   * - Corner
     - Reset pulse (ps)
     - up and dn at vdd/2, in phase (ps)
     - Worst true-to-complement skew (ps)
     - Gain error (ps)
     - Outputs out of reset while held
   * - tt
     - 289.8
     - 268 / 312
     - 53.2
     - 26.7
     - 0
   * - ss_cold
     - 436.6
     - 409 / 464
     - 61.0
     - 28.1
     - 0
   * - ss_hot
     - 436.5
     - 412 / 461
     - 67.8
     - 33.3
     - 0
   * - ff_cold
     - 210.4
     - 190 / 230
     - 48.2
     - 17.5
     - 0
   * - ff_hot
     - 220.0
     - 199 / 241
     - 56.3
     - 24.0
     - 0

Reset pulse too long
   The reset chain at L = 0.5 um gave 490 ps at tt. L = 0.25 um gives 299 ps.

Output skew
   The pass gate that balances the complementary outputs passed the rising edge slowly with a
   1 um PMOS, a skew of 18.5 ps at ss_cold. 1.5 um PMOS and 0.42 um NMOS give 8.2 ps.

Output stages sized for 15 fF
   The bench loaded every output with 15 fF, while the single switches and their dummies loaded up
   about four times as heavily as dn. With that pump as the load, up was 400 ps wide at vdd/2
   against 467 ps for dn at ss_cold. The bench now loads each detector with a real pump. With the pass gates every output carries
   one PMOS and one NMOS gate, but up and up_b still differ from dn and dn_b: the up-side PMOS
   gates hold their channel at low gate voltage and the sink-side NMOS gates at high gate
   voltage. The widths at vdd/2 (up 268 ps, dn 312 ps at tt) therefore do not give the charge,
   and the stages are sized on ``cp_offset``.

Up switch late at the slow corners
   At ss_cold the up cascode started to conduct about 250 ps after up_b fell, because pus had to
   be refilled from its bled level first, so the pump read -58 ps. Doubling the pull-down of the
   up_b inverter (xuo4, 2 um) turns the up switch on earlier, most of all where the edges are
   slow. Doubling or tripling every output stage instead shortened the pulses, and the up side
   lost more than it gained (-84 ps and -324 ps at ss_cold). The true-to-complement skew is
   therefore 48 to 68 ps by design.

Release from reset
   The locked run holds rst_b low until a falling reference edge. The hold case of the ``pfd``
   bench starts with both latches set (ru, fu and rc, fc high), holds rst_b low through the first
   reference edge and releases it at the falling edge at 70 ns. Every output stays at its reset
   level from 2 ns on at every corner and crossing (project row ``pfd_hold``), and the next
   pulses differ from the phase case by at most 9.7 ps (ff_cold at 1.62 V). With four pumps and
   their biases as loads the bench takes 18 s of CPU at ss_cold.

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

Next noise limit
   What remains of the control path at tt is mostly the 1/f noise of the NMOS starving mirror's
   diode mnsum (40%, 39 to 44% over the corners), of the floor device mnfloor (29%, 21 to 30%) and
   of the five NMOS starving devices (8%), the PMOS diode mpsum (6%) and the bias filter's own
   resistors (6%, 5 to 10%). On a copy of the extracted VCO in the model bench's noise deck,
   four times the area of mnsum, the starving NMOS and mnfloor at the same W/L took the control
   path to about 20 ps, and sixteen times to about 18 ps, where the thermal noise of the
   low-overdrive starving mirrors dominates. Larger starving devices need a new column pitch and a
   new fit of the tuning curve. Neither reaches the 10 ps of the stretch row, which needs more
   overdrive in the starving mirrors than the stack's headroom at 1.62 V leaves now.

Precharge
---------

While pre is high, the block mirrors iref_pre into a replica of the VCO control device at eight times
its current (lvt NMOS of 144/0.5 um over 32 res_high_po_0p35 of l = 1.68 um and a clamp of
138.4/0.65 um on its own copy of the clamp bias) and connects the diode-connected replica to vctrl
and vc1 through pass gates. The feed is 53 times iref, less the current of a long NMOS (4.6/4 um)
whose gate is pre. With pre low, the reference mirror and the sink are off and both pass gates are
open, so the block draws only leakage. The ``precharge`` bench loads the ring with the prescaler and
div32, as in the loop, and reads the VCO frequency 14 to 30 ns after pre falls.

With the drawn VCO the landing is 552 MHz at ss_cold and 581 to 696 MHz at the other corners, so
precharge_start is missed at ss_cold (see Refit for the drawn ring below). The table below is the
landing with the schematic ring, before the VCO was drawn.

.. list-table:: Landing after pre with the schematic ring (frequency and voltages from ``precharge``, run ``/work/runs/precharge/sink_a85_b5.1``, lock voltage from the VCO with its prescaler and divider at fixed controls, run ``/work/runs/precharge/ana``)
   :header-rows: 1

   * - Corner or crossing
     - Frequency (MHz)
     - vctrl at 401 ns (V)
     - vc1 at 401 ns (V)
     - Lock voltage (V)
   * - tt
     - 680
     - 0.761
     - 0.761
     - 0.720
   * - ss_cold
     - 599
     - 0.758
     - 0.780
     - 0.818
   * - ss_hot
     - 603
     - 0.753
     - 0.724
     - 0.793
   * - ff_cold
     - 651
     - 0.739
     - 0.739
     - 0.729
   * - ff_hot
     - 633
     - 0.763
     - 0.762
     - 0.766
   * - ss_cold_hv
     - 681
     - 0.755
     - 0.755
     - 0.714
   * - ss_hot_hv
     - 624
     - 0.777
     - 0.775
     - 0.790
   * - ff_cold_lv
     - 646
     - 0.714
     - 0.716
     - 0.710
   * - ff_hot_lv
     - 666
     - 0.738
     - 0.735
     - 0.708
   * - ss_cold_rlo
     - 660
     - 0.780
     - 0.801
     - 0.771
   * - ss_hot_rlo
     - 674
     - 0.777
     - 0.758
     - 0.717
   * - ff_cold_rhi
     - 452
     - 0.680
     - 0.680
     - 0.851
   * - ff_hot_rhi
     - 443
     - 0.699
     - 0.699
     - 0.900

At the slow corners vc1 has not settled when pre falls, and the frequency follows vc1 because C1
dominates the filter. The crossings were run on the same deck through
``crossings/cuypll_crossings.toml``.

With pre low the block's supply current was 0.02 to 0.06 nA before the first pre (``idle_before_na``,
run ``sink_a85_b5.1``). After pre falls, mpoff pulls the reference node up to the supply, and the
feed mirror conducts a tail that averaged 84 to 308 nA over 9 to 39 ns after pre (same run) and
4.3 nA 400 to 500 ns after pre at ss_hot (run ``/work/runs/precharge/ana``, deck ``idle_ss_hot``).

Cut switch nearly off
   The switch that connects the replica's reference diode was a PMOS driven by pre_b, passing a
   node at about 0.76 V with only that much gate drive, so the replica got well under its current
   and landed about 0.2 V short. An NMOS gated by pre replaced it.

Ring without its divider load
   The first bench left osc without the prescaler and div32. At tt the old replica then read
   704 MHz, against 661 MHz with the load (runs ``/work/runs/precharge/base_tt`` and
   ``/work/runs/precharge/oldrep_tt``). The bench now loads osc with the drawn prescaler and div32.

Replica of the old control device
   After the VCO was redesigned, the replica still copied the old control device (w = 8 um, four
   resistors of l = 3 um, clamp 14.5 um). With the loaded bench it landed at 578 MHz at ss_hot and
   at 430 to 713 MHz over the crossings (runs ``/work/runs/precharge/oldrep_corners`` and
   ``/work/runs/precharge/oldrep_crossings``). The replica now copies the new device, eight times.

Hot corners low with a plain copy
   With the feed at 25 times iref, set for 640 MHz at tt, the new copy landed at 565 MHz at ss_hot,
   566 MHz at ff_hot and 688 MHz at ss_cold at 1.98 V (run ``/work/runs/precharge/copy8_w50``).
   The ring needs 6 to 24% more current at 85 C than at -40 C for 640 MHz while iref is flat over
   temperature, and slow silicon at -40 C needs 125 uA at 1.98 V against 133 uA at 1.62 V, while
   iref rises with the supply. A long NMOS gated by pre now sinks part of a larger feed. Its current
   is mobility-limited, so it falls at 85 C and rises with the supply, which narrowed the spread over
   the corners and supply crossings from 565 to 688 MHz to 599 to 681 MHz. The feed and the sink
   were set from three runs (``sink_a74_b3.5``, ``sink_a74_b7`` and ``sink_a84_b4.5`` under
   ``/work/runs/precharge``) by a linear fit of the landing frequency.

High resistance with fast silicon
   At ff_cold and ff_hot with high resistance at 1.98 V the replica lands at 452 and 443 MHz, where
   the lock voltages are 0.851 and 0.900 V. The ring's floor is 4.9 times iref, and iref falls by
   26% from low to high resistance at fast silicon, while the ring's current at 640 MHz does not
   depend on the resistors. A feed taken from iref therefore moves the wrong way. No static
   combination of iref with currents set by transistors alone fitted the thirteen cases: the best
   three-term fit left 54 MHz of error against the 60 MHz that the row allows (analysis of the ring
   current at lock over every corner and crossing, run ``/work/runs/precharge/ana``). This is open.
   A precharge that measures the ring against the reference is the likely fix.
   With the drawn VCO and the refitted sink the landing there is 490 and 471 MHz (``make
   crossings``, run ``build/crossings`` of 24 December 2026, page Crossings of the documents).

Reference diode out of headroom
   The reference diodes of the VCO and the precharge (PMOS of 2/1 um) needed about 1.4 V at ss_hot,
   which left the bias output at about 0.19 V and in triode at 1.62 V (run
   ``/work/runs/precharge/ana``, deck ``chk``). iref at the VCO is 14.0 uA at ss_cold and 1.62 V
   against 17.3 uA at 1.98 V, which adds to the supply dependence of the lock voltage.

vc1 late at the slow corners
   At 401 ns vc1 was 22 mV above vctrl at ss_cold and 29 mV below it at ss_hot (run
   ``/work/runs/precharge/sink_a85_b5.1``). The pass gate to vc1 had little gate drive at 1.62 V
   and slow silicon, so C1 had not settled within the four reference periods. The vc1 pass gate is
   now three times wider (12 and 24 um). With vc1 settled, the landing at ss_cold fell from 599 to
   585 MHz and at ss_hot rose from 603 to 617 MHz (``signoff sim`` runs ``pre_sw3_*``), so the
   earlier fit had leaned on the unsettled vc1.

Refit for the drawn ring
   The drawn VCO has a new control device (18/0.5 um, resistors of l = 1.68 um, clamp
   17.3/0.65 um) and a floor of 4.25 times iref. The replica follows it eight times. With the feed
   and sink scaled from the last fit (76 times iref, sink 7.14/4 um) the landing was 578 MHz at
   ss_cold and 766 to 802 MHz at tt, ff_cold and ff_hot (runs ``p4_*``). Runs with the feed 10%
   lower and with the sink removed (``prex2/out_feed_*``, ``prex2/out_nosink_*``) gave a linear model,
   whose best point still left 58 MHz of error. That point (feed 51 times iref, sink 4.14/4 um,
   run ``prex2/out_fit_*``) and a neighbour (53 times iref, sink 4.6/4 um, ``prex2/out_fit2_*``)
   landed at 553 and 552 MHz at ss_cold and at 578 to 695 and 581 to 696 MHz elsewhere. The
   second is kept. The landing ratio between ff_cold and ss_cold is 1.26 against the 1.21 that the
   window leaves, because the drawn ring's Kvco at ff_cold (1.70 GHz/V) turns each millivolt of the
   replica's error into more frequency than before. This is the third recorded attempt on
   precharge_start (plain copy, sink fitted for the schematic ring, sink refitted for the drawn
   ring), and the row stays open at ss_cold with 551.8 MHz. The landing is above the prescaler's
   300 MHz floor, so the detector sees the right sign of error, but the lock time from there has
   not been run and waits for the loop model. A frequency-locked step during pre,
   which compares the ring with the reference, is the scheme to try next (design review row 26).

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
keeper's own drain node. The two tracks of a node pair have equal length, the master pair spanning
the master latch to the slave's sampling gates and the slave pair spanning the master's sampling
gates to the output inverters. Every drop of a pair reaches down to the lower of its two tracks,
so each drop has the same length and each node passes under the other's track the same number of
times. The shield between master and master_b spans the master pair and is tied to ground at the
source of mnhm. The sources of each sampling pair meet on one metal 2 bar across the foot. The foot,
a single finger of w = 1 um, is the one device that is not symmetric about the latch axis.

The slave loads are 1.25 um wide and the master loads 1 um, both with l = 0.3 um. A wider load is
raised in the PMOS row so that its gate contact stays on the en_b line.

Power-down state
~~~~~~~~~~~~~~~~

With en low all four loads are off. The holders below set a state that no sampling device
opposes whether the input stops high, stops low or keeps running, and d2 stays low. Once the input
rests, the block draws leakage only. While the input still runs, the clock inverter keeps switching
in_b and draws about 4 uA at ff_hot and 640 MHz (schematic, run ``/work/runs/prescaler_rev/off_try_alt``). All holders are 0.42/0.15 um with their gates contacted on top. The NMOS
holders sit beyond the keepers and join their nodes on metal 2 over them. mphsb and mpds sit in the
PMOS row beside the slave loads and join their nodes on metal 1.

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

The ``prescaler_off`` bench drives the prescaler from a starved stage at 640 MHz, takes en low at
3 ns, lets the input run for 4.5 ns more and then rests it low, as the VCO holds osc while
disabled. It prints the prescaler's own supply current over 2 ns from 2 ns after the input stops
(``prescaler_off.idle_na``) and the highest level of d2 from 2 ns after en falls
(``prescaler_off.out_mv``). An output edge already under way when en falls still leaves within
about 1.3 ns at ss_cold, which is why the level is taken from 2 ns.
The bench's starved stage first copied the ring before its resize (16/0.5 um mirrors). It now
copies the resized stage (98/0.5 um mirrors, 6.6 and 3.3 um switches), and the divider's first two
stages load d2 as in the ``prescaler`` bench. With the extracted prescaler at the five corners (run
``/work/runs/s7/poff``) the idle current reads 0.02 to 56.2 nA and the highest d2 level 1.8 to
2.6 mV.

.. list-table:: prescaler_off (runs ``/work/runs/prescaler_rev/off_schematic_final``, schematic, and ``/work/runs/prescaler_rev/off_extracted``, extracted)
   :header-rows: 1

   * - Corner
     - Idle current (nA), schematic / extracted
     - Highest d2 level (mV), schematic / extracted
   * - tt
     - 0.35 / 0.35
     - 0.08 / 1.06
   * - ss_cold
     - 0.02 / 0.01
     - 0.06 / 0.89
   * - ss_hot
     - 0.94 / 0.95
     - 0.09 / 1.21
   * - ff_cold
     - 0.09 / 0.09
     - 0.06 / 0.87
   * - ff_hot
     - 56.2 / 56.2
     - 0.20 / 1.36

.. list-table:: Wiring capacitance of the extracted block (``signoff extract``, Magic, "c")
   :header-rows: 1

   * - Node
     - First drawing (fF)
     - Present drawing (fF)
     - Largest part, present drawing
   * - master, master_b
     - 4.80, 4.79
     - 5.95, 6.06
     - 2.6 and 2.7 to vss
   * - master to master_b
     - 1.32
     - 0.57
     -
   * - slave, slave_b
     - 6.57, 6.52
     - 7.54, 7.73
     - 2.2 and 2.6 to vss
   * - slave to slave_b
     - 1.35
     - 1.18
     -
   * - mfoot, sfoot
     - 1.34, 1.34
     - 1.35, 1.35
     -
   * - in_b
     - 3.31
     - 3.35
     - 0.68 to in
   * - in (ring node)
     - 3.51
     - 3.67
     - 0.68 to in_b and to slave_b

The first drawing's netlist is kept in ``/work/runs/prescaler_rev/extract_before`` and the present
one in ``/work/runs/prescaler_rev/extract_after``. The input port adds 3.7 fF of drawn wiring to the
ring node that drives it, which the VCO's copies of the prescaler input on its other nodes do not
yet carry.

The figures below come from the whole configuration ``signoff/prescaler.toml``, which ended SIGNOFF
PASS in run ``/work/runs/prescaler_rev/run_final2`` (DRC clean in KLayout and in Magic's full rules,
LVS match, prescaler_range met on the extracted block at every corner, planted fault caught).

.. list-table:: prescaler_range on the extracted block (bench ``prescaler``, run ``/work/runs/prescaler_rev/run_final2``)
   :header-rows: 1

   * - Corner
     - Input (MHz)
     - Miscounts
     - Worst low level (mV)
     - Delay (ps)
   * - tt
     - 300
     - 0
     - 71
     - 472
   * - tt
     - 1200
     - 0
     - 81
     - 375
   * - ss_cold
     - 300
     - 0
     - 37
     - 770
   * - ss_cold
     - 1200
     - 0
     - 82
     - 591
   * - ss_hot
     - 300
     - 0
     - 73
     - 640
   * - ss_hot
     - 1200
     - 0
     - 178
     - 530
   * - ff_cold
     - 300
     - 0
     - 69
     - 358
   * - ff_cold
     - 1200
     - 0
     - 65
     - 280
   * - ff_hot
     - 300
     - 0
     - 105
     - 340
   * - ff_hot
     - 1200
     - 0
     - 101
     - 278

.. list-table:: prescaler_mismatch at ss_cold and 1.2 GHz, 40 fixed-seed samples on the extracted block
   :header-rows: 1

   * - Drawing
     - Run
     - Failing samples
     - Worst low level (mV)
     - Delay range (ps)
   * - first
     - as recorded in the earlier notes, run not named
     - 0 of 40
     - 469
     - 560 to 621
   * - present
     - ``/work/runs/prescaler_rev/mismatch_final_ss_cold_1g2``
     - 0 of 40
     - 103
     - 563 to 611

The mismatch samples of the present drawing have been run at ss_cold and 1.2 GHz only. The other
three cases of prescaler_mismatch (ss_cold at 300 MHz, ss_hot at 300 MHz and 1.2 GHz) have not been
rerun since the redrawing.
Since then the loop's sign-off runs all four cases with the present drawing, 40 samples each: in
``.ci/run`` on a fresh clone of commit 5d3ad37 no sample of the 160 miscounted.

Top cell named after the save path
   Magic's ``save build/layout/prescaler.mag`` renamed the top cell to the path, and the GDS then
   held no cell ``prescaler``. The script now writes the GDS only.

N-well overlap of the supply tap
   The tap rails ended 0.1 um inside the n-well at both ends of the block, under the 0.18 um of
   diff/tap.10 (Magic, full rules). They now stop 0.3 um inside the block edge.

GDS removed as an intermediate file
   The first ``layout`` target made the GDS only on the way to the extracted netlist, so make
   deleted it afterwards. It is kept as precious.

Ratioed nodes too slow with the drawn wiring
   The first drawing gave 4.9 fF on master and 6.4 fF on slave, of which about 1.5 fF couples the
   two nodes of a pair. With the schematic's estimates raised on the four ratioed nodes alone, the
   divider still counted correctly at ss_cold and 1.2 GHz with 1.5 fF, missed 2 edges with 2 fF and
   19 with 2.5 fF. The drawing cannot come near 1.5 fF a node, because each node's track must reach
   the sampling gate of the other latch across the block. The four PMOS loads are therefore twice as
   wide (w = 1 um, l = 0.3 um). On the schematic, these loads with 3 fF on each ratioed node divided
   at ss_cold and 1.2 GHz with a delay of 470 ps, against 519 ps for the first loads with 1 fF. On the extracted block without mismatch the low level stays below 140 mV at
   every corner (table below), well under the NMOS threshold that the ratio was chosen for. The keepers and sampling devices are unchanged.

Slave clock late with the drawn wiring
   With the wider loads the extracted block still missed 19 edges at ss_cold and 1.2 GHz. in_b
   carried 3.7 fF of wiring, 0.9 fF of it coupled to in, and the weak clock PMOS opened the slave
   too late. On a copy of the extracted netlist, cutting the in_b wiring to a quarter, or the node
   wiring to 30%, each restored the count. The clock inverter moved between the latches, its gate
   wire to the PMOS now runs 1 um from the in_b wire (0.71 fF left between them), and mpck is
   widened from 0.42 to 0.7 um, in proportion to the drawn load on in_b, so that the slave still
   opens late on a falling input, as in the schematic with its estimate.

Power-down holders against the sampling devices
   The first holders held master high and master_b low. While the input is high the master
   latch is transparent and its sampling device pulls master low against the holder, so the
   disabled block drew 74 uA at ff_hot with the input running (run
   ``/work/runs/prescaler_rev/off_try1``) and 122 uA with the input held high
   (``/work/runs/prescaler_rev/off_try_brief_high``), against 92.7 nA with the input held low
   (``/work/runs/prescaler_rev/off_schematic_pmosmaster``), all on the schematic. Both master
   nodes are now held low, which turns every master device off, and slave_b is held high.

Shield between the master tracks alone
   A ground track between the master and master_b tracks left 1.28 fF between the two nodes
   (``/work/runs/prescaler_rev/capexp/base``). Most of it was between each node's drop and the
   neighbouring keeper gate drop, which carries the complement node, 0.32 um away over about
   3 um. The keeper gate drops are now jogged 0.42 um outward. With the shield and the jogs the
   coupling is 0.57 fF.

Holder drains on the tracks
   The first holders stood in columns at the ends of both latches and reached their nodes through
   drops to the tracks, beside their own gate drops. The slave nodes then carried 8.6 fF and the
   extracted block missed 19 edges at ss_cold and 1.2 GHz (``/work/runs/prescaler_rev/v3_ss_cold_1g2``).
   The NMOS holders now join their nodes on metal 2 over the keepers, the PMOS holder of slave_b
   and its dummy sit beside the slave loads, and the track pitch is 0.5 um in place of 0.7 um.

Slave pair held by one PMOS holder
   A drawing that held slave_b high through mphsb alone, leaving slave to its keeper, kept d2
   high at ff_cold on the schematic and drew 111 uA there (commit 4d717a9, ``prescaler_off``).
   When en falls with slave high, the keeper of slave_b holds that node low against the weaker
   PMOS holder. mnhs now pulls slave low, which turns that keeper off.

Slave too slow in mismatch
   With 1 um slave loads the redrawn block counted correctly at ss_cold and 1.2 GHz without
   mismatch, but 22 of 40 mismatch samples failed there and the low level reached 807 mV
   (``/work/runs/prescaler_rev/mismatch_ss_cold_1g2``). The slave nodes rose too slowly through
   their loads under the longer slave tracks and the holder. On the extracted netlist of the worst
   sample, slave loads of 1.25 um restored the count (``/work/runs/prescaler_rev/sens/s20_sload125``),
   and they are now drawn that way.

Planted wide pull-up
   The patch of the planted fault ``prescaler_wide_pullup`` widens the four loads ten times in the
   schematic and in the layout. The wide loads do not fit the PMOS row, so the patch draws them
   turned in rows above the block and reaches them on metal 3, which keeps LVS matched in the
   faulty copy. The fault is judged by ``signoff/prescaler.toml`` against prescaler_range, because
   the whole-loop configuration simulates the extracted layout and a patch to the schematic alone
   changes nothing there.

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

.. list-table:: Wiring capacitance of the first drawing (``signoff extract``, Magic, "c", copy in ``/work/runs/vco_layout/extracted``)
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

.. list-table:: Tuning curve of the first drawing (bench ``vco`` in ``signoff/vco.toml``, run ``/work/runs/vco_layout/run2``)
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

With the loop configuration (``signoff sim signoff/cuypll.toml vco``, runs
``/work/runs/vco_layout/cuypll_ss_hot`` and ``/work/runs/vco_layout/cuypll_ff_cold``), ff_cold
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

Slope points off the bend of the tuning curve
   At slow silicon with low resistance and 1.98 V (crossing ss_cold_rlo) the ``vco`` bench gave no
   figures: the curve bends between the coarse points at 0.5 and 0.7 V (564 and 694 MHz), so the
   interpolated lock voltage put the two slope points 40 mV below 640 MHz and the post refused
   them. The bench now takes a second pair around the first pair's crossing when that crossing is
   more than 10 mV from their middle; it then read 0.651 V and 1.02 GHz/V there (run
   ``/work/runs/s7/vco_rlo``, extracted VCO and prescaler).

Crossing page never written
   ``make crossings`` stopped when signoff sim exited with 1 for a missed row, before the page
   generator ran, so doc/crossings.rst was never made. The target now accepts that exit status and
   the generator stops instead on a row that no run measured.

Lock voltage found without wire loads
   The first ``lock`` search ran the VCO copies without the 5 fF wire loads of the top cell, so
   it found 0.734 V at tt where the loop settled at 0.770 V, and the locked run was still
   settling after 3.4 us. The search now carries the same wire loads as the top cell.

Search too slow
   The first search ran twelve VCO copies with their whole divider for 60 ns, which took more
   than 13 minutes of CPU for one round. Only the first divider stage reaches the prescaler, so
   the search now loads it with that stage alone and runs seven copies for 40 ns.

ngspice control code
   A failed ``meas`` in a control block voids the whole run, each ``tran`` starts a new plot so
   vectors of earlier runs are lost, and a control loop cannot read a ``.param``. The VCO bench
   keeps its figures in variables, reads the run length from the ``.tran`` line and takes the
   floor point in its post script.

Fault run that crashed
   With the planted wide pull-ups the prescaler output stops, and the first post script then
   failed on its divider check after printing the miscount, so the fault counted as a crash and
   not as a catch. The divider check is now skipped with a message when there are too few output
   edges, and the miscount stands as the row's figure.

Prescaler bench left behind by the ring
   After the ring's switches were made three times wider and its starving devices twice as
   wide, the starved stages that feed the prescaler in its bench still had the first sizes, so
   the bench no longer showed the ring's edges. The bench stages now copy the ring's devices and
   take a starving current scaled to the input frequency (about 120 uA at 640 MHz).

Filter current read as pump current
   The first ``cp_start`` deck connected the filter to the held control node, and the charging
   current of C1 through R (about 60 uA at first) swamped the pump current (2 uA up, 55 uA down at
   tt). The deck now holds vctrl with a source and puts 1 pF on vc1.

Locked run read its own settling
   The first ``lock`` bench released the dividers on a reference edge, so the first fb edge came
   2 to 6 ns late, and the detector came out of the operating point in whatever state it found
   (dn on at ss_cold, which pulled vctrl down by 370 mV in 120 ns). After 3.4 us the slow pole of
   the loop still carried that error, so the figure was settling and not offset. The bench now
   starts with every latch preset: the sequencer done, the detector idle, the prescaler output low
   and the divider three d2 edges from its wrap. A run of 40 ns with ref held low times the first
   fb edge, and the reference's first edge is placed on it.

Preset of C1 off the loop's voltage
   Each 0.1 mV left on C1 needs tens of ps of phase error over the slow pole to remove, so the
   filter preset must be the loop's own lock voltage. The loop held open (detector in reset, ref
   low) at the search's voltage for 150 ns gives the correction from its own output frequency.
   It was -0.002 mV at tt with the search at the loop's step settings, and -0.09 mV at ss_cold
   and ss_hot. Without matched step settings the search and the loop differed by 0.2%, about
   2 mV.

Loop started in phase with a pump offset
   Started with fb on ref, a loop whose pump needs 220 ps of offset took about 1 us to get there,
   with the slow tail of the loop's doublet near R C1. A copy of the detector, pump and filter at
   three fixed skews of fb (driven through two kit inverters, the output stage of the divider's
   last flip-flop) gives the skew of zero net charge, and the reference is placed there. That
   estimate read -170 ps where the loop settled near -220 ps with the first pump, because the
   pump's first event from its operating point is not one of its periodic events, but it brought
   the change of the mean offset from 21 to 4 ps. With the pass-gate pump the estimate reads
   -12 ps at tt and the loop settles at -1 ps.

Fourteen reference periods
   The locked run lasts 14 reference periods after the first reference edge. With 10 periods the
   first pump read a change of 64 ps between the two windows; with 12 periods and the placed
   reference, 21 ps. With the pass-gate pump and 14 periods the change is 0.2 ps at tt and 0.5 ps
   at ss_cold and ff_cold (``lock`` on the schematic with the extracted prescaler).

First pump event from the operating point
   All runs in this note simulate the extracted VCO and prescaler. With 10 locked periods and 12 ps steps the settling figure read 9.6 ps at ss_hot and 3.8 ps at
   ss_cold (runs ``/work/runs/s7/lock_*``). fb moved from -23.9 ps to -46.1 ps against ref in the
   first period alone and took about 1 us to come back. The operating point leaves the series
   nodes of the detector's gates and the pump's switch nodes where a long idle puts them, up to
   0.6 V from where a period in lock leaves them (pump node nds 0.787 V at the start and 0.556 V
   one period later), and the charge that they share at the first edge raised vctrl by 1.2 mV
   against 0.4 mV at later edges. The offset deck's copy at -50 ps, the skew nearest the offsets
   found (-10 to -33 ps), now keeps these nodes, and their values just before its second reference
   edge preset the loop. Over the first four periods fb then read -23.7, -25.5, -24.5, -23.6 and -22.5 ps at ss_hot (run
   ``/work/runs/s7/preset``), and the settling figure 0.3 to 1.9 ps at the five corners with ten
   periods (runs ``/work/runs/s7/lock2_*``).

Long locked run
   ``make lock-long CORNER=ss_hot`` (extracted VCO and prescaler) ran 60 reference periods (6.1 us of loop, 513,684 points,
   4051 s of CPU for the whole bench) through ``crossings/cuypll_long.toml``, whose only change is
   more time: the sign-off configuration stops a lock run after 40 minutes, which is why the first
   try of the long run (``/work/runs/s7/lock_long_ss_hot``) ended with no figures. In run
   ``build/lock_long_ss_hot`` of 24 December 2026 the last four periods read a phase offset of
   20.93 ps and a change of 0.02 ps, against 20.90 ps and 1.70 ps for the ten-period run of CI. Over
   the long run the offset at single reference edges wanders between -18.8 and -21.0 ps after the
   first 600 ns (-20.9 ps at 1 us, -18.8 ps at 2 us, -19.4 ps at 4 us, -20.9 ps at 6 us), so the
   short run's figure stands within about 2 ps of any later window.

Loop model
----------

The model (model/pll_model.sv under Verilator) takes its blocks from runs at each corner through
``cuypll/characterise.py``: the VCO's tuning table in the loop's surroundings, Kvco from a pair
10 mV either side of 640 MHz, the pump's up and down currents over the whole control range, the
detector's reset pulse with the pump as load, the prescaler and divider delays, the precharge
voltage and its time constant, the time from en to bias_ok, and R, C1 and C2 fitted to an AC
sweep of the filter. At tt the table and Kvco agree with the ``lock`` bench's own search to
0.3 mV and 0.8%, the reset pulse with the ``pfd`` bench to 1 ps and bias_ok with the ``startup``
bench to 1 ns. The characterisation takes 76 to 85 s of CPU a corner, the model runs about 0.5 s,
and the jitter estimate at tt 17 s (runs ``/work/runs/s8/charz``, ``build/model_runs``).

Divider's first edge
   The five ripple stages count down, so the first d2 edge after release takes the divider from
   zero to its top count and fb rises one d2 edge after release, through the whole ripple (1.07 ns
   at tt, 1.76 ns at ss_cold). A first model that assumed an up counter put the first fb edge 16
   d2 edges late, about 50 ns ahead of the reference, and started every acquisition with a large
   phase error. The characterisation now counts the d2 edges from release to the first fb edge.

Sampled margin at ff_cold
   With R at 13.0 kOhm the model's parameters gave a sampled phase margin of 50.0 deg at ff_cold,
   on the limit, because Kvco at lock there is 1.69 GHz/V against the 1.18 GHz/V of the plan and
   the crossover reached 1.84 MHz. Margins and model lock times over R and C2 from the same
   parameters (run ``/work/runs/s8/model/size``) showed that R is the lever: at 0.8 R the margin
   is 53.1 deg at ff_cold and 59.4 deg at tt, and the lock time at ss_cold falls from 3.65 to
   3.25 us, while C2 moved the margin by under 1 deg. R is now 10.4 kOhm (two res_high_po of
   l = 4.26 um). The lowest margin is then 53.1 deg at ff_cold (``build/model_runs``).

Table deck cost
   One deck with all 19 VCO copies of the tuning table took 115 s of CPU at tt, because every
   time step waits for the copy that converges last. The table runs in decks of four from the
   bottom of the curve up, each stopped at 5.6 periods of the fastest ring found below it, in
   about 45 s.

Table deck cut short
   At ss_hot the characterisation failed because the deck's stop time was written with four
   digits (1.089e-08 s) where its reader expected 1.08923e-08 s. The stop is now written in full.

Filter fit
   A linear least-squares start for R, C1 and C2 returned negative values, because the unknowns
   differ by about 20 decades. The columns are solved at unit norm and a Gauss-Newton refinement
   follows; the worst residual is below 1e-6 relative.

Precharge time constant
   Started from the precharge bench's operating point, vctrl sat at 0.65 V from leakage and
   dipped before rising, which gave 35 ns. The deck starts the filter at 0 V, as the loop has it
   after en, and reads 69 ns at tt.

Divider delay step
   At the table's 20 ps step the divider delay read 6 to 14 ps long against a 5 ps run and moved
   by 8 ps between runs. The pair deck uses the ``lock`` bench's 12 ps step, where the error is
   about 3 ps.

Ring start-up in the table
   A ring started from the operating point runs its first two periods about 0.2% short while the
   starving mirrors settle, and initial conditions on the ring nodes did not help. Those periods
   are left out of every frequency.

First detector pulse
   The first detector pulse after the operating point is 9 ps wider than the second, so the
   reset pulse is read on the second reference edge, as the ``pfd`` bench does.

Time step
   The model advances in 5 ps steps, in which the VCO runs at the frequency of the control voltage
   at the step's start and every edge is placed at its own time. Halving the step left the lock
   time unchanged at every corner (``step_change_pct`` 0), because lock time is read on
   reference edges and the frequency of a reference period moved by far less than 0.2%.

Agreement with the transistors
   From 20 mV below the lock voltage at tt, the transistor loop moved vctrl by 8.00 mV over four
   reference periods and the model, started from the transistors' state half a VCO period before
   the edge that makes the first fb edge, by 8.35 mV: 4.3% (``agreement``, run
   ``/work/runs/s8/model/agree_tt``, 13.0 kOhm filter, extracted VCO and prescaler). The model's
   first fb edge fell within 0.01 ps of the transistors'. From enable at tt the model locks in
   2.145 us against 2.245 us on transistors (13.0 kOhm). The run costs 7 minutes of CPU: 85 s of
   characterisation, 70 s for the open loop that places the reference and 260 s for 410 ns of
   loop.

Landing below the window
   The precharge lands at 443 to 490 MHz at some crossings (design review, row 29). The model with
   each corner's parameters and the precharge moved to land there locks in 2.25 to 3.45 us from
   enable, against 1.85 to 3.25 us from its own landing (run ``/work/runs/s8/model/size``, files
   ``land_*``), so the acquisition still fits in 4 us. The crossings' own block parameters were not
   characterised.

Cost of the model and lock detector benches
-------------------------------------------

Wall times of each bench in the sign-off run of commit 6def1bc, from its run folders' file times
(one thread a run, eight runs side by side), against the run of commit 5d3ad37:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, 6def1bc
     - Seconds, 5d3ad37
   * - lock
     - 5
     - 7724
     - 5500
   * - acquire (4.3 us in place of 3.85 us)
     - 1
     - 1960
     - 1289
   * - prescaler
     - 175
     - 1428
     - 1148
   * - vco (two divider stages as load in place of div32)
     - 9
     - 749
     - 815
   * - sequence
     - 5
     - 684
     - 509
   * - cp
     - 200
     - 579
     - 520
   * - model
     - 5
     - 639
     - new
   * - agreement
     - 1
     - 498
     - new
   * - lockdet_flow, lockdet, lockdet_reset
     - 3
     - 131
     - new

The planted faults of the configuration took 200 s of wall time on eight cores, most of it the
model bench at five corners under the swapped filter. The unchanged open-loop deck of the ``lock``
bench at tt took 73 s in the earlier run and 114 s alone on the idle machine after this one, so the
machine ran about 1.5 times slower than in the earlier run, and the whole run took 264 CPU minutes.
The new benches, the two new faults and the longer acquisition account for about 37 of them. The
vco bench's lighter load saved about a third of its time, and the agreement bench's coarser step
did not measurably change its time.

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
   NMOS starving mirror and the floor device (VCO, Next noise limit), so jitter_rms and
   jitter_rms_corners stay missed.

Pump run with no noise plot
   A .noise run whose input source had no AC value wrote no noise plot, so the pump's first run
   gave nothing. The hold source now carries ``ac 1``.

Grids of .ac and .noise
   ``ac dec 20`` and ``noise dec 20`` put their points at different frequencies, so the
   transconductance is interpolated onto the noise frequencies before the noise is referred.

Lock detector
-------------

The detector (rtl/lockdet.sv) samples ref and fb on both edges of d2, so its ruler is one VCO
period, and accepts a reference edge whose divider edge is at most two slots away. Its window is
given in the lock detector page. The figures below come from ``lockdet_flow``, ``lockdet_reset`` and
``lockdet`` runs under ``/work/runs/s8/lockdet`` and ``/work/runs/s8/lockdet2``.

Port named ref
   ref is a SystemVerilog keyword, so the port is ref_in in the RTL and ref only in the SPICE
   subcircuit.

Fake first edge after reset
   The sample registers reset low, so a reference already high at release looked like a rising
   edge, and with fb running this counted as a good period: lock rose after 15 real periods in the
   first d_cosim run. Every sample register now resets high.

Falling-edge registers too slow
   At the flow's slow corner (ss, 100 C, 1.60 V) a register takes 0.9 ns from clock to output, and
   with 0.2 ns of setup the half-cycle transfer of 0.835 ns could not close; the falling-edge
   register also failed its removal check. The falling-edge sample is held by a latch open while
   d2 is high and taken by a rising-edge register, so every timed path is a whole cycle.

Latch race in simulation
   With zero delays the register took the latch's new value on the edge that opens it. The latch
   uses a non-blocking assignment, and the gate-level models for ngspice give every register and
   latch 300 ps from clock to output. Verilator still ran the latch ahead of the rising-edge
   registers, so the window gained a whole slot on the positive side (5.0 ns accepted against a
   bound of 3.62 ns at a divider delay of 1.07 ns). Under Verilator alone the latch is a
   falling-edge register, which holds the same value when read; Icarus, Yosys and the flow take the
   latch.

Wrong latch cell
   Yosys's dfflibmap picked the kit's isolation latch (lpflow_inputisolatch_1) and ignored
   -dont_use. Latches are mapped with the stock flow's cells_latch_hd.v to dlxtp_1.

Window short of two VCO periods
   The first window accepted a divider edge at most one slot from the reference edge, which is
   -(1 + f) T < e <= (2 - f) T. It never accepted two VCO periods and could reject 1.1 T, so an
   edge within two VCO periods could be judged bad. Two slots give -(2 + f) T < e <= (3 - f) T,
   which always holds +-2 T and accepts at most one VCO period more on one side. A sweep of the
   divider delay in steps of T/20 and of the error in 5 ps steps matched the formula on the RTL in
   Icarus and Verilator and on the gates for 14 of the 40 delays, with no mismatch.

Setup slack
   Binary lock and watchdog counters gave -1.14 ns at the slow corner. A 16-bit thermometer and
   two Johnson counters gave -0.21 ns, and a register stage of its own for the verdict -0.097 ns.
   The asynchronous reset was then taken off every register but the samples, the windows, the
   reset synchroniser and lock, which clear synchronously while reset is held with d2 running, and
   set-type flip-flops (1.16 ns from clock at the slow corner) were kept out. Setup slack is then
   +0.053 ns, hold +0.115 ns, with no route violation (one flow run takes 1 min 40 s and 2 min of
   CPU).

lock as an output path
   A 20% output delay on lock failed by 0.30 ns, because the clock tree's insertion delay counts
   against it. lock is a slow status level that any reader must synchronise, so it is a false
   path in the constraints.

Gates inside the loop
   The gate-level netlist first ran in Icarus through ngspice's d_cosim. In the acquisition at tt
   the co-simulator stopped with "time reversal in Icarus Shim VPI" at 3.216 us, where the analog
   solver abandoned a time step that Icarus had already run past, and lock then read unknown (half
   the supply); the run with a stopping reference met the same at 1.641 us. As XSPICE digital
   models of its 20 cell types in ngspice's own event-driven simulator the netlist ran correctly (a
   first model of a21o_1 named an inner node x, which ngspice, blind to case, took for the output X),
   but 600 ns of the acquisition took 410 s of CPU against 325 s without it, and 422 s with the
   bridges' delays at 100 ps, because every digital event sets an analog time point (runs
   ``/work/runs/s8/cost``). The full acquisition then passed the bench's 40 minutes. lock drives
   nothing in the loop, so the benches now replay the run's edges of d2, ref, fb and rst_div_b into
   the same netlist in Icarus after the run. A test gives lock rising at 1.641 us and falling at
   2.541 us for the same stimulus in the replay, in the XSPICE models and in d_cosim.

Reference stopping on transistors
   ``make reference-stop`` ran the whole loop at tt from its lock voltage, with the dividers and the
   detector released by the sequencer on the first reference edge, 30 reference periods and then none
   (run ``build/reference_stop`` on the sources of commit 541cecc, extracted VCO and prescaler, with
   the detector's XSPICE gates inside the loop). Lock rose at 1.641 us and fell 299 ns after the last
   reference edge, about 72 d2 cycles as the ring slowed. The remaining divider edges pumped vctrl
   down to 0.21 V and the ring ran at its floor, 376 MHz, at the end. The run took 56 minutes of
   wall time on one core, 53 of them for the 3.6 us of loop, so it stays outside CI. The target now
   replays the run's edges into the gates after the run, as the acquisition does, and has not been
   run again since that change.

