# cuypll

cuypll is an integer-N charge-pump PLL for the SKY130 process. It multiplies a 10 MHz crystal
reference by 64 and delivers a 640 MHz rail-to-rail clock to a continuous-time sigma-delta ADC.
It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and is specified to lock within 4 us of
enable. Every block is a transistor-level SPICE subcircuit on the kit's devices and standard
cells.

```
             +-----------+  up, up_b  +------+ vctrl +-----+  osc  +-----------+  d2  +-------+  fb
 ref_in ---->|    pfd    |----------->|  cp  |---+-->| vco |------>| prescaler |----->| div32 |--+
             |           |  dn, dn_b  |      |   |   |     |--> clk_out (100 fF)     +-------+  |
        +--->|           |----------->|      | [lpf] +-----+                                    |
        |    +-----------+            +------+   |                                              |
        |                          precharge ----+                                              |
        +---------------------------------------------------------------------------------------+
 en --> bias (iref_cp, iref_vco, iref_pre, bias_ok) --> sequencer (pre, rst_b, rst_div_b)
```

The phase detector is built from NOR gates with a delayed reset against dead zone. The pump
sources and sinks 32 uA through cascoded mirrors with pass gates between each source and its
cascode. The passive filter is 13 kOhm of res_high_po with 67 pF and 2.3 pF of MIM capacitance.
The five-stage current-starved ring has a floor current, a source-degenerated control device and
a ceiling clamp. The first divider stage is a ratioed pseudo-NMOS divide-by-2 driven straight from
a ring node, followed by five static toggle flip-flops. A start-up sequencer holds the loop in
reset until the bias is up, precharges the filter from a replica of the VCO control device for four
reference periods, and then releases the phase detector on a falling reference edge and the
dividers on the next rising edge.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref_in | input | 10 MHz CMOS reference |
| en | input | active high; low stops the bias, ring and prescaler and discharges the filter |
| clk_out | output | 640 MHz into 100 fF |

The lock output waits for the lock detector, which is not built yet.

## Results

The acquisition from enable locks at typical in 2.15 us. The static phase offset and, at the fast
corners, the cycle-to-cycle variation of the locked loop still miss their limits, and the pump's
own offset is the main cause (see Design notes, Charge pump). Every unmet row and every part not yet
built is listed in `signoff/pending` with its reason. All figures are from the schematic, because
no block is drawn yet.

<!-- results begin -->
| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| lock_time | <= 4 us | | | | not built, pending |
| lock_time_fast | <= 2.5 us | | | | stretch, not built |
| phase_margin | >= 50 deg | | | | not built, pending |
| jitter_rms | <= 10 ps | | | | stretch, not built |
| model_agreement | <= 20 % | | | | not built, pending |
| phase_offset | <= 100 ps | 585.4 ps | ss_cold | schematic | missed, pending |
| period_jitter | <= 10 ps | 11.91 ps | ff_cold | schematic | missed, pending |
| locked_frequency | <= 0.2 % | 0.1055 % | ss_cold | schematic | met |
| power | <= 3 mW | 1.618 mW | tt | schematic | met |
| acquisition | <= 4 us | 2.145 us | tt | schematic | met |
| vco_low | <= 576 MHz | 401.7 MHz | ff_hot | schematic | met |
| vco_high | >= 704 MHz | 711.5 MHz | ss_hot | schematic | met |
| vco_ceiling | <= 1200 MHz | 1188 MHz | ff_cold | schematic | met |
| prescaler_range | <= 0 edges | 0 edges | tt fin=300000000.0 | schematic | met |
| prescaler_mismatch | <= 0 edges | 0 edges | ss_cold fin=300000000.0 sample 1 | schematic | met |
| pump_mismatch | <= 5 % | 2.44 % | ss_cold sample 15 | schematic | met |
| bias_startup | <= 500 ns | 390.9 ns | ss_cold | schematic | met |
| lockdet_bench | <= 0  | | | | not built, pending |
| lockdet_reset | <= 0  | | | | not built, pending |
| lockdet_route | <= 0  | | | | not built, pending |
| lockdet_setup | >= 0 ns | | | | not built, pending |
| lockdet_hold | >= 0 ns | | | | not built, pending |
| vco_floor (project) | >= 100 MHz | 322.9 MHz | ss_cold | schematic | met |
| vco_high_crossing (project) | >= 704 MHz | 800.6 MHz | ss_hot vdd=1.98 | schematic | met |
| vco_low_crossing (project) | <= 576 MHz | 417.1 MHz | ff_hot vdd=1.62 | schematic | met |
| vco_ceiling_crossing (project) | <= 1200 MHz | 998 MHz | ff_cold vdd=1.62 | schematic | met |
| sequence_order (project) | <= 0  | 0  | tt | schematic | met |
| pfd_reset (project) | >= 150 and <= 600 ps | 220 ps | ff_cold | schematic | met |
| precharge_start (project) | >= 580 and <= 700 MHz | 510.6 MHz | ss_hot | schematic | missed, pending |
| pump_start (project) | >= 25 and <= 40 uA | 27.28 uA | ss_cold | schematic | met |
| pump_offset (project) | >= -50 and <= 50 ps | 183.9 ps | ff_hot | schematic | missed, pending |

Figures from the sign-off run `signoff run signoff/cuypll.toml` of 23 December 2026 on the committed sources. Generated by doc/results.py from the run's spec/values.csv.
<!-- results end -->

## Use

Two commands do all the set-up on a machine that holds the tools below. The first runs the main
job, the whole loop on transistors from enable at the typical corner. The second runs the tests.

```
make acquire
make test
```

`make signoff` runs `signoff run signoff/cuypll.toml`, which simulates every bench at every corner
of the specification and judges each figure. `.ci/run` installs the Python packages, runs the tests
and the whole sign-off, and prints the open items. `make bench BENCH=vco CORNER=ss_cold` runs one
bench at one corner. After a sign-off run, `python3 doc/results.py` rewrites the table above and
the results page, and `make plots` runs the `acquire` and `vco` benches and redraws the
datasheet's curves from them.

## Tools

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and
pytest, and `signoff`, the sign-off command installed on this machine. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`.

## Documents

- `doc/datasheet.rst` gives the pins, operating conditions, characteristics and main curves.
- `doc/results.rst` lists every row at every corner (generated by `doc/results.py`).
- `doc/lock_detector.rst` holds the design rule of the lock detector, which is not built yet.

- `doc/design_review.rst` holds the review of the plan and the runs that cover each finding.
- `doc/design_notes.rst` keeps each design failure with its cause and fix, and the simulation
  cost that sized the long benches.
