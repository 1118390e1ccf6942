cuypll datasheet
================

cuypll is an integer-N charge-pump PLL for the SKY130 process that multiplies a 10 MHz reference
by 64 and drives a 640 MHz clock into the sampling input of a continuous-time sigma-delta ADC.
The loop is a NOR-gate phase-frequency detector, a cascoded 32 uA charge pump with pass-gate
switches, a passive second-order filter, a five-stage current-starved ring VCO and a divide-by-64
whose first stage is a ratioed pseudo-NMOS divide-by-2 driven straight from the ring. A
temperature-flat bias feeds the pump, the VCO and the precharge replica.

Every figure on this page comes from ngspice. The VCO and prescaler are drawn, and every bench
that contains them simulates their extracted layouts (capacitance only). The other blocks are
simulated from their schematics, with junction areas on every device and estimated wire loads of
5 fF between blocks. The run that made each figure is named beside it, and the full table by
corner is in the results page.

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
     - active high; low stops the bias, the ring and the prescaler, empties both filter nodes and resets the sequencer, the detector and the dividers
   * - clk_out
     - output
     - 640 MHz, rail to rail into 100 fF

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

After en rises the bias starts and raises bias_ok once its current passes about half of its
running value. The sequencer then asserts pre on the next rising reference edge and holds it for
exactly four reference periods, while the replica of the VCO control device drives both filter
nodes to the control voltage for about 600 MHz. The phase detector is released on the next falling
reference edge and the dividers on the rising edge after it, so the first divider edge follows
that reference edge by a few ns and the loop starts in phase. Taking en low returns every block
to reset.

Characteristics
---------------

Figures over the five corners of the specification (tt at 1.8 V and 27 C, ss at 1.62 V and ff at
1.98 V, each at -40 and 85 C), from the sign-off run of 24 December 2026
(``signoff run signoff/cuypll.toml`` made by ``.ci/run`` in a fresh clone of commit 5d3ad37). The
bench that prints each figure is named in the last column, and the bench sets the view: the
``acquire``, ``lock``, ``vco``, ``precharge``, ``prescaler`` and ``prescaler_off`` benches run the
extracted VCO and prescaler with the other blocks' schematics, and ``cp``, ``cp_start``,
``cp_offset``, ``pfd`` and ``startup`` run schematics only. No figure here comes from the loop
model, which is not built yet. The results page gives every row at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
     - Bench
   * - Lock time from enable, discharged filter, tt
     - 2.25 us
     - at most 4 us
     - ``acquire``
   * - Locked frequency error, last four reference periods
     - 0.00009 to 0.0007%
     - at most 0.2%
     - ``lock``
   * - Static phase offset at the detector inputs
     - 2.6 to 20.9 ps
     - at most 100 ps
     - ``lock``
   * - Cycle-to-cycle period variation, peak to peak
     - 1.8 to 4.2 ps
     - at most 10 ps
     - ``lock``
   * - Supply power, locked, tt
     - 2.39 mW
     - at most 3 mW
     - ``lock``
   * - Supply current with en low, after running
     - 1.7 to 6.3 uA
     - at most 10 uA (project)
     - ``lock``
   * - VCO frequency at vctrl = 0.5 V
     - 373 to 404 MHz
     - at most 576 MHz
     - ``vco``
   * - VCO frequency at vctrl = 1.1 V
     - 746 to 1100 MHz
     - at least 704 MHz
     - ``vco``
   * - VCO frequency with vctrl at the supply
     - 769 to 1169 MHz
     - at most 1200 MHz
     - ``vco``
   * - VCO floor frequency (vctrl = 0)
     - 312 to 387 MHz
     - at least 100 MHz (project)
     - ``vco``
   * - Kvco at 640 MHz, corners and supply crossings
     - 0.65 to 1.70 GHz/V
     -
     - ``vco``
   * - Lock voltage, corners and supply crossings
     - 0.70 to 0.86 V
     -
     - ``vco``, ``lock``
   * - Precharge landing frequency
     - 552 to 697 MHz (not met at ss_cold)
     - 580 to 700 MHz (project)
     - ``precharge``
   * - Step of vctrl at the fall of pre
     - -0.19 to -1.80 mV
     -
     - ``precharge``
   * - Pump current, up and dn, after en rises
     - 27.1 to 37.3 uA
     - 25 to 40 uA (project)
     - ``cp_start``
   * - Pump offset, ref and fb in phase, 0.6 to 1.0 V
     - -26.8 to 23.8 ps
     - -50 to 50 ps (project)
     - ``cp_offset``
   * - Pump mismatch, 0.5 to 1.1 V, worst of 40 samples
     - 2.94%
     - at most 5%
     - ``cp``
   * - Detector reset pulse
     - 210 to 437 ps
     - 150 to 600 ps (project)
     - ``pfd``
   * - Prescaler, 300 MHz to 1.2 GHz in
     - no miscount, also in 40 samples at ss_cold and ss_hot
     - none
     - ``prescaler``
   * - Prescaler supply current with en low
     - 0.01 to 56 nA
     - at most 100 nA (project)
     - ``prescaler_off``
   * - Bias start-up, worse of en edge and supply ramp
     - 107 to 392 ns
     - at most 500 ns
     - ``startup``
   * - Bias current into the VCO
     - 14.0 to 21.8 uA
     -
     - ``startup``

Curves
------

.. figure:: img/vco_tuning.png

   Output frequency against vctrl at the five corners, with the prescaler and divider as load
   (``vco`` bench). The band marks 576 to 704 MHz and the lines 0.5 and 1.1 V.

.. figure:: img/acquisition.png

   Acquisition from enable at tt (``acquire`` bench): vctrl, and the average output frequency in
   each reference period with the 0.2% band around 640 MHz.

Both figures are drawn by ``doc/plots.py`` from the ``vco`` and ``acquire`` run folders of the CI
run named above.

.. figure:: img/vco_layout.png

   The VCO as drawn, 74.1 by 28.6 um.

.. figure:: img/prescaler_layout.png

   The prescaler as drawn, 21.1 by 9.66 um.

Limitations
-----------

The lock output and the loop model are not built yet, and the precharge lands under its window at
ss_cold. The open items, each with its best figure, are listed in ``signoff/pending``.
