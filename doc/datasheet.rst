akamet datasheet
================

akamet is a true random bit source for the security block of a microcontroller on IHP SG13G2. It is built from
sg13_lv devices, runs from 1.08 to 1.32 V and -40 to 85 C, and at a 1 MHz event clock draws about 8 uW in its
analog blocks at tt and about 9 uW in its control logic. In every
event a cross-coupled inverter latch is equalized at mid-rail, trimmed toward balance by a charge-injection array,
and released, so that thermal noise decides the bit. The time the latch takes to resolve,

    t_d = tau ln(Kf / abs(dVi)),

is measured by a ring-oscillator TDC. dVi is the latch's initial imbalance, the sum of its deterministic part and
thermal noise. A long t_d means a small imbalance, so the bit was more likely decided by noise. The control logic
akamet_ctrl keeps only bits whose t_d is at or above a threshold, and it trims the latch by maximizing the mean t_d
of sets of 128 events. It never reads the bits to do so.

Every imbalance in this document is dV(q - qb) at the instant the injection array switches (inj), the point at
which the latch's thermal noise and its offset are compared. Figures name the run that made them and say whether
they come from the extracted core (core), a schematic (sch) or the real-number model (model).

Block diagram
-------------

.. code-block:: text

              trim[9:0]
    clk ──► akamet_seq ──eq, inj, start──► akamet_core ──stop, bit──► akamet_tdc ──► bit_q, phase,
                          tcode[9:0]       latch, injection array     ring, lap      laps_a, laps_b,
                                           stop detectors             counters       ovf, done
                                                                        ▲ nbias          │
                                                                     akamet_bias         ▼
                                                         trim[9:0] ◄── akamet_ctrl ──► rnd_bit, rnd_valid,
                                                                                       locked, alarm

.. list-table:: Blocks
   :header-rows: 1

   * - block
     - contents
     - view
   * - akamet_seq
     - clock buffer, eq, inj and start phases from two delay chains of one cell type, trim gating
     - xschem schematic
   * - akamet_core
     - latch with mid-rail equalizer, 10-bit bridge-capacitor injection array of cap_cmim units, coupling
       capacitors on q and qb, skewed stop detectors and the stop gate
     - xschem schematic, drawn in Magic (``layout/akamet_core.tcl``)
   * - akamet_tdc
     - seven-stage starved ring with per-stage halt switches, two six-bit lap counters half a lap apart,
       output latches
     - xschem schematic
   * - akamet_bias
     - threshold-referenced current reference with start-up, 5 pF on nbias
     - xschem schematic
   * - akamet_ctrl
     - TDC decode, grading, tuning loop and alarm
     - SystemVerilog (``rtl/akamet_ctrl.sv``)

Ports
-----

.. list-table:: akamet (analog macro)
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clk
     - in
     - event clock, 1 MHz with clk high for half the period, high for reset, one event from each falling edge
   * - trim[9:0]
     - in
     - trim code, set up before the falling edge; code 512 injects nothing
   * - bit_q
     - out
     - the event's bit (q high is one)
   * - phase[6:0]
     - out
     - frozen ring phase, the fine code
   * - laps_a[5:0], laps_b[5:0]
     - out
     - lap counts from ring nodes half a lap apart
   * - ovf
     - out
     - no resolution within 32 laps
   * - done
     - out
     - outputs loaded

.. list-table:: akamet_ctrl
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - in
     - the event clock of akamet
   * - rst_n
     - in
     - asynchronous reset, active low
   * - en
     - in
     - runs the loop and the grading
   * - bit_q, phase, laps_a, laps_b, ovf, done
     - in
     - from akamet, sampled on the rising edge
   * - trim[9:0]
     - out
     - to akamet, changes on the rising edge
   * - rnd_bit, rnd_valid
     - out
     - a released bit, valid for one clock
   * - locked
     - out
     - the loop tracks the balance
   * - alarm
     - out
     - bits are withheld

Timing
------

While clk is high the latch is equalized at mid-rail, the array's top plate is held at vss, the ring is held in its
reset pattern and the lap counters are cleared. The falling edge of clk opens the equalizer, switches the array's
bottom plates to the trim code (inj), then restores the latch's rails and starts the ring (start). When the latch
resolves, stop halts the ring within one fine step, and five delay cells later the bit, the frozen phase and both lap
counts are latched (done rises). The outputs hold until the next falling edge, and akamet_ctrl samples them on the
rising edge, half a period after the event began. trim must be stable from the rising edge before the event to
the inj instant.

The event clock is 1 MHz with clk high for half the period. The characteristics in this document hold at that
clock only, and no faster clock is supported. The high phase must last until the equalizer has cleared the previous
bit, and 50 ns (a 10 MHz clock) is too short at ss, -40 C and 1.08 V. One run of akamet_seq (schematic) with the
extracted akamet_core at that corner, wcs passives and a 100 ns period, from a deck that is not among the benches,
left q - qb at +10.6 to +16.8 mV after a one and -14.3 to -20.7 mV after a zero when the equalizer opened. That is
far beyond the latch's thermal noise and most of the trim span, and every event at code 512 repeated the previous
bit. The same wiring at 1 MHz left less than 1.5 uV.

Operation
---------

akamet_ctrl runs one event in every clock period. It sets trim at the rising edge, akamet runs the event from the
falling edge, and the result is read at the next rising edge. Events are counted in sets of 128. The first set after
reset is discarded.

Search
   The loop compares the sum of the decoded t_d of one set at c - D with one set at c + D (the probes are clamped
   to 0 and 1023), moves c by D toward the larger sum, keeps c on a tie, and halves D from 512 down to 1. The 20
   search sets reach any code from any start code.

Tracking
   Each set then runs the codes c + 8, c, c - 8, c in turn. The probe events at c + 8 and c - 8 give the slope of
   the mean t_d and are never released. c moves by the sign of the slope, a quarter code a set for the first 40
   tracking sets and then a sixteenth. c is held with four fractional bits and applied through first-order dither,
   one carry for each group of four events. locked rises 24 sets after the step has become a sixteenth, which is
   set 85 after reset.

Grading
   A centre event is kept when its t_d code is at or above the threshold. The threshold rises by 3 on a kept event
   and falls by 2 on a dropped one, so that 40% of the centre events are kept. It keeps following t_d after lock,
   so a change of tau or of the fine step with temperature or supply moves it.

Release
   A kept bit is held until its own set and the four after it have passed the alarm checks, then released on
   rnd_bit with rnd_valid high for one clock. Bits are released only while locked is high and alarm is low, and
   kept bits that are still held when alarm rises are discarded.

Alarm
   alarm rises when, over the last four sets, the t_d difference between the probes at c + 8 and c - 8 exceeds 400
   codes (each probe's code counted up to 6 codes above the threshold), when the probes' own bits lean by more
   than 88 ones or zeros out of 256, when c sits at 0 or 1023 for a whole set, or on a run of 8 overflowed or
   rejected events. The loop then searches again from c and locks again when the search and the tracking sets
   have passed without a new alarm. A code pinned at either end keeps alarm high. An event is rejected when its
   lap counts lie more than one lap apart, its code is negative, ovf disagrees with the lap count, or done is low.

The TDC code is decoded by taking the lap count whose clock edge lies farther from the frozen phase. Counter A
counts rising edges of the ring node at phase 0 and counter B those of the node at phase 7, so with the fine
position p from 0 to 13, the code is 14 laps_a + p for p from 3 to 10, 14 (laps_b - 1) + p for p of 11 and above,
and 14 laps_b + p below 3. A code of 448 (32 laps) is an overflow.

Electrical characteristics
--------------------------

The figures come from the run of ``.ci/run`` in a clean clone at commit 5d135c6, from ``signoff run
signoff/akamet.toml``, unless a record is named. tt is 27 C and 1.2 V, slow is ss, -40 C, 1.08 V with
wcs passives, and fast is ff, 85 C, 1.32 V with bcs passives. The event clock is 1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 18 14

   * - parameter
     - tt
     - slow
     - fast
     - unit
     - limit
     - from
   * - injection step, mean over 1023 steps
     - 38.26
     - 37.00
     - 39.07
     - uV
     - 30 to 60
     - inject, core
   * - largest injection step
     - 42.29
     - 42.60
     - 41.49
     - uV
     - at most 90
     - inject, core
   * - trim span, code 0 to 1023
     - 39.14
     - 37.86
     - 39.97
     - mV
     - at least 28
     - inject, core
   * - latch offset before trim, sigma of 30 samples
     - 2.25
     -
     -
     - mV
     - at most 4
     - offset, core
   * - imbalance of the nominal core at code 512
     - -51.4
     - -74.3
     - +1.6
     - uV
     - -200 to 200
     - model bench, core
   * - tau
     - 217.9
     - 309.7
     - 186.0
     - ps
     -
     - model bench, core
   * - t_d at 120 uV less t_d at 16 mV
     - 1084
     - 1542
     - 925
     - ps
     - at least 250
     - resolve, core
   * - t_d of zeros less ones at 120 uV, in tau
     - 0.013
     - 0.007
     - 0.003
     - tau
     - at most 0.04
     - resolve, core
   * - thermal noise at the equalized latch, rms (estimate from .noise)
     - 360.6
     - 307.4
     - 445.2
     - uV
     - at least 300
     - noise, core
   * - TDC fine step
     - 41.03
     - 58.98
     - 35.58
     - ps
     - 30 to 70
     - tdc, sch
   * - TDC range, longest t_d that decodes below overflow (448 fine steps)
     - 18.38
     - 26.42
     - 15.94
     - ns
     - at least 10
     - tdc, sch (448 times the fine step above)
   * - TDC start to done on an event with no stop (the figure of row tdc_range)
     - 21.8
     - 31.2
     - 18.6
     - ns
     -
     - tdc, sch
   * - TDC code held beyond t_d (overrun)
     - 137.6
     - 191.8
     - 203.6
     - ps
     -
     - model bench, sch
   * - reference current 20 us after a 10 us supply ramp
     - 331.9
     - 361.4
     - 298.9
     - nA
     - at least 200
     - startup, sch
   * - balance code of the whole circuit
     - 513
     - 514
     - 511
     - code
     -
     - sweep, core and sch
   * - supply power, analog blocks
     - 7.92
     - 6.57
     - 12.53
     - uW
     - at most 15 at tt
     - power, core and sch (slow and fast from ``make power_corners``)
   * - trim residual, worst of 40 cases, sets 100 to 200
     - 16.1
     - 13.6
     - 22.6
     - uV
     - at most 40
     - model bench, model
   * - graded bias of 10^6 bits at 40% efficiency
     - 0.069
     - 0.074
     - 0.073
     - %
     - at most 2
     - model bench, model
   * - min-entropy per graded bit, smallest of plain, by slot and by previous bit
     - 0.992
     - 0.991
     - 0.991
     - bit
     - at least 0.97 (stretch)
     - model bench, model
   * - runs test P-value
     - 0.167
     - 0.686
     - 0.312
     -
     - at least 0.01 (stretch)
     - model bench, model
   * - cumulative sums P-value, smaller direction
     - 0.134
     - 0.072
     - 0.113
     -
     - at least 0.01 (stretch)
     - model bench, model
   * - model t_d against transistors, largest difference across the span
     - 0.09
     - 0.08
     - 0.07
     - ps
     - at most 50 at tt
     - model bench, core and model

The t_d of the transistors is measured from start rising to stop rising, so it holds the fixed delay of the rail
restore and of the stop detectors. That delay appears in Kf, which is about 37 V at tt (t_d = 3.6 tau at 1 V of
imbalance), and it is the same for every event. The resolve bench adds 2 fF test capacitors to q and qb, which load
each node by 2.75%, so its t_d gain is taken with a tau about 1.7% above the model bench's.

The TDC's range is 448 fine steps, because code 448 is overflow, so a longer t_d reads as overflow. Row
tdc_range of the sign-off judges the time from start to done on an event with no stop. That time is longer,
because overflow halts the ring only once the carry after lap 32 has rippled into the sixth counter bit, and done
follows the halt by the load delay.

Imbalance budget
----------------

Every term is dV(q - qb) at the inj instant, in uV, beside the thermal noise that it competes with. The loop
removes every static term up to its residual. What it cannot remove is a change faster than it tracks, and
the bits it grades while such a change is followed or an alarm is raised.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 30

   * - term
     - tt
     - slow
     - fast
     - from
   * - thermal noise, rms
     - 360.6
     - 307.4
     - 445.2
     - noise bench, core (estimate from .noise)
   * - random offset, sigma before trim
     - 2250
     -
     -
     - offset bench, 30 samples, core
   * - systematic imbalance of the nominal core (layout and the kick-back of the equalizer, rail switches and stop
       detectors at the inj instant)
     - -51.4
     - -74.3
     - +1.6
     - model bench, core
   * - injection step (LSB), mean
     - 38.2
     - 37.0
     - 39.0
     - model bench, core
   * - kick-back of the previous event (after a one less after a zero)
     - +0.27
     - +1.00
     - -0.07
     - model bench, core
   * - temperature drift of the nominal core, -40 to 85 C
     - -28
     -
     -
     - ``make balance_temperature``, core
   * - 5% supply step, nominal core
     - 0
     -
     -
     - ``make supply_step``, core and sch
   * - 5% supply step, 222-code (8.5 mV) offset
     - 459
     -
     -
     - ``make supply_step``, core and sch
   * - 5% supply step, 222-code offset, in the model
     - 447
     - 391
     - 456
     - model bench, model (11.7, 10.6 and 11.7 codes)
   * - trim residual after the loop, worst of 40 cases
     - 16.1
     - 13.6
     - 22.6
     - model bench, model
   * - trim residual during a -40 to 85 C ramp over 2000 sets, worst set
     - 34.6
     - 29.7
     - 33.4
     - model bench, model

The kick-back of the previous event is taken from a second event at +120 uV only, to keep the model bench within
its time. In development runs a second event at -120 uV read about 0.9 uV more, so the figure holds a change of
delay between the polarities as well, and its size (about 1 uV) rather than its sign is what the budget uses.

At 40% efficiency a residual r biases the graded bits by about 0.13 r / sigma, so the 40 uV allowed by the
specification costs 1.4% at tt and the loop's worst residual 0.6%. The ones and zeros of one part are timed
by different stop detectors. On the nominal core they agree within 0.013 tau, a bias of about 0.3%, but under
mismatch they differ by up to 0.100 tau (about 3%) on one of 30 samples, which is open. The supply term grows
with the offset that the array corrects, because the LSB follows VDD and a threshold offset does not: the model's
shift for a 5% step matches the 12 codes measured on the whole circuit at tt within a code. A push of one noise
sigma after lock raises alarm or is re-trimmed within 4 sets at every corner, a 5% supply step within 3 sets, and
the bits released meanwhile carry at most 0.67%, 0.41% and 1.49% bias at tt, slow and fast.

Power
-----

Power at a 1 MHz event clock, each block fed from its own supply source in the power bench (``akamet_rails``),
extracted core and schematics. tt comes from the CI run, slow and fast from ``make power_corners``. The power row
of the specification (at most 15 uW) stands at tt and holds the analog blocks. akamet_ctrl's power comes from the
flow's power report at the kit's Liberty corners (slow 1.08 V, 125 C; fast 1.32 V, -40 C) with the tool's default
switching activity.

.. list-table::
   :header-rows: 1

   * - block
     - tt (uW)
     - slow (uW)
     - fast (uW)
   * - akamet_seq
     - 0.71
     - 0.55
     - 1.39
   * - akamet_core
     - 1.41
     - 1.11
     - 2.48
   * - akamet_tdc
     - 4.14
     - 3.32
     - 6.98
   * - akamet_bias
     - 1.66
     - 1.59
     - 1.68
   * - analog total, against 15 uW
     - 7.92
     - 6.57
     - 12.53
   * - akamet_ctrl, from the flow
     -
     - 8.87
     - 9.92

The logic's figure is dominated by its clock tree and registers. Register groups are clocked through the kit's
clock gates only when they load, and 15 flip-flops are clocked in every cycle. The logic therefore draws about as
much as the analog blocks at tt. The Liberty corners differ from the analog corners in temperature, so the two
are not added here. The power row of the specification is judged on the analog blocks alone.

Curves
------

Each plot names the run and the view it comes from, and its generator is in the tree.

.. figure:: td_imbalance.png

   t_d against imbalance at tt, extracted core (points) and model (lines), from the model bench of the CI run at
   5d135c6 (``make plots``, ``model/plots.py``). The model's tau and Kf are fitted to these points, which lie within 0.1 ps
   of the log law from 60 uV to 19 mV.

.. figure:: sweep_tt.png

   The code sweep of the whole circuit at tt, extracted core and schematics (``make sweep`` on the circuits of the CI
   run, ``meas/plot_sweep.py``): the bit turns from zeros to ones at code 513, and t_d
   peaks next to the turn.

.. figure:: tdc_transfer.png

   The TDC's decoded code against the time from start to stop at tt, akamet_tdc with akamet_bias on the schematic
   (``make transfer``, ``model/transfer.py`` and ``model/plots.py``).

.. figure:: graded_bias.png

   Graded bias against efficiency at tt from the model's equations with the block parameters of the model bench
   of the CI run at 5d135c6, for residual imbalances of 0, 20 and 40 uV, and the bias of the 10^6 graded bits that the model and
   akamet_ctrl produce with the loop locked (``make plots``, ``model/plots.py``).

.. figure:: core_layout.png

   akamet_core as drawn by ``layout/akamet_core.tcl`` (``make layout``, ``layout/core_png.py``), 18160 um2.
