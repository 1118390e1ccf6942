cuypll datasheet
================

cuypll is an integer-N charge-pump PLL for the SKY130 process that multiplies a 10 MHz reference
by 64 and drives a 640 MHz clock into the sampling input of a continuous-time sigma-delta ADC.
The loop is a NOR-gate phase-frequency detector, a cascoded 32 uA charge pump with pass-gate
switches, a passive second-order filter, a five-stage current-starved ring VCO and a divide-by-64
whose first stage is a ratioed pseudo-NMOS divide-by-2 driven straight from the ring. A
temperature-flat bias feeds the pump, the VCO and the precharge replica, a start-up sequencer
precharges the filter and releases the loop, and a lock detector in sky130_fd_sc_hd cells raises
lock.

Every analog figure on this page comes from ngspice. The VCO and prescaler are drawn, and every
bench that contains them simulates their extracted layouts (capacitance only). The kit's standard
cells of the sequencer, the divider and the lock detector are simulated as extracted from their
own layouts. The other blocks are simulated from their schematics, with junction areas on every
device and estimated wire loads of 5 fF between blocks. The lock time and phase margin at every corner come from a real-number
model of the loop, whose parameters are taken from block simulations at the same corner.

Block diagram
-------------

::

               +-----------+  up, up_b  +------+ vctrl +-----+  osc  +-----------+  d2  +-------+  fb
   ref_in ---->|    pfd    |----------->|  cp  |---+-->| vco |------>| prescaler |--+-->| div32 |--+
               |           |  dn, dn_b  |      |   |   |     |--> clk_out         |   +-------+  |
          +--->|           |----------->|      | [lpf] +-----+                    |              |
          |    +-----------+            +------+   |                              v              |
          |                          precharge ----+            ref_in, fb --> lockdet --> lock  |
          +--------------------------------------------------------------------------------------+
   en --> bias (iref_cp, iref_vco, iref_pre, bias_ok) --> sequencer (pre, rst_b, rst_div_b)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - one supply for the whole macro
   * - ref_in
     - input
     - 10 MHz CMOS reference
   * - en
     - input
     - active high; must rise once the supply is within 1.62 to 1.98 V, and the lock time counts from that edge; low stops the bias, the ring and the prescaler, empties both filter nodes and resets the sequencer, the detector, the dividers and the lock detector
   * - clk_out
     - output
     - 640 MHz, rail to rail into 100 fF
   * - lock
     - output
     - output of the lock detector's gates; high after 16 consecutive reference periods with the divider edge within two VCO periods of the reference edge; a status level, to be synchronised by its reader

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference frequency
     -
     - 10
     -
     - MHz
   * - Output load
     -
     - 100
     -
     - fF

Operation
---------

en must rise once the supply is within its operating range, and the lock time of 4 us counts from
that edge. A start with en tied high through the supply ramp is not characterised. The bias can
then raise bias_ok while the supply is still far below 1.62 V, so the filter would be precharged at
the wrong supply and the lock time would no longer bound the start.

After en rises the bias starts and raises bias_ok once its current passes about half of its
running value (62 to 267 ns over the corners, schematic bias, from the model bench's
characterisation in the sign-off run of commit b9fef54). The sequencer then asserts pre on the next rising
reference edge and holds it for exactly four reference periods, while the replica of the VCO
control device drives both filter nodes to the control voltage for about 600 MHz. The phase
detector is released on the next falling reference edge and the dividers on the rising edge after
it. The divider counts down from its reset state, so its first fb edge follows that reference edge
by one d2 period and the ripple delay, and the loop starts nearly in phase. The loop then locks in
1.85 to 3.25 us from enable on the model, with the parameters of the same run.

The lock detector forms a pulse from the first of the reference and divider edges to the second
and samples it on both edges of d2, a ruler of one VCO period. A period is bad when two consecutive
samples find the pulse high, so no edge two VCO periods or more from the divider edge is ever
accepted. Lock rises 16 good periods after the loop settles (3.81 us from enable at tt on
transistors) and falls at the first bad period. If the reference stops, the next divider edge
holds the pulse high, so that period is bad and lock falls, while the divider edges that remain
pump vctrl down and the ring falls to its floor frequency (at least 100 MHz). The acceptance window
and the detector's registers are given in the lock detector page. The top cell ``cuypll``
(spice/cuypll_top.spice) joins the analog loop ``cuypll_loop`` and the detector's gates, a SPICE
subcircuit of sky130_fd_sc_hd cells written by Yosys, whose clock pins one clkbuf_2 drives from d2.

Taking en low returns every block to reset and the supply current to leakage within one reference
period.

Characteristics
---------------

The table gives every row of the specification and of the project, with its worst figure over the
five corners of the specification (tt at 1.8 V and 27 C, ss at 1.62 V and ff at 1.98 V, each at -40
and 85 C), the corner where it occurs, the view that made it and its bench. Rows marked project are
the design's own limits. Stretch rows are printed and gate nothing. The results page gives every
row at every corner.

.. include:: characteristics.rst

The jitter figure is an estimate. ngspice has no periodic noise analysis, so the VCO's control path
comes from .noise, the ring's own white noise from a closed form, and both are shaped by the
sampled loop with the model's parameters (design notes, Jitter estimate). The same estimate is
given at every corner in the project row jitter_rms_corners. The model's parameters at each corner
are in the loop model parameters page.

Curves
------

.. figure:: img/vco_tuning.png

   Output frequency against vctrl at the five corners, with the prescaler and the divider's first
   stages as load (``vco`` bench, extracted VCO and prescaler). The band marks 576 to 704 MHz and
   the lines 0.5 and 1.1 V.

.. figure:: img/acquisition.png

   Acquisition from enable at tt (``acquire`` bench, extracted VCO and prescaler): vctrl, and the
   average output frequency in each reference period with the 0.2% band around 640 MHz. The model
   from the same enable and the same parameters is drawn dashed.

.. figure:: img/pump_currents.png

   Up and down currents of the pump against vctrl at the five corners (``model`` bench
   characterisation, schematic pump). The band marks 0.5 to 1.1 V.

.. figure:: img/open_loop.png

   Gain and phase of the sampled open loop at the five corners, from the model's parameters. The
   grey line marks -130 deg, where the margin is 50 deg.

.. figure:: img/phase_noise.png

   Estimated single-sideband phase noise of clk_out at tt from 10 kHz to 5 MHz, for each source and
   in total (``model`` bench, extracted VCO). The VCO's control path and the pump come from .noise,
   the ring, the filter resistor and the reference from closed forms, and each is shaped by the
   sampled loop with the model's parameters. ``python3 doc/plots.py noise MODEL_DIR`` draws it from
   the model bench's run folder, where the bench writes the spectra that it integrates.

The curves are drawn by ``doc/plots.py`` from the sign-off run named in the characteristics table,
whose model bench ran at every corner (``python3 doc/plots.py RUN_DIR RUN_DIR``).

.. figure:: img/vco_layout.png

   The VCO as drawn, 169.3 by 29.6 um, with the floor and clamp bias filter on the left.

.. figure:: img/prescaler_layout.png

   The prescaler as drawn, 21.1 by 9.66 um.

Limitations
-----------

The precharge lands under its window at ss_cold and at the crossings with high resistance, and the
pump's offset misses its project limit at ff_hot with 1.62 V. The jitter estimate, 28 to 31 ps over
the corners, is about three times the stretch goal, set by the 1/f noise of the VCO's floor device
and NMOS starving mirror. The delay of the clock buffer that drives the lock detector inside the
top cell is not in the replay of the detector's gates. Each open item is listed in
``signoff/pending`` with its best figure.
