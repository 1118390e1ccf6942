# cuypll

cuypll is an integer-N charge-pump PLL for the SKY130 process. It multiplies a 10 MHz crystal
reference by 64 and delivers a 640 MHz rail-to-rail clock to a continuous-time sigma-delta ADC.
It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and locks within 4 us of enable. Every
analog block is a transistor-level SPICE subcircuit on the kit's devices, the VCO and prescaler are
drawn in Magic, and the lock detector is SystemVerilog on sky130_fd_sc_hd. A real-number model of
the loop in SystemVerilog, run under Verilator with parameters from block simulations at each
corner, gives the lock time and phase margin at every corner.

```
             +-----------+  up, up_b  +------+ vctrl +-----+  osc  +-----------+  d2  +-------+  fb
 ref_in ---->|    pfd    |----------->|  cp  |---+-->| vco |------>| prescaler |--+-->| div32 |--+
             |           |  dn, dn_b  |      |   |   |     |--> clk_out         |   +-------+  |
        +--->|           |----------->|      | [lpf] +-----+                    |              |
        |    +-----------+            +------+   |                              v              |
        |                          precharge ----+            ref_in, fb --> lockdet --> lock  |
        +--------------------------------------------------------------------------------------+
 en --> bias (iref_cp, iref_vco, iref_pre, bias_ok) --> sequencer (pre, rst_b, rst_div_b)
```

The phase detector is built from NOR gates with a delayed reset against dead zone. The pump
sources and sinks 32 uA through cascoded mirrors with pass gates between each source and its
cascode. The passive filter is 10.4 kOhm of res_high_po with 67 pF and 2.3 pF of MIM capacitance.
The five-stage current-starved ring has a floor current, a source-degenerated control device and
a ceiling clamp. The first divider stage is a ratioed pseudo-NMOS divide-by-2 driven straight from
a ring node, followed by five static toggle flip-flops. A start-up sequencer holds the loop in
reset until the bias is up, precharges the filter from a replica of the VCO control device for four
reference periods, and then releases the phase detector on a falling reference edge and the
dividers on the next rising edge. The lock detector, clocked by the prescaler output, raises lock
after 16 consecutive reference periods whose divider edge lies within two VCO periods.

## Results

The table gives the worst figure of every row over the five corners of the specification, from
the sign-off run named under it. The VCO and prescaler are drawn, and every bench that contains
them simulates their extracted layouts (capacitance only), as it does the kit's standard cells.
The other blocks are simulated from their schematics. On the loop model, with parameters from
block runs at each corner, the loop locks from a discharged filter in 1.85 to 3.25 us and keeps
53.1 to 62.1 deg of phase margin on the sampled loop. On transistors, with the filter preset to
each corner's lock voltage, the locked loop keeps its static phase offset within the
specification's 100 ps and reads at most 4.6 ps of cycle-to-cycle variation, and the acquisition
from enable locks at typical in 2.25 us, as the model does, and raises lock at 3.81 us. The whole
top cell, with the lock detector's gates running, draws 2.74 mW at typical. The model's change of
vctrl from 20 mV below lock agrees with the transistors' within 2.4%. The lock detector never
accepts a divider edge two VCO periods or more from the reference edge and closes timing in the
stock flow with 0.019 ns of setup slack at the slow corner. The VCO's floor and clamp bias is
filtered, which took the jitter estimate at typical from 65.0 to 28.5 ps (27.9 to 31.0 ps over the
corners), still above the 10 ps of the stretch row. The precharge lands at 552.0 MHz at ss_cold,
under its 580 MHz limit. Every unmet binding row is listed in `signoff/pending` with its reason.

The second table sets the drawn blocks' rows after extraction against the schematic. The
schematic VCO carries no wire estimates once drawn, and without its wiring the ring runs above
640 MHz at every control (981 MHz with the control at 0 V at tt), so the vco bench finds no lock
crossing and prints no figures. The prescaler's schematic was run without mismatch samples.

<!-- results begin -->
| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| lock_time | <= 4 us | 3.245 us | ss_cold | model, blocks characterised with the extracted VCO and prescaler | met |
| lock_time_fast | <= 2.5 us | 3.245 us | ss_cold | model, blocks characterised with the extracted VCO and prescaler | stretch, missed |
| phase_margin | >= 50 deg | 53.08 deg | ff_cold | model, blocks characterised with the extracted VCO and prescaler | met |
| jitter_rms | <= 10 ps | 28.53 ps | tt | model, blocks characterised with the extracted VCO and prescaler | stretch, missed |
| model_agreement | <= 20 % | 2.438 % | tt | model against the extracted VCO and prescaler | met |
| phase_offset | <= 100 ps | 27.31 ps | ss_hot | extracted VCO and prescaler | met |
| period_jitter | <= 10 ps | 4.623 ps | ss_cold | extracted VCO and prescaler | met |
| locked_frequency | <= 0.2 % | 0.001213 % | ss_cold | extracted VCO and prescaler | met |
| power | <= 3 mW | 2.74 mW | tt | extracted VCO and prescaler with the lock detector's gates running | met |
| acquisition | <= 4 us | 2.245 us | tt | extracted VCO and prescaler | met |
| vco_low | <= 576 MHz | 404.4 MHz | tt | extracted VCO and prescaler | met |
| vco_high | >= 704 MHz | 746 MHz | ss_cold | extracted VCO and prescaler | met |
| vco_ceiling | <= 1200 MHz | 1168 MHz | ff_cold | extracted VCO and prescaler | met |
| prescaler_range | <= 0 edges | 0 edges | tt fin=300000000.0 | extracted VCO and prescaler | met |
| prescaler_mismatch | <= 0 edges | 0 edges | ss_cold fin=300000000.0 sample 1 | extracted VCO and prescaler | met |
| pump_mismatch | <= 5 % | 2.939 % | ss_cold sample 6 | schematic | met |
| bias_startup | <= 500 ns | 391.5 ns | ss_cold | schematic | met |
| lockdet_bench | <= 0  | 0  | tt | RTL around the model, blocks characterised with the extracted VCO and prescaler | met |
| lockdet_reset | <= 0  | 0  | tt | RTL in Icarus | met |
| lockdet_route | <= 0  | 0  | tt | gates, stock flow | met |
| lockdet_setup | >= 0 ns | 0.01857 ns | tt | gates, stock flow | met |
| lockdet_hold | >= 0 ns | 0.04476 ns | tt | gates, stock flow | met |
| vco_floor (project) | >= 100 MHz | 311.6 MHz | ff_hot | extracted VCO and prescaler | met |
| vco_high_crossing (project) | >= 704 MHz | 859.5 MHz | ss_hot vdd=1.98 | extracted VCO and prescaler | met |
| vco_low_crossing (project) | <= 576 MHz | 413.5 MHz | ff_hot vdd=1.62 | extracted VCO and prescaler | met |
| vco_ceiling_crossing (project) | <= 1200 MHz | 991.1 MHz | ff_hot vdd=1.62 | extracted VCO and prescaler | met |
| sequence_order (project) | <= 0  | 0  | tt | schematic | met |
| lockdet_corners (project) | <= 0  | 0  | tt | RTL around the model, blocks characterised with the extracted VCO and prescaler | met |
| lock_port (project) | <= 5.6 us | 3.81 us | tt | extracted VCO and prescaler, lock detector's gates on the run's edges | met |
| lock_port_after_frequency (project) | >= 0 us | 1.565 us | tt | extracted VCO and prescaler, lock detector's gates on the run's edges | met |
| model_step (project) | <= 7.5 uV | 4.306 uV | tt | model, blocks characterised with the extracted VCO and prescaler | met |
| top_lock_reset (project) | <= 100 mV | 9.864e-05 mV | ff_hot | extracted VCO and prescaler with the lock detector's gates, disabled | met |
| top_idle (project) | <= 10 uA | 6.235 uA | ff_hot | extracted VCO and prescaler with the lock detector's gates, disabled | met |
| jitter_rms_corners (project) | <= 10 ps | 30.95 ps | ss_cold | model, blocks characterised with the extracted VCO and prescaler | missed, pending |
| lock_settling (project) | <= 5 ps | 4.946 ps | ss_cold | extracted VCO and prescaler | met |
| power_down (project) | <= 10 uA | 6.897 uA | ff_hot | extracted VCO and prescaler | met |
| lock_step_floor (project) | <= 1 ps | 0.5319 ps | ff_cold | extracted VCO and prescaler | met |
| prescaler_off (project) | <= 100 nA | 56.15 nA | ff_hot | extracted VCO and prescaler | met |
| prescaler_off_output (project) | <= 100 mV | 2.571 mV | ff_hot | extracted VCO and prescaler | met |
| pfd_reset (project) | >= 150 and <= 600 ps | 209.5 ps | ff_cold | schematic | met |
| pfd_hold (project) | <= 0  | 0  | tt | schematic | met |
| precharge_start (project) | >= 580 and <= 700 MHz | 552 MHz | ss_cold | extracted VCO and prescaler | missed, pending |
| pump_start (project) | >= 25 and <= 40 uA | 27.1 uA | ss_cold | schematic | met |
| pump_offset (project) | >= -50 and <= 50 ps | -26.82 ps | ss_hot | schematic | met |
| bias_ctat_margin (project) | >= 45 deg | 48.69 deg | ff_cold | schematic | met |
| bias_ptat_peak (project) | <= 0.5  | 0.3539  | ss_cold | schematic | met |
| bias_kicker_off (project) | >= 200 mV | 546.1 mV | ff_hot | schematic | met |
| lockdet_pulse_width (project) | >= 0 ns | 0.23 ns | tt | gates, stock flow | met |

Figures from .ci/run (signoff run signoff/cuypll.toml) in a fresh clone of commit c565f4e on 25 December 2026. Generated by doc/results.py from the run's spec/values.csv.

phase_offset is the lock bench's reading over the last four of its ten locked periods. Over longer runs the loop settles further from zero, where the edge that the divider's output flip-flop drives onto fb balances the pump.

| Row | Limit | Extracted, worst | Margin | Schematic, worst | Margin |
|---|---|---|---|---|---|
| vco_low | <= 576 MHz | 404.4 MHz (tt) | 29.8 % | no value |  |
| vco_high | >= 704 MHz | 746 MHz (ss_cold) | 6.0 % | no value |  |
| vco_ceiling | <= 1200 MHz | 1168 MHz (ff_cold) | 2.6 % | no value |  |
| prescaler_range | <= 0 edges | 0 edges (tt fin=300000000.0) |  | 0 edges (tt fin=300000000.0) |  |
| prescaler_mismatch | <= 0 edges | 0 edges (ss_cold fin=300000000.0 sample 1) |  | no value |  |
| vco_floor | >= 100 MHz | 311.6 MHz (ff_hot) | 211.6 % | no value |  |
| vco_high_crossing | >= 704 MHz | 859.5 MHz (ss_hot vdd=1.98) | 22.1 % | no value |  |
| vco_low_crossing | <= 576 MHz | 413.5 MHz (ff_hot vdd=1.62) | 28.2 % | no value |  |
| vco_ceiling_crossing | <= 1200 MHz | 991.1 MHz (ff_hot vdd=1.62) | 17.4 % | no value |  |

Extracted figures from .ci/run (signoff run signoff/cuypll.toml) in a fresh clone of commit c565f4e on 25 December 2026; schematic figures from `signoff sim --schematic` on the same sources, where the drawn blocks carry no wire estimates. Generated by doc/results.py.
<!-- results end -->

## Use

Two commands do all the set-up on a machine that holds the tools below. The first runs the main
job, the whole loop on transistors from enable at the typical corner. The second runs the tests.

```
make acquire
make test
```

`make signoff` runs `signoff run signoff/cuypll.toml`, which simulates every bench at every corner
of the specification, runs the loop model and the lock detector's benches and flow, and judges each
figure. `.ci/run` installs the Python packages, runs the tests, builds the layouts, the model and
the lock detector, runs the whole sign-off of every configuration in `signoff/` and prints the open
items. `make bench BENCH=vco CORNER=ss_cold` runs one bench at one corner. After a sign-off run,
`python3 doc/results.py` rewrites the table above, the results page and the datasheet's
characteristics, `make model-parameters` reruns the model bench at every corner and rewrites the
model's parameter files and their page, and `make plots` redraws the datasheet's curves from the
sign-off run and the model runs.

## CI time

`.ci/run` in a fresh clone of commit c565f4e (`git clone . DIR && bash .ci/run`, empty HOME), on a
machine with eight cores, took 2026 s (34 minutes) of wall time and 11833 s (197 minutes) of CPU
time. The drawn blocks end SIGNOFF PASS and the loop SIGNOFF OPEN, with only `precharge_start` and
`jitter_rms_corners` failing. The tables above come from this run.

| Part | Wall (s) | CPU (s) |
|---|---|---|
| python packages | 2 | 1 |
| tests | 28 | 48 |
| layout | 5 | 5 |
| model and lock detector | 7 | 14 |
| `signoff run signoff/vco.toml` | 43 | 167 |
| `signoff run signoff/prescaler.toml` | 20 | 81 |
| `signoff run signoff/cuypll.toml` | 1921 | 11517 |
| all parts | 2026 | 11833 |

Inside the loop's sign-off the five `lock` runs took about 5400 s (1675 s at tt, where the run of
the top cell for the power row took 710 s of it, and 900 to 990 s at the other corners), the
prescaler's 175 runs 1250 s, `acquire` 1190 s, `precharge` 690 s, `vco` 630 s, `model` 510 s, `cp`
470 s, `sequence` 450 s, `lockdet` 440 s and `agreement` 290 s (the run folders' file times; one
thread a run), and the four planted faults 510 s of wall time. The earlier runs of 223 to 242 CPU minutes shared
the machine with other work, so the two are not a measure of this change, whose own cost is in the
design notes (Simulation cost of the loop). On a machine with two cores the run would take about
100 minutes, within the 120 that CI allows.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ref_in | input | 10 MHz CMOS reference |
| en | input | active high, to rise once the supply is within 1.62 to 1.98 V (the lock time counts from that edge); low stops the bias, ring and prescaler, discharges the filter and resets the logic |
| clk_out | output | 640 MHz into 100 fF |
| lock | output | high after 16 consecutive reference periods whose divider edge lies within the detector's window (never two VCO periods or more); falls at a bad one or when the reference stops |

## Tools

The project needs ngspice 45, Magic, Netgen and KLayout, Verilator, Icarus Verilog, Yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command
installed on this machine. `make layout` draws the VCO and prescaler with Magic and extracts them
through `signoff extract`; `make model lockdet lockdet-bench` builds the loop model, the lock
detector's gate-level image for ngspice and its testbench. `make lockdet-spice` writes
`spice/lockdet.spice`, the detector's gates as a SPICE subcircuit of the kit's cells, which the top
cell `cuypll` in `spice/cuypll_top.spice` joins to the analog loop `cuypll_loop`; a test checks that
the committed file equals a fresh one. The last line of a `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed
in `signoff/pending`.

## Documents

- `doc/datasheet.rst` gives the pins, operating conditions, characteristics and main curves.
- `doc/results.rst` lists every row at every corner (generated by `doc/results.py`).
- `doc/model_parameters.rst` gives the loop model's parameters at each corner (generated by
  `doc/model_parameters.py` from `make model-parameters`).
- `doc/lock_detector.rst` describes the lock detector, its window and its registers.
- `doc/crossings.rst` lists the rows at the supply and passive crossings, outside CI (generated
  by `doc/crossings.py` from `make crossings`).
- `doc/design_review.rst` holds the review of the plan and the runs that cover each finding.
- `doc/design_notes.rst` keeps each design failure with its cause and fix, and the simulation
  cost that sized the long benches.
