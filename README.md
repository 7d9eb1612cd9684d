akamet
======

akamet is a true random bit source for the security block of a microcontroller on IHP SG13G2, built from sg13_lv
devices at 1.2 V. A cross-coupled inverter latch is reset to its metastable point, trimmed toward balance by a
capacitive charge-injection array, and released, so that thermal noise decides the bit. The time the latch takes to
resolve, t_d = tau ln(Kf / dVi), is measured by a ring-oscillator TDC. A long t_d means a small initial imbalance, so
the control logic grades every bit by its t_d and tunes the trim code by maximizing the mean t_d over sets of 128
events, without reading the bits.

```text
            trim[9:0]
  clk ──► akamet_seq ──eq, inj, start──► akamet_core ──stop, bit──► akamet_tdc ──► bit_q, phase, laps_a, laps_b, ovf, done
                          tcode[9:0]     latch + injection array      ring + two lap counters
                                         + stop detectors             + output latches
                                                                         ▲ nbias
                                                                      akamet_bias (threshold-referenced current)
```

While clk is high the latch is equalized at mid-rail, the array's top plate is held at vss, the ring is held in its
reset pattern with every node at a rail and the lap counters are cleared. The falling edge of clk opens the
equalizer, then switches the array's bottom plates to the trim code (inj), then restores the latch rails and starts
the ring (start). When the latch resolves, stop opens a pair of switches in every ring stage, so the ring halts
within one fine step. The lap counters' clock is held by a latch one delay cell later, and five delay cells after the
halt the bit, the frozen phase and both lap counts are latched into the outputs (done). The ring is then driven back
into its reset pattern, and the outputs hold until the next falling edge. The control logic samples them on the
rising edge.

The ring's fall is starved by one saturated nmos device that copies the current of akamet_bias 620 times. That
current is set by a diode's Vgs and a small PTAT share over a 1 Mohm rppd resistor, so it rises where the devices
are slow (ss, cold), and the fine step stays within 34.5 to 60.1 ps over the three corners and the five crossings.

Status
------

The whole circuit works on transistors at tt, slow and fast, with akamet_core drawn in Magic and simulated from its
extracted netlist (capacitance only) in every bench that uses it. Every transistor row of the specification is met
at the three corners, and the short bench of every block meets its rows at the six crossings of the ranges
(`doc/records.rst`). The real-number model takes its parameters from block simulations that the model bench makes
at each corner, and with akamet_ctrl around it meets the trim, grading and disturbance rows at the three corners.
akamet_ctrl passes its self-checking bench and its reset test, and the kit's OpenROAD flow routes it with no
violation and positive slack. The project's own row on the polarity spread under mismatch is missed. Everything
that is not met is listed in `signoff/pending`, which CI prints. `doc/datasheet.rst` is the reference manual.

Results
-------

Every figure below comes from one run of `.ci/run` in a clean clone at commit 5d135c6 on 2026-12-21, whose
`signoff run signoff/akamet.toml` left its table in `build/signoff/akamet/spec/table.md`. The corners are tt (27 C,
1.2 V), slow (ss, -40 C, 1.08 V, wcs passives) and fast (ff, 85 C, 1.32 V, bcs passives). akamet_core is the
extracted layout wherever a bench uses it (core), and the TDC, bias and sequencer are schematics (sch). Figures of
the model (model) come from the real-number model with akamet_ctrl around it, whose parameters the model bench
measured at the same corner on the extracted core and the schematics. The flow rows time akamet_ctrl as routed by
the kit's OpenROAD flow at the kit's Liberty corners (1.08 V and 125 C, 1.32 V and -40 C), with a 5% derate.

| row | limit | tt | slow | fast | from | margin |
|---|---|---|---|---|---|---|
| inj_step_mean | 30 to 60 uV | 38.26 | 37.00 | 39.07 | core | 23% |
| inj_step_max | at most 90 uV | 42.29 | 42.60 | 41.49 | core | 53% |
| inj_monotonic | smallest step at least 0 uV | 34.86 | 32.16 | 32.77 | core | |
| inj_span | at least 28 mV | 39.14 | 37.86 | 39.97 | core | 35% |
| offset_sigma | at most 4 mV | 2.25 (30 samples) | | | core | 44% |
| td_gain | at least 250 ps | 1084 | 1542 | 925 | core, sch | 270% |
| noise | at least 300 uV | 360.6 | 307.4 | 445.2 | core | 2.5% at slow |
| tdc_step | 30 to 70 ps | 41.03 | 58.98 | 35.58 | sch | 16% at slow |
| tdc_range | at least 10 ns | 21.80 / 18.38 | 31.24 / 26.42 | 18.59 / 15.94 | sch | 59% |
| bias_startup | at least 200 nA | 331.9 | 361.4 | 298.9 | sch | 49% |
| function_typ | at most 1 code | 1 | | | core, sch | at the limit |
| function | at most 1 code | 1 | 1 | 0 | core, sch | at the limit |
| power | at most 15 uW | 7.92 | | | core, sch | 47% |
| trim_residual | at most 40 uV | 16.14 | 13.56 | 22.61 | model | 43% at fast |
| graded_bias | at most 2% | 0.069 | 0.074 | 0.073 | model | 96% |
| model_match | at most 50 ps | 0.09 | | | model, core | |
| runs_test (stretch) | P at least 0.01 | 0.167 | 0.686 | 0.312 | model | |
| cusum_test (stretch) | P at least 0.01 | 0.134 | 0.072 | 0.113 | model | |
| min_entropy (stretch) | at least 0.97 bit | 0.992 | 0.991 | 0.991 | model | |
| logic_bench | no failed check | 0 | | | RTL with the model | |
| logic_reset | no unknown output | 0 | | | RTL in Icarus | |
| flow_setup_slow | at least 0 ns | 446.1 | | | routed | |
| flow_hold_slow | at least 0 ns | 0.341 | | | routed | |
| flow_setup_fast | at least 0 ns | 454.1 | | | routed | |
| flow_hold_fast | at least 0 ns | 0.105 | | | routed | |
| flow_violations | none | 0 | | | routed | |
| dac_headroom | at least 0 mV | 106.0 | 92.9 | 120.4 | core | |
| carry_drift | at most 1 uV | 0.03 | 0.82 | 0.21 | core | 18% at slow |
| polarity_skew | at most 0.04 tau | 0.013 | 0.007 | 0.003 | core | 68% |
| polarity_spread | at most 0.035 tau, 30 samples | 0.100 (sample 18) | | | core | missed, pending |
| core_balance | -200 to 200 uV | 49.4 | 70.7 | -2.5 | core | 65% |
| bias_overshoot | at most 10% | 1.32 | 1.03 | 1.68 | sch | 83% |
| tdc_restart | -1 to 1 step | 0 | 1 | 0 | sch | at the limit at slow |
| tdc_monotonic | at least 0 steps | 0 | 0 | 0 | sch | at the limit |
| tdc_jump | at most 2 steps | 2 | 2 | 2 | sch | at the limit |
| tdc_settle | -8 to 8% | 6.88 | 6.55 | -3.69 | sch | 14% at tt |
| tdc_reference | at most -0.5% | -2.36 | -1.03 | -4.80 | sch | |
| tdc_freeze | at most 1 step | 0 | 0 | 0 | sch | |
| tdc_load_margin | at least 0.25 ns | 0.95 | 1.20 | 1.02 | sch | |
| sweep_jumps | at most 2 steps | 0 | 0 | 0 | core, sch | |
| model_balance | -200 to 200 uV | -51.4 | -74.3 | 1.6 | core | 63% |
| retrim_bias | at most 2% | 0.67 | 0.41 | 1.49 | model | 25% at fast |
| push_alarm | at most 4 sets | 4 | 4 | 4 | model | at the limit |
| supply_retrim | at most 20 sets | 3 | 3 | 3 | model | |
| outside_span_alarm | alarm held | 1 | 1 | 1 | model | |
| clean_alarms | none in 10^6 graded bits | 0 | 0 | 0 | model | |
| temp_ramp_alarms | none from -40 to 85 C | 0 | 0 | 0 | model | |

Margin is the distance to the nearest limit over the three corners, as a fraction of that limit. The first figure of
tdc_range is signoff's, the time from start to done on an event with no stop, which includes the carry after lap 32
and the load delay. The second is the TDC's range, the longest t_d that decodes below overflow (448 fine steps of the
same run), and the margin is taken from it. The first 26 rows are the specification's (the three stretch rows gate
nothing), the rest the project's own from the design reviews and the model's disturbance cases. signoff labels every
row "met on the schematic" because the TDC, bias and sequencer are schematics, and its notes name the cells that were
simulated from SPICE netlists: akamet_core is not among them, so it was simulated from its extraction. The model's
t_d agrees with the transistors within 0.1 ps because the model bench fits tau and one Kf for each polarity to the
same 14 transistor events, and the log law holds across the span to that precision.

Less than a tenth of margin is left in these rows:

- noise at slow (307 uV at -40 C). The drawn core's node capacitance is about 60 fF, against about 52 fF on the
  schematic, and the equalizer's channel noise, which adds to kT/C at 85 C, is small at -40 C. The bench prints
  sqrt(2kT/C) from the measured LSB beside it (326 uV at slow).
- tdc_monotonic, tdc_jump and tdc_restart sit at their integer limits. The starved fall and the unstarved rise of the
  ring make neighbouring bins unequal (about 38 and 44 ps at tt), so a stop moved one step at a time reads 0 and 2
  steps. In the recorded sweep in fifth steps the largest change is 1 step.
- function and function_typ: t_d peaks one code from the turn at tt and slow, as the sweep's events lie one code
  apart.
- push_alarm: a push of one noise sigma after lock is caught in exactly four sets at every corner (worst of eight
  seeds), the limit that the design review set. The bits kept in those sets are held back, so row retrim_bias
  stays below 2%.

The whole-circuit sweep at tt from the same run is plotted in `doc/sweep_tt.png`. The bit turns at code 513 (514 at
slow, 511 at fast), next to the core's own balance of +49 uV.

Power with a 1 MHz event clock, each analog block from its own supply source: tt from the same run, slow and fast
from `make power_corners`, and akamet_ctrl from the flow's power report at the kit's Liberty corners.

| block | tt (uW) | slow (uW) | fast (uW) |
|---|---|---|---|
| akamet_seq | 0.71 | 0.55 | 1.39 |
| akamet_core | 1.41 | 1.11 | 2.48 |
| akamet_tdc | 4.14 | 3.32 | 6.98 |
| akamet_bias | 1.66 | 1.59 | 1.68 |
| analog total | 7.92 | 6.57 | 12.53 |
| akamet_ctrl (flow) | | 8.87 | 9.92 |

Run time
--------

The figures above come from the run at 5d135c6. The last clean-clone run of `.ci/run`, at commit 5106c7e (the same
circuits, benches and logic, with documents changed), gave the same figures and verdicts and took 18.8 minutes on 8
cores, 113 CPU minutes in all (user and system time of `.ci/run`), alone on the machine. Both configurations start
at once, each with 10 slots, so that the three corners of the model bench's planted fault run together. Each bench
run is one ngspice thread, and the flow uses two cores. The table gives each run's minutes in that run, from its deck
to its log's last line. With up to 14 runs sharing the 8 cores these are wall-clock minutes of single-thread runs,
so they overstate CPU time. signoff starts the core benches and the mismatch samples first, and the commands without
corners last.

| bench | tt | slow | fast | sum |
|---|---|---|---|---|
| offset (30 samples at tt) | 28.9 | | | 28.9 |
| sweep | 8.5 | 9.2 | 7.8 | 25.5 |
| tdc | 7.0 | 9.0 | 6.1 | 22.1 |
| model | 4.7 | 4.6 | 4.8 | 14.1 |
| power | 10.1 | | | 10.1 |
| flow (two cores, no corner) | 5.2 | | | 5.2 |
| resolve | 1.8 | 1.7 | 1.6 | 5.1 |
| inject | 1.5 | 1.7 | 1.6 | 4.8 |
| logic (no corner) | 0.1 | | | 0.1 |
| noise | under 0.1 | under 0.1 | under 0.1 | 0.1 |
| startup | under 0.1 | under 0.1 | under 0.1 | under 0.1 |

The spec rows of akamet took 14.5 minutes and its three planted faults 3.7 minutes after them, most of it the model
bench at three corners on the copy with the larger coupling capacitor. signoff/core.toml (DRC, LVS, extraction, the
inject bench on the drawn core at three corners and its planted fault) ran beside it and took under 2 minutes.

Design notes
------------

The fixed MIM load on q and qb is 6 fF, not the 30 fF first planned. The latch gates, junctions, stop detectors and
wiring already bring each node to about 60 fF on the drawn core, which holds the noise and offset rows together. The
latch pmos (5/0.4 um) is the better-matched device and carries more of the gain, and the nmos is 4/1 um.

Each stop detector is a skewed inverter whose weak device returns to the other latch node rather than to a rail, so
it draws no current while the latch is equalized and still swings fully. Stop is formed by a NOR whose pmos stacks
stand in both orders, so ones and zeros see the same delay on the nominal core. Under mismatch the detectors' own
thresholds still time ones and zeros differently, by up to 0.1 tau over the 30 samples, which is open.

The reset node is not restored between events: the keeper's long diodes carry too little current to do so within a
period, so mid after reset follows the previous event (0.507 V against 0.525 V at slow, 1 us apart). The memory
bench measures the resulting shift of the balance after a one against after a zero through akamet_seq (`make
memory`, outside CI), and on the drawn core it cannot find its operating point at ss, -40 C and 1.08 V, which is
open. The model bench measures the same memory with two events of the core alone, started from ramped rails, at
every corner (+0.27, +1.00 and -0.07 uV of imbalance after a one against after a zero at tt, slow and fast), and
the model adds it as a previous-bit term.

akamet_core is drawn by `layout/akamet_core.tcl` with the kit's Magic device generators and standard cells. The
latch pairs stand common-centroid (dummy A B B A dummy) in a pmos and an nmos row, q and qb run as mirror images, the
virtual-rail tracks face q and qb over equal lengths, and the MIM array is common-centroid with a ring of dummy
units beside the latch. The extracted bridge capacitor is 45.55 fF against a target of 45.575 fF (0.14/256 of a
unit), the core is 18160 um2, and `doc/core_layout.png` shows it.

The sweep bench runs each event from the operating point with clk low for 40 ns rather than at 1 MHz, because the
output latches hold until the next falling edge, so the idle time would only cost simulation time. It reads every
output at the capture edge and 0.3 ns either side of it, and the three readings must agree. The power bench runs
eight events at 1 MHz.

Ports
-----

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |
| clk | in | event clock, 1 MHz with clk high for half the period, high for reset, one event a period |
| trim[9:0] | in | injection trim code, balance near 512 |
| bit_q | out | resolved bit |
| phase[6:0] | out | frozen ring phase (fine code, 14 states) |
| laps_a[5:0] | out | lap count of counter A |
| laps_b[5:0] | out | lap count of counter B, half a lap later |
| ovf | out | lap count reached 32 before stop |
| done | out | outputs loaded for this event |

The characteristics hold at that clock only. A 50 ns high phase (a 10 MHz clock) fails at ss, -40 C and 1.08 V,
because the equalizer does not clear the previous bit and the next bit repeats it (datasheet, Timing). The outputs are
valid from done until the next falling edge of clk. The fine code is 14 x laps + phase position, where the lap count
is taken from the counter whose clock edge lies farthest from the frozen phase (`meas/tdc.py` holds the reference
decoder, which rejects a negative code and lap counts more than one lap apart). `akamet_rails` is the same macro with
one supply pin for each block (vdd_seq, vdd_core, vdd_tdc, vdd_bias), used by the power bench.

Tools
-----

The project needs `signoff`, the sign-off command of this workplace, together with xschem, ngspice 45, Magic,
netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit
under `$PDK_ROOT`. Python 3 with numpy, scipy, pytest and matplotlib runs
the measurement scripts. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list.

Use
---

On a fresh machine two commands do all the set-up:

```sh
make sweep     # netlists and core layout, then the whole circuit's code sweep at tt, and doc/sweep_tt.png
make test      # measurement scripts' tests
```

`make sweep` prints one line for each event as it goes and takes about 7 minutes. `.ci/run` runs the tests and
`signoff run` on every configuration in `signoff/`. While designing, one bench at one corner runs with
`signoff sim signoff/akamet.toml BENCH --corner tt`. The recorded runs outside CI are written up in
`doc/records.rst` and `doc/mim_mismatch.rst`:

| target | run |
|---|---|
| `make supply_step` | 5% supply step on the whole circuit at tt |
| `make crossings` | each block's short bench at the six crossings of the ranges |
| `make tdc_sweep` | TDC stop in fifth steps across the carry into lap 16, tt and slow |
| `make memory` | imbalance left by the previous event, tt, slow and fast |
| `make mim_mismatch` | 30 MIM-mismatch samples of the injection array, tt and fast |
| `make balance_temperature` | balance of the nominal core at -40, 27 and 85 C, tt |
| `make power_corners` | power by block at slow and fast |
| `make transfer` | TDC code against stop time over the range at tt, and `doc/tdc_transfer.png` |

`make model` builds the model and akamet_ctrl with Verilator, `make logic` runs the self-checking bench and the
Icarus reset test, and `make flow` runs the OpenROAD flow on akamet_ctrl into `build/flow`. `make plots` draws the
datasheet's t_d and graded-bias curves from the model bench of the last sign-off run at tt.

Layout of the tree
------------------

| folder | contents |
|---|---|
| xschem/ | leaf cells with symbols: latch, injection array, stop detectors, sequencer, TDC, bias |
| spice/ | hand-written levels above them: akamet_core, akamet and akamet_rails |
| layout/ | the Magic script that draws akamet_core, and the script of its picture |
| rtl/ | akamet_ctrl, the tuning, grading and alarm logic |
| model/ | the real-number model, its benches, the block simulations and case runner of the model bench, the plots |
| flow/ | the OpenROAD flow script for akamet_ctrl, its configuration and constraints |
| benches/ | ngspice decks, one for each bench |
| meas/ | measurement scripts run after the decks |
| signoff/ | configurations, the locked limits and the pending list |
| records/ | configurations of the recorded runs outside CI |
| tests/ | pytest tests, their inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design failures, recorded runs, plots and the layout picture |
