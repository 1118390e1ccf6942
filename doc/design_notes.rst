Design notes
============

These notes keep each design failure met while building cuypll, with its cause and its fix, and
the measurements that sized the long benches. Unless a note names another run, its figures come
from the bench it names, run with ``signoff sim`` on the schematic at the corner it gives, while
the block was being designed.

Simulation cost of the loop
---------------------------

One transient of 100 ns of the whole loop on transistors at tt (1.8 V, 27 C, reltol 1e-4, one
ngspice thread, 315 devices and subcircuits after the kit's standard cells are expanded) took 75 s
of CPU, measured with ``time`` on the deck that the ``lock`` bench writes, started from its preset
at 0.8 V. The run was made before the VCO had its final sizes. That is about 12 CPU minutes per
simulated microsecond, which set the lengths below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Wall time in the sign-off run of 23 December 2026
   * - ``acquire`` (tt only)
     - 4.6 us, enable at 50 ns
     - 63 min
   * - ``lock`` (every corner)
     - VCO search of three short runs, then 3.4 us after release
     - 4 min of search, then 44 to 54 min of loop

The wall times were taken from the file times of that run, with all eight cores busy. The whole
``spec`` check took 3767 s. The CI time is given in the README.

The same run with reltol at its default of 1e-3 took 66 s, so the tighter tolerance costs about 15%.
Each run is a single thread, so the five ``lock`` corners and ``acquire`` run side by side in CI.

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
   crossing of the 1% band.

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
   supplies and did not narrow the spread. This is still open.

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

Precharge
---------

Cut switch nearly off
   The switch that connects the replica's reference diode was a PMOS driven by pre_b, passing a
   node at about 0.76 V with only that much gate drive, so the replica got well under its current
   and landed about 0.2 V short. An NMOS gated by pre replaced it.

Replica does not follow the ring at ss_hot
   The replica copies the control device but not the ring's own switching speed. At ss_hot the
   switch-limited ring needs far more control current per MHz, so the precharge lands 209 mV
   under the lock voltage there while tt lands 29 mV under. This is still open (see the pending
   list). A feed that follows the ring speed is the next step.

Benches
-------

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
