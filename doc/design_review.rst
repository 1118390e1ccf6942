Design review
=============

The plan of cuypll was reviewed before design work began, by reading and by hand calculation on
the kit's model parameters, with a behavioural loop in numpy. No circuit was simulated in that
review. A second reading of the plan later found three more cases (rows 17 to 19). Every finding
below up to row 32 has a failing case that was worked through by hand. Rows 33 to 45 come from
a later reading of the landed model, its characterisation, the jitter estimate, the lock detector,
its testbench and its flow, with short runs of the testbenches, and each gives the run that showed
it. Row 46 comes from a run of the top cell with the lock detector's gates clocked. No limit of
the specification was eased to answer any of them.

The runs named in the last column are the benches of ``signoff/cuypll.toml``. A run that is not
built yet is listed in ``signoff/pending``, and the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A control device that starts conducting at its threshold gives a Kvco of about 2.8 GHz/V at
       a 0.75 V lock. The loop gain is then 3.5 times the budget, and the sampled loop keeps only
       4 deg of margin while a continuous estimate still reads 53 deg.
     - serious
     - The starving current is a floor current plus a source-degenerated control device, which
       sets about 1 GHz/V. The phase margin is taken on the sampled loop.
     - ``vco`` bench prints Kvco at lock; ``phase_margin`` on the sampled loop with the model's
       parameters reads 53.1 to 62.1 deg over the corners (``model`` bench through ``make
       model-parameters``, recorded in commit 8699851).
   * - 2
     - A ceiling mirrored from a beta multiplier spreads by 1.6 to 2.8 between the slow cold and
       fast hot corners, more than the 1.70 that the 704 MHz and 1.2 GHz rows leave together.
     - serious
     - The bias sums a PTAT and a CTAT current, so it spreads only as 1/R. The ceiling is budgeted
       at ss_cold and ff_hot.
     - ``vco`` bench, rows ``vco_high`` and ``vco_ceiling`` at every corner
   * - 3
     - From a discharged filter at ss_cold the loop took 3.7 to 5.2 us, because a supply divider
       precharged to only 0.45 V and the pump current followed the bias down.
     - serious
     - The filter is precharged from a replica of the VCO control device, and the pump takes its
       current from the flat bias.
     - ``acquire`` at tt on transistors; ``lock_time`` on the model reads 1.85 to 3.25 us over the
       corners (``make model-parameters``, recorded in commit 8699851).
   * - 4
     - The lock-voltage window assumed 800 MHz/V at its ends. At 600 MHz/V with a 1.02 V lock,
       f(1.1 V) is only 688 MHz.
     - serious
     - The window follows from the tuning law and its corner scaling.
     - rows ``vco_low`` and ``vco_high``
   * - 5
     - Steering the pump current to a dummy node that nothing holds at vctrl shares about 7 fC
       onto vctrl each period, a static phase offset of 176 to 320 ps.
     - serious
     - The pass gates sit between each current source and its cascode, so vctrl sees only a
       cascode drain.
     - ``lock`` bench, row ``phase_offset``
   * - 6
     - When the reference stops, a ring without a floor current stops too, the watchdog clocked
       by fb never fires, and lock stays high.
     - serious
     - A floor current keeps the ring running while enabled. The lock detector is clocked by d2
       and has a reference watchdog.
     - project row ``vco_floor``; the ``lockdet`` bench stops the reference at every corner's
       model parameters and lock falls. On transistors at tt (``make reference-stop``, outside
       CI) lock fell 299 ns after the last reference edge with the ring at its 376 MHz floor.
   * - 7
     - A start-up figure taken as "within 5% of final" is met at 0 ns by a bias that never starts.
     - serious
     - The running value must reach half of the forced-start value, or the run length is printed.
       The worse of an en edge and a supply ramp with en high is taken.
     - ``startup`` bench, row ``bias_startup``. The measurement is tested on a dead bias.
   * - 8
     - With en tied high through power-up the sequencer can wake past pre and release the loop
       before the bias has settled.
     - serious
     - The sequencer, PFD and dividers are held in reset until en and bias_ok are both high.
     - ``sequence`` bench with a supply ramp, project row ``sequence_order``
   * - 9
     - A locked bench of 1.2 us measures settling, because the divider restarts a few ns late,
       and pre would overwrite the preset filter voltage.
     - serious
     - The locked bench starts past pre with the filter at the lock voltage found to 0.5 mV, runs
       3.4 us after release, and takes every figure over its last four reference periods.
     - ``lock`` bench
   * - 10
     - The CPU budget was two to three times too small, because a 640 MHz ring forces steps of a
       few ps.
     - serious
     - A 100 ns loop run was timed first and the long benches were sized from it.
     - the timing in the design notes and the CI times in the README
   * - 11
     - Prescaler loads that are always on draw about 0.44 mA with en low.
     - minor
     - The load gates are driven from en_b.
     - ``prescaler`` bench. A power-down current row is not built yet.
   * - 12
     - A lock window decoded from the ripple divider's state is sampled close to its transitions
       and is offset from fb by up to 2.6 VCO periods.
     - minor
     - The phase error is measured in time from up and dn with d2 as the ruler.
     - ``lockdet`` bench (phase steps under and over the window at every corner's parameters)
   * - 13
     - A resistive divider fast enough to precharge 69 pF in 400 ns would burn 0.5 mW if left on.
     - minor
     - The replica draws current only while pre is high.
     - ``lock`` bench, row ``power``
   * - 14
     - The model's agreement with the transistors depends on the VCO phase at release, which
       costs about 10% of the 20% allowance.
     - minor
     - The model starts from the transistor run's state at its first divider edge.
     - ``model_agreement`` (``agreement`` bench)
   * - 15
     - The prescaler loads its ring node differently on alternate cycles, splitting even and odd
       periods by about 3 ps.
     - minor
     - The VCO bench prints the even and odd split with the prescaler load. The budget is 2 ps.
     - ``vco`` bench, row ``period_jitter``
   * - 16
     - A T/2 delay estimate of the sampled phase margin reads 10 deg low against the exact alias
       sum.
     - minor
     - The phase margin is taken from the alias sum. At typical the alias sum reads 59.4 deg and
       the continuous loop 68.7 deg (``make model-parameters``, recorded in commit 8699851).
     - ``phase_margin``, with the continuous figure printed beside it
   * - 17
     - The ring's delay goes as C vdd / I while its currents do not follow vdd, so the frequency
       follows 1/vdd. Slow silicon at 1.98 V then misses f(1.1 V) of 704 MHz, and fast silicon at
       1.62 V exceeds the 576 MHz and 1.2 GHz limits. The plan's corners pair slow with 1.62 V
       and fast with 1.98 V, which hides it.
     - serious
     - Simulated at both crossings, the case did not hold for the ring as built. Its switches
       limit its speed, so the frequency rises with the supply: f(1.1 V) is 927 MHz at ss_cold and
       1.98 V against 774 MHz at 1.62 V, and f(0.5 V) and the ceiling at ff_hot and 1.62 V are 417
       and 921 MHz. No circuit change was needed. The crossings stay as project rows.
     - project rows ``vco_high_crossing``, ``vco_low_crossing`` and ``vco_ceiling_crossing`` of
       the ``vco`` bench
   * - 18
     - A lock detector that counts a period as good when up or dn is seen at only one d2 edge
       accepts phase errors of up to four VCO periods where lock allows two, and the alignment
       repeats every period.
     - serious
     - The lock detector samples ref and fb on both edges of d2, a ruler of one VCO period, and
       counts the period as good when their first high samples are at most two slots apart. That
       always accepts two VCO periods and at most three on one side, the side set by the
       divider's delay; the allowance of up to four periods is cut to at most one period more.
     - ``lockdet`` bench, with each corner's window from the lock detector page
   * - 19
     - Releasing the PFD and the dividers together just after a rising reference edge starts the
       loop almost a full reference period out of phase. The filter loses about 40 mV and the lock
       time at ss_cold grows to about 4.1 us.
     - serious
     - The PFD is released on a falling reference edge and div32 on the next rising edge, with Q
       clocking each following stage, so the first divider edge lands just after that reference
       edge. The model must use the same release sequence.
     - ``sequence`` bench, project row ``sequence_order``, ``acquire``

Review of the first landed circuit
----------------------------------

The circuit as first landed was read against the specification and the plan, with one short run of
the ``lock`` bench at tt and ss_cold and one of ``cp_offset`` at ss_cold with the detector outputs
written out. The cases below were found that way. Each fix was then simulated on the schematic at
the five corners of the specification, and the last column names the row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - With ref and fb in phase the detector and pump left 2.7 to 5.9 fC a period on the filter
       (86 to 184 ps of offset), mostly charge bled from the up cascode's source node, and the
       ``cp_offset`` figure divided by a fixed 32 uA at a fixed 0.8 V where ss_cold runs at
       27 uA near 0.93 V.
     - serious
     - Complementary pass gates in both switches and the steering switches, shorter cascodes
       (18/0.75 and 11/0.75 um), and a stronger up_b pull-down in the detector. ``cp_offset``
       divides by the up current measured in the same run and takes the worst over a control of
       0.6 to 1.0 V. The single-device switches were kept for comparison in the design notes.
     - project row ``pump_offset`` (worst -26.8 ps), ``lock`` row ``phase_offset``
   * - 21
     - The detector's up output drove about 75 fF and dn about 19 fF, while the ``pfd`` bench
       loaded every output with 15 fF. At ss_cold up was 390 ps wide against 450 ps for dn,
       about 1.9 fC of the net charge.
     - serious
     - The ``pfd`` bench loads each detector with a pump and its bias. The detector's output
       stages were sized against that load.
     - project rows ``pfd_reset`` and ``pfd_hold``
   * - 22
     - The ``lock`` bench released the dividers 2 to 6 ns after ref, and the detector came out of
       the operating point in any state (dn on at ss_cold). The slow pole of the loop (R C1 of
       about 0.87 us) carried that error and any preset error of C1 into the last window, so the
       bench read settling, from 200 to 585 ps.
     - serious
     - The bench starts with every latch preset (detector idle, prescaler state, divider three d2
       edges from its wrap), the inner nodes of the detector and pump at their values after a
       period in lock, the filter at the VCO search's voltage checked with the loop held open, and
       the first reference edge placed where the pump's net charge is zero. The change of the mean
       offset between the last two four-period windows is printed and held to 5 ps.
     - project row ``lock_settling``; a 6 us ``lock`` run at ss_hot outside CI (``make lock-long
       CORNER=ss_hot``, extracted VCO and prescaler, recorded in commit 6f1afb0) reads 20.93 ps
       against 20.90 ps in the ten-period run, with single edges between -18.8 and -21.0 ps over the run
   * - 23
     - The ``precharge`` bench ran the VCO without the prescaler and divider on osc, a ring about
       3% faster than the loop's. The ``startup`` bench loaded the bias with one small diode per
       output where the pump's reference presents about 1400 um2 of gate, and the ``sequence``
       bench loaded the sequencer with capacitors.
     - minor
     - Each of these benches now loads the block with the blocks that it drives in the loop.
     - ``precharge``, ``startup`` and ``sequence`` benches
   * - 24
     - The CTAT loop of the bias rang at about 65 MHz until 0.5 pF was added, but no bench showed
       the stability of the bias's local loops. The first such run found the PTAT start-up
       kicker left on at ff_cold, which turned the beta multiplier's loop negative.
     - serious
     - A command bench cuts each loop of a copy of the bias netlist and takes the loop gain by
       Tian's method. The kicker's detector was doubled.
     - project rows ``bias_ctat_margin``, ``bias_ptat_peak`` and ``bias_kicker_off``
   * - 25
     - No row held the supply current with en low. Taken after the loop had run, it read 47 uA at
       ff_hot, because the prescaler's latch nodes float once its loads are off and drift
       towards mid-supply, where the output inverters conduct.
     - serious
     - Every latch node of the prescaler is held at a rail while en is low, with matched dummy
       devices on the complement nodes.
     - ``lock`` figure ``idle_ua`` with a project row at every corner

Review of the precharge sink
----------------------------

The replica precharge gained a long NMOS sink at the replica node, gated by pre, which takes part of
the feed so that the landing follows the ring's need for more current at 85 C and at the supply
crossings of slow silicon. The change was read by a reviewer who had only the specification and a
one-page description of the change, and who ran nothing. The numbers in the second column are the
reviewer's estimates. The last column says what now covers each case, or that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - With fast silicon and high resistance iref falls by about 26%, and the control device must
       then carry more current, since the floor follows iref. The replica's current falls instead,
       and by a larger fraction than iref, because the sink does not move. The landing is 452 and
       443 MHz at ff_cold and ff_hot with high resistance.
     - serious
     - None yet. A static replica fed from iref cannot correct it (a fit of iref and three
       transistor-set currents left 54 MHz of error). A frequency-locked step during pre needs ref
       and d2 ports and logic of its own.
     - open, ``make crossings`` and the list in ``signoff/pending``
   * - 27
     - The sink is a second reference, fitted at the ends of the temperature and supply ranges,
       that does not track the ring by construction. Between the fitted points, and at skewed
       silicon, its curve can bow.
     - serious
     - None. The sweep of ``make precharge-spread`` (extracted VCO and prescaler, recorded in
       commit ecbb2fc) over tt, ss and ff silicon, -40 to 85 C in five steps and 1.62, 1.8 and
       1.98 V shows the bow.
       With tt and ff silicon the landing is highest at 1.8 V at every temperature, up to 732 MHz with ff
       silicon at -40 C against 697 MHz at 1.98 V and 647 MHz at 1.62 V, and 9 of the 45 points
       fall outside 580 to 700 MHz (the others at the low supply with ss silicon, down to 552 MHz).
       The frequency-locked step during pre is the fix for this as for row 26.
     - open, ``make precharge-spread``, and ``precharge_start`` in ``signoff/pending``
   * - 28
     - Mismatch of the feed mirror and the sink is amplified by 1/(1 - s), where s is the sink's
       share of the feed. With 2% on each in opposite directions the landing moves by about 23 MHz
       at s = 0.5, against 19 MHz of margin at ss_cold.
     - serious
     - None. Twenty mismatch samples at each end of the window (``make precharge-spread``,
       extracted VCO and prescaler, recorded in commit ecbb2fc) land at 533 to 577 MHz at ss_cold (sigma
       10.9 MHz, nominal 552 MHz) and 653 to 749 MHz at ff_cold (sigma 22.1 MHz, nominal 697 MHz),
       so mismatch alone spreads the landing over most of the 580 to 700 MHz window. A
       frequency-locked step during pre would take out both the corner spread and this one.
     - open, ``precharge_mismatch`` row of ``crossings/cuypll_crossings.toml``, outside CI, and
       ``precharge_start`` in ``signoff/pending``
   * - 29
     - A landing of 443 MHz is above the prescaler's 300 MHz floor, so the loop still acquires,
       but the time from there must be shown to fit in 4 us.
     - serious
     - The loop model with each corner's parameters and the precharge moved to land at 443, 471
       and 490 MHz locks in 2.25 to 3.45 us from enable (runs of the Verilator model with each corner's parameters from ``make
       model-parameters`` and the precharge voltage set by hand, recorded in commit 8699851). The crossings' own block parameters were not characterised.
     - closed on the model, one run outside CI
   * - 30
     - vc1 is 22 to 29 mV short of vctrl when pre falls at the slow corners, because its pass gate
       has little drive at 1.62 V, and the landing follows vc1.
     - minor
     - None yet. A wider vc1 pass gate is the next step.
     - ``precharge`` bench prints vc1
   * - 31
     - When pre falls the sink turns off on the same edge that opens the pass gates, so the
       replica node can kick vctrl if a gate still conducts.
     - minor
     - None needed. The ``precharge`` bench prints the step of vctrl from 0.1 ns before the fall of
       pre to 0.8 ns after it (``pre_kick_mv``, which also holds the first part of the relaxation
       towards vc1): -0.15 to -1.75 mV over the eight crossings (``make crossings``, extracted
       VCO and prescaler, recorded in commit ecbb2fc), about 2 MHz at the steepest Kvco, against a
       landing window of about 120 mV.
     - ``precharge`` bench, ``pre_kick_mv``
   * - 32
     - pre's high level now sets the sink current, and a feed of 42.5 times iref left on after pre
       would cost a large share of the power.
     - none
     - pre comes from the sequencer on the same supply. The block draws 0.02 to 0.06 nA before
       pre and a tail of 4.3 nA at ss_hot 400 ns after pre.
     - ``precharge`` bench, current with pre low
   * - 33
     - The lock detector accepted a divider edge up to two slots from the reference edge,
       -(2 + f) T < e <= (3 - f) T. At ss_cold (D = 1.763 ns) that is -2.13 T to +2.87 T, so a
       reference edge 4.4 ns after the divider edge counted as good and sixteen of them raised lock.
     - serious
     - One slot, -(1 + f) T < e < (2 - f) T. Two samples two slots apart are a whole d2 cycle apart,
       so no edge two VCO periods or more away is accepted at any divider delay, mismatch, supply
       or duty cycle of d2. The lock detector page gives the bands: always good within 0.7 T,
       always bad beyond 2.3 T (two periods and a guard of 0.3 T for the sampling aperture, the
       duty cycle of d2 and the ring's change of speed during a large error).
     - Icarus sweep of the window over divider delay and duty cycle (``tests/test_lockdet_window.py``),
       ``lockdet`` bench at every corner (``lockdet_corners``), fault ``lockdet_window``,
       ``lockdet_flow``
   * - 34
     - The testbench took its good and bad limits from the same formula as the RTL, so it could
       not see a wrong window.
     - serious
     - The limits are 0.7 T and 2.3 T, set from the two VCO periods of the specification and the
       guard, with phase steps of 0.6, 0.8, 2.2 and 2.4 T on both sides.
     - ``lockdet`` bench, fault ``lockdet_window`` (two-slot window restored, 18 failed checks)
   * - 35
     - A lock count of 17 passed the testbench (lock rose at 3.2158 us against 3.1158 us at tt),
       because ``clean > LOCK_COUNT`` failed only after 17 clean edges, and the release edge, which
       the detector never judges, was counted.
     - serious
     - Lock must be high once 16 judged edges in a row are good, the release edge is not counted,
       and a reset of the detector alone while the loop stays locked checks the count exactly.
     - faults ``lockdet_count15`` and ``lockdet_count17`` on ``lockdet_bench``
   * - 36
     - The testbench ran on model parameters committed long before, which a change of any block
       leaves stale.
     - serious
     - The ``lockdet`` bench characterises the VCO, prescaler, pump, detector, precharge, bias and
       filter at its own corner in the same run, and nothing in CI reads the committed parameter
       files, which serve the documents only.
     - ``lockdet`` bench at every corner, row ``lockdet_corners``
   * - 37
     - ``model_step`` compared the lock times of the model at 5 and 2.5 ps. Lock time moves in
       whole reference periods (3.1 to 5.4% of it), so the figure read 0 or at least 3% and could
       not resolve its 1% limit.
     - serious
     - The figure is the largest difference of vctrl at the reference edges between the two runs,
       at most 7.5 uV, which is 1% of the 0.2% lock band at the highest Kvco at lock (1.69 GHz/V).
     - ``model`` bench at every corner, row ``model_step``
   * - 38
     - The model used vctrl 400 ns after pre as the final value of an exponential from 0 V, which
       started its loop 2.2 mV short at tt, 5 mV at ss_hot and 9 mV at ss_cold.
     - moderate
     - The characterisation fits final value, time constant and start to the tail of the
       precharge for vctrl and vc1. The model's lock time at tt moved from 2.145 to 2.245 us, the
       transistors' figure, and at ss_hot from 3.045 to 2.945 us.
     - ``model`` bench at every corner, ``tests/test_characterise.py``
   * - 39
     - The top cell had no lock pin, though the README and the datasheet list one, so a platform
       could not simulate what it integrates.
     - serious
     - The analog loop is ``cuypll_loop``, and the top ``cuypll`` adds the detector's gates as a
       SPICE subcircuit of the kit's cells written by Yosys (``make lockdet-spice``). The loop
       benches keep ``cuypll_loop`` and the replay of the gates in Icarus.
     - ``tests/test_top.py``, ``top`` bench at every corner (rows ``top_lock_reset``, ``top_idle``)
   * - 40
     - Inside the top cell the detector's clock pins would load d2, which no loop bench sees.
     - minor
     - One clkbuf_2 drives the 19 pins, so d2 carries about 2 fF more than in the loop benches. Its
       delay is not in the replay of the acquisition.
     - open, ``spice/cuypll_top.spice``; the ``lock`` bench runs the top cell at tt
   * - 41
     - 46 lines of the documents named runs by folders of one machine, which no reader can open
       or rerun.
     - minor
     - Each run is named by the command that makes it and the commit that recorded it, and the
       design notes keep one short note for each failure.
     - the documents
   * - 42
     - The jitter estimate read 65.0 ps at tt, 64.6 ps of it from the VCO's control path, because
       the bias block's and the nbias diode's noise was multiplied 4.25 times into the floor and
       about 13 times into the clamp.
     - serious (the stretch row, and the converter's resolution)
     - A filter of 746 kOhm of res_high_po and 4.1 pF of MIM on the floor and clamp gates (corner
       near 52 kHz), bypassed while the loop is held in reset and emptied when en falls. The
       estimate is 28.5 ps at tt and 27.9 to 31.0 ps over the corners, still over 10 ps, set by the
       1/f and thermal noise of the starving mirrors.
     - ``model`` bench at every corner, rows ``jitter_rms`` and ``jitter_rms_corners``, open in
       ``signoff/pending``
   * - 43
     - The estimate was judged at typical only.
     - minor
     - It runs at every corner with each device's share of the control path and the spectra it
       integrates, and the datasheet plots the contributors at tt.
     - ``model`` bench, row ``jitter_rms_corners``
   * - 44
     - The first bypass of the bias filter, an NMOS on pre, left its capacitors 113 mV short of
       nbias when pre fell at ss_cold, and the ring ran too slowly for the ``precharge`` bench to
       read a landing.
     - serious
     - A PMOS of 4/0.35 um (low threshold) on rst_b in its own well on nbias, closed from enable
       until the detector is released.
     - ``precharge`` bench (``vco_filter_error_mv``), ``acquire`` at tt
   * - 45
     - A fresh-clone ``.ci/run`` of the landed loop took 278 CPU minutes on a loaded machine
       against its own record of 213, with ``acquire`` at 38 of its 40 minutes and the ``lock``
       runs at 25 to 32 minutes each, so a machine with two cores would pass the 120 minutes that
       CI allows.
     - serious
     - The long benches' limits are 60 and 75 minutes, at least 1.5 times their loaded wall time,
       and the open loop of the ``lock`` bench is shorter. A step of 15 ps in the ``lock`` bench
       was dropped for its step floor (0.947 ps at ff_cold against 1 ps). The run of commit
       b9fef54 took 223 CPU minutes in 33 minutes of wall time, and those of commits e9a637a and
       15e767a, with the same figures, 240 and 242 in 36 minutes, over the aim of 180, because the new benches and
       faults added about 23 minutes.
     - open, ``.ci/run`` prints the CPU time of each part; README, CI time
   * - 46
     - 57 detector registers clocked at 320 MHz took the top cell to 3.33 mW at tt; the power row
       read the loop alone.
     - serious
     - Skew-pulse detector with 19 clock pins; power taken on the top cell.
     - ``lock`` at tt, ``power``
