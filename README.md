akamet
======

akamet is a true random bit source for the security block of a microcontroller on IHP SG13G2, built from sg13_lv
devices at 1.2 V. A cross-coupled inverter latch is reset to its metastable point, trimmed toward balance by a
capacitive charge-injection array, and released, so that thermal noise decides the bit. The time the latch takes to
resolve, t_d = tau ln(Kf / dVi), is measured by a ring-oscillator TDC. A long t_d means a small initial imbalance, so
the control logic grades every bit by its t_d and tunes the trim code by maximizing the mean t_d over sets of 128
events, without reading the bits.

``
            trim[9:0]
  clk ──► akamet_seq ──eq, inj, start──► akamet_core ──stop, bit──► akamet_tdc ──► bit_q, phase, laps_a, laps_b, ovf, done
                          tcode[9:0]     latch + injection array      ring + two lap counters
                                         + stop detectors             + output registers
                                                                         ▲ nbias, pbias
                                                                      akamet_bias (beta multiplier + start-up)
``

While clk is high the latch is equalized at mid-rail, the array's top plate is held at vss, the ring is held in its
reset state and the lap counters are cleared. The falling edge of clk opens the equalizer, then switches the array's
bottom plates to the trim code (inj), then restores the latch rails and starts the ring (start). The stop detectors
freeze the ring when the latch resolves, and a delayed stop loads the bit, the frozen phase and both lap counts into
output registers, which hold until the next falling edge. The control logic samples them on the rising edge.

Status
------

The whole circuit works on transistors at the typical corner: the code sweep turns once from all zeros to all ones,
and t_d peaks at the turn. Corners, mismatch beyond the offset row, the core layout, the real-number model, the control
logic and its flow come next. Everything that is not met or not built yet is listed in `signoff/pending`, which CI
prints.

Results
-------

All figures come from the schematic netlists (no layout is drawn yet), from one run of
`signoff run signoff/akamet.toml` on this tree at tt (27 C, 1.2 V), slow (ss, 1.08 V, -40 C, wcs passives) and fast
(ff, 1.32 V, 85 C, bcs passives). Every run leaves its table in `build/signoff/akamet/spec/table.md`. None comes from
the model, which does not exist yet. The whole-circuit sweep at tt from the same run is plotted in
`doc/sweep_tt.png`: the bit turns at code 511 and the decoded t_d peaks there at 71 steps.

| row | limit | worst (corner) | tt, slow, fast | status |
|---|---|---|---|---|
| inj_step_mean | 30 to 60 uV | 41.08 (slow) | 41.08 to 42.01 | met on the schematic |
| inj_step_max | at most 90 uV | 44.38 (fast) | 43.62 to 44.38 | met on the schematic |
| inj_monotonic | smallest step >= 0 uV | 41.01 (slow) | 41.01 to 41.96 | met on the schematic |
| inj_span | at least 28 mV | 42.03 (slow) | 42.03 to 42.98 | met on the schematic |
| offset_sigma | at most 4 mV | 2.01 (tt) | 30 samples at tt | met on the schematic |
| td_gain | at least 250 ps | 835 (fast) | 835 to 1326 | met on the schematic |
| noise | at least 300 uV | 353 (slow) | tt 411, fast 511 | met on the schematic (estimate) |
| tdc_step | 30 to 70 ps | 68.3 (slow) | tt 45.0, fast 34.2 | met on the schematic |
| tdc_range | at least 10 ns | 17.2 (fast) | tt 22.6, slow 34.3 | met on the schematic |
| bias_startup | at least 200 nA | 246 (slow) | tt 372, fast 526 | met on the schematic |
| function_typ | at most 1 code | 0 (tt) | tt only | met on the schematic |
| function | at most 1 code | 1 (slow) | tt 0, fast 0 | met on the schematic |
| power | at most 15 uW | 11.5 (tt) | tt only | met on the schematic |
| dac_headroom | at least 0 mV | 69.4 (slow) | 69.4 to 85.9 | met on the schematic |
| carry_drift | at most 1 uV | 0.32 (slow) | 0.01 to 0.32 | met on the schematic |
| polarity_skew | at most 0.04 tau | 0.018 (fast) | 0.008 to 0.018 | met on the schematic |
| bias_overshoot | at most 10 % | 1.6 (slow) | 0.8 to 1.6 | met on the schematic |
| tdc_restart | -1 to 1 step | 0 | 0 at every corner | met on the schematic |
| tdc_monotonic | at least 0 steps | -1 (slow) | tt 0, fast 0 | missed at slow, pending |
| tdc_jump | at most 2 steps | 3 (slow) | tt 1, fast 1 | missed at slow, pending |

The rows of the model (trim_residual, graded_bias, model_match and the stretch rows), of the logic bench and of the
flow have no bench yet and stand in the pending list. The first eight rows above belong to the extracted core once
it is drawn, and hold the schematic until then. The rows from dac_headroom down are the project's own, from the
design review.

The injection array is measured one step per carry class rather than at all 1024 codes: the deck simulates the step
of each of the ten carry classes near mid-scale, repeats one class at both ends of the span, and the measurement fails
when that class moves by more than 1 uV or when the class steps do not add up to the span. In a linear capacitor
network every step of a class is equal, so this stands for the full sweep on the schematic. The mismatch run of the
array is still to come.

The noise figure is an estimate from `.noise` at the equalized state, because ngspice has no periodic noise
analysis and its devices are silent in transient. Its operating point converged only through ngspice's transient
fallback, which signoff reports as a note.

One event of the tt sweep (code 504) decodes to 3 steps where its neighbours give about 59: the TDC's output registers
can load while a long carry still ripples through the lap counter. The same cause makes the lap-boundary rows miss at
slow. It is listed as open.

Design notes
------------

The fixed MIM load on q and qb is 6 fF, not the 30 fF first planned. The latch gates, junctions and stop detectors
already bring each node to about 52 fF at the inj instant (the value the LSB of 42 uV implies), which holds the noise
and offset rows together. The latch pmos (5/0.4 um) is the better-matched device and carries more of the gain, and the
nmos is 4/1 um.

Each stop detector is a skewed inverter whose weak device returns to the other latch node rather than to a rail, so
it draws no current while the latch is equalized and still swings fully. Stop is formed by a NOR whose pmos stacks
stand in both orders, so ones and zeros see the same delay.

The ring is starved by one shared device on each rail, with a small share of the step, and frozen by a switch on
each rail, so its starving gates never leave nbias and pbias. It runs on for 11 to 20 steps after stop before the
rails are cut, which adds a fixed offset to every code. pbias sits near 0.07 V because its 150 nm by 40 um diode
cannot carry its current, so the pmos starving device is fully on and nbias alone sets the starving.

The sweep bench runs each event from the operating point with clk low for 40 ns rather than at 1 MHz, because the
keeper holds the reset node and the output registers hold until the next falling edge, so the idle time would only
cost simulation time. The power bench runs eight events at 1 MHz.

Ports
-----

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |
| clk | in | event clock, high for reset, one event a period |
| trim[9:0] | in | injection trim code, balance near 512 |
| bit_q | out | resolved bit, registered |
| phase[6:0] | out | frozen ring phase (fine code, 14 states) |
| laps_a[5:0] | out | lap count of counter A |
| laps_b[5:0] | out | lap count of counter B, half a lap later |
| ovf | out | lap count reached 32 before stop |
| done | out | outputs loaded for this event |

The outputs are valid from the delayed stop (or overflow) until the next falling edge of clk. The fine code is
14 x laps + phase position, where the lap count is taken from the counter whose clock edge lies farthest from the
frozen phase (`meas/tdc.py` holds the reference decoder).

Tools
-----

The project needs `signoff`, the sign-off command of this workplace, together with xschem, ngspice 45 and the IHP
SG13G2 kit under `$PDK_ROOT`. Python 3 with numpy, scipy, pytest and matplotlib runs the measurement scripts.
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list.

Use
---

On a fresh machine two commands do all the set-up:

``
make sweep     # netlists, then the whole circuit's code sweep at tt, and doc/sweep_tt.png
make test      # measurement scripts' tests
``

`make signoff` runs every row at every corner (about 40 minutes on eight cores). While designing, one bench at one
corner runs with `signoff sim signoff/akamet.toml BENCH --corner tt`.

Layout of the tree
------------------

| folder | contents |
|---|---|
| xschem/ | leaf cells with symbols: latch, injection array, stop detectors, sequencer, TDC, bias |
| spice/ | hand-written levels above them: akamet_core and akamet |
| benches/ | ngspice decks, one for each bench of the specification table |
| meas/ | measurement scripts run after the decks |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (cases/) and planted faults (faults/) |
| doc/ | design review, design failures, plots |
