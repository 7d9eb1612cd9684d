Design review
=============

The plan was read, before any circuit existed, by readers who had no part in it and had only the specification and the
plan. Each finding below is a failing case worked through by hand or with numpy. The table gives the case, its
severity, the fix taken into the plan, and the test or run that covers it in this tree. Where the covering part is not
built yet, the row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A search that halves D from 256 moves the code at most 508 codes, so from code 0 with a +3 mV offset
       (balance at 579) it stops at 508 and tracking is still 2.8 mV off after 200 sets.
     - high
     - D starts at 512 and halves to 1, probes are clamped to 0 and 1023, a tie keeps the code, and the first set
       after reset is discarded.
     - Row trim_residual of the model bench at every corner, from start codes 0, 256, 512, 768 and 1023 at the
       measured offset and at 0, +-4, +-8 and +-12 mV. The logic bench checks the clamped probes and the search's
       result from codes 0 and 1023.
   * - R2
     - The control logic sampled the outputs on the rising clock edge, which also clears the TDC, so the codes read
       zero.
     - high
     - The output registers of akamet_tdc are loaded by the delayed stop (or by overflow) and cleared at the falling
       edge, so they are stable for half a period around the sampling edge.
     - The sweep bench reads every output, loaded by one kit inverter, at the rising clock edge delayed by three
       kit delay cells and a buffer, and again 0.3 ns before and after it. The three readings must agree, and row
       function_typ is judged on them. akamet_ctrl samples on the rising edge, and the logic bench runs it
       against the model, whose outputs load after t_d and hold until the next falling edge.
   * - R3
     - A ring frozen by cutting its current restarts from the frozen phase, so the next code carries a random
       offset of up to 13 steps.
     - high
     - The ring is held in one state while the clock is high (a start-gated NAND in the loop, starving current on).
     - The tdc bench runs two successive events stopped at different times, and row tdc_restart holds the second
       code within one step of its stand-alone value.
   * - R4
     - A ring frozen while the counting node sits between the counter's trip point and the phase register's gives a
       lap count that disagrees with the phase, a 14-step error in up to 3.5% of events.
     - medium
     - Two lap counters half a lap apart. The decoder takes the count whose clock edge lies farthest from the frozen
       phase.
     - The tdc bench steps the stop across counter A's first edge in steps of a fifth of a fine step. Rows
       tdc_monotonic and tdc_jump hold the decoded code monotonic with no jump above 2 steps. A misread that the
       whole-circuit sweep found at a three-stage carry is case L1 below.
   * - R5
     - A DAC top plate reset to mid-rail rises to 0.94 VDD above it when the bottom plates switch, so a pmos reset
       switch leaks and drains the injected charge.
     - high
     - The top plate is reset to vss through an nmos, apart from the latch's mid node.
     - The inject bench prints the margin between VDD and the peak DAC voltage at code 1023, held positive by row
       dac_headroom at every corner.
   * - R6
     - An array unit of 43 fF used as Cc gives an LSB of about 570 uV, while a minimum unit for the whole array
       leaves the 511 to 512 step non-monotonic in a quarter of parts.
     - high
     - Cc is a separate minimum cap_cmim on q and on qb, and the array unit stays near 43 fF.
     - Rows inj_step_mean, inj_step_max, inj_monotonic and inj_span, and the recorded 30-sample MIM-mismatch run of
       the inject bench (``make mim_mismatch``) at tt and fast.
   * - R7
     - The node capacitance is about 20 fF with the rails collapsed and about 45 fF in regeneration, so the noise
       and offset rows cannot both hold in one unit.
     - high
     - Every imbalance is stated as dV(q - qb) at the inj instant. Fixed MIM loads of about 30 fF narrow the ratio
       to about 1.7, and the latch devices are about 2.5 um2.
     - Rows noise, offset_sigma and the inject rows, in the same units. The offset bench measures each sample's
       balance in units of that sample's own LSB.
   * - R8
     - A bridge within 1/64 of a unit plus MSB mismatch puts a third of parts above 90 uV at the 32-code carries.
     - medium
     - Bridge within 1/256 of a unit on the extracted core, and an LSB near 45 uV at every corner.
     - Row inj_step_max on the extracted core, and the MIM-mismatch record. The extracted bridge is 45.55 fF
       against a target of 45.575 fF (0.14/256 of a unit).
   * - R9
     - Probes at c + 2 and c - 2 on alternate events give every output bit a known 90 uV imbalance, which the
       stream's own min-entropy estimate hides.
     - medium
     - Each set runs c + 8, c, c - 8, c, and only the centre events are graded and released.
     - The model bench prints min-entropy of the graded stream alone, conditioned on the slot in the set (after
       the c + 8 or the c - 8 probe) and conditioned on the previous event's bit, and row min_entropy takes the
       smallest. The logic bench checks that no probe event is released.
   * - R10
     - Tracking on 1/16-code sign steps from c +/- 2 leaves 51 to 86 uV of residual, and the search ties at fast.
     - high
     - Probes at c +/- 8, a tie keeps the code, a quarter code a set for 40 sets and then a sixteenth.
     - Row trim_residual at every corner.
   * - R11
     - After a 1 mV push the 3-up, 2-down threshold settles again at 40% kept and the kept bits are 97.5% ones,
       while alarm counts only overflows.
     - high
     - Alarm on a code pinned at 0 or 1023, and (after case S2 below) on the probes' t_d difference and the lean
       of the probes' own bits rather than on the kept fraction.
     - Model bench cases: a 1 mV push after lock (model.push_1mv_sets), a balance outside the span (row
       outside_span_alarm), and the bias of every bit released meanwhile (row retrim_bias, at most 2%). The logic
       bench checks alarm on a pinned code and on runs of overflows and rejected events.
   * - R12
     - A 5% supply step on a part trimmed with a 9 mV offset moves the balance by 450 uV, and 1/16-code tracking
       needs 160 sets.
     - medium
     - The supply term is in the budget, the model scales the LSB with VDD, and drift gets its own recovery or
       alarm.
     - The recorded supply step on the whole circuit at tt (``make supply_step``): an offset of 222 codes moves the
       balance by 12 codes (459 uV) for a 5% step, and the nominal core by none. The model bench steps the supply
       by 5% after lock on a part with the same offset, whose balance moves by 11.7 codes in the model, and row
       supply_retrim holds the sets to alarm or re-trim to 20, with row retrim_bias on the bits released
       meanwhile.

Second review
-------------

A second reading of the plan, again without simulation, found three more cases. Cases S1 and S2 concern the model
and akamet_ctrl, which carry their fixes. Case S3 is measured on the drawn core, and the model takes it as one Kf
for each polarity.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At tt with tau 300 ps and 400 uV of noise, the 40% threshold sits at 58 codes. A threshold frozen within two
       codes of that value cannot follow tau: if tau falls 10% after lock only 22% of events are kept and alarm stops
       a balanced latch, and if tau rises 20% 92% are kept and grading has in effect ended. A model whose supply step
       scales only the LSB cannot show either.
     - high
     - The percentile tracker follows t_d without a limit after lock. The imbalance alarm comes from the t_d
       difference between the probes, and tau and the TDC step follow supply and temperature in the model.
     - The model bench ramps the temperature from -40 to 85 C over 2000 sets after lock, with tau and the fine
       step following it (row temp_ramp_alarms, no alarm, and the kept fraction printed, 40.0% within 0.1% over
       every 100 sets). The logic bench checks the +3 and -2 moves of the threshold.
   * - S2
     - A push of one noise sigma after lock cuts the kept fraction to 25%, and the threshold's two codes of freedom
       widen the window back to 40%, so alarm stays low while the released bits carry about 18% bias. The 1 mV push
       of the planned bench is caught, so the bench passes.
     - high
     - Alarm on the t_d difference between c + 8 and c - 8, which a one-sigma push moves by about one tau against
       0.25 tau of noise a set. The model bench pushes one sigma at every corner.
     - Row push_alarm (one noise sigma after lock, alarm or re-trim within four sets at every corner, worst of
       eight seeds) and row retrim_bias on the bits released meanwhile. Kept bits are held for their own set and
       the four after it, so bits kept before the alarm are never released. A clean run of 10^6 graded bits raises
       no alarm (row clean_alarms).
   * - S3
     - Ones and zeros are timed by different stop detectors. A 25 mV threshold shift where the node slews 0.25 V per
       tau reads zeros 0.1 tau longer, which gives 2.5% bias at perfect balance with one t_d threshold.
     - medium
     - Both polarities go through one symmetric stop gate (a NOR whose pmos stacks stand in both orders), and the
       resolve bench measures t_d for both at equal imbalance. The model is to take a Kf for each polarity.
     - Row polarity_skew (at most 0.04 tau, about 1% of graded bias) at every corner on the nominal core, and row
       polarity_spread (at most 0.035 tau on each of the offset bench's 30 mismatch samples), which is missed and
       open in the pending list. The model bench fits one Kf for each polarity to the extracted core's t_d
       across the span.

Review of the whole circuit
---------------------------

The whole circuit, once it worked on transistors at the three corners, was read again by a reader with no part in it,
with short runs of its own on the schematic. Cases L1 to L8 are its findings. The repair of the TDC's capture and of
the ring's bias changed the plan, so the changed part was read once more, before it was built, by another reader who
had only the specification, the plan and the proposed change, and who worked its cases with kit cells and devices
alone. Cases T1 to T7 are that reader's findings, and the built TDC carries the fixes given for them. The ring's bias
was then changed once more (a threshold-referenced current and a saturated starving device, case L2), and a third
reader broke that proposal with ring-only decks of its own at the three corners and five crossings before it was
sized. Cases B1 to B6 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The output registers loaded two delay cells after the freeze, before a multi-stage carry had rippled through
       counter A. Code 504 of the tt sweep read laps_a 0, laps_b 4, phase 3 and decoded to 3 steps where its
       neighbours read about 59, and three of twenty slow events read -3, 3 and -1 steps.
     - high
     - The counter clock is taken from n6 through a pass gate (MGL1, MGL2 with a keeper) that closes one delay
       cell after the halt (xfz), so no carry starts after it, and the output latches open five delay cells after
       the halt (xdl0 to xdl4). The decoder rejects a negative code and lap counts more than one lap apart.
     - Rows tdc_load_margin (at least 0.25 ns from the last counter output to the load, across the four-stage
       carries into laps 7.5 and 8), tdc_freeze, tdc_monotonic and tdc_jump at every corner, and rows
       tdc_lap_monotonic and tdc_lap_jump of the recorded lap sweep (70 events across the five-stage carry into
       lap 16). A load two cells after the halt fails the tdc bench's measurement (a counter bit between the rails
       at the load), while the decoded codes alone still pass.
   * - L2
     - nbias came from a 0.15/40 um diode mirrored about 51,000 times, so both starving devices were switches and
       the fine step followed process, supply and temperature alone (31.9 to 69.6 ps over the corners and crossings).
     - high
     - akamet_bias sets I = (Vgs + n kT/q ln 8) / R with a diode under the beta multiplier's source, so most of
       the current follows the threshold and rises where the ring is slow. A 0.66 uA leg feeds a 0.25/1 um diode,
       and the ring's shared nmos starving device is 620 such fingers, saturated while the ring runs. pbias and the
       pmos starving device are gone, and the ring devices are minimum length and 1.5 times wider, so the unstarved
       share is fast enough at ss and 1.08 V. The step is 34.5 to 60.1 ps over the three corners and five
       crossings, and the bias draws 1.66 uW at tt instead of 5.39 uW.
     - Row tdc_step at every corner, and row tdc_reference: the tdc bench adds a tenth of the leg current into
       the nbias diode and prints the step's change, -2.4% at tt, -1.0% at slow and -4.8% at fast (at most -0.5%).
       The same bench at the five crossings in the crossing record.
   * - L3
     - CI took 35 to 51 minutes on 8 cores, the sweep 33 CPU minutes a corner and the tdc bench 40 at slow, with the
       extracted core, the model, the logic and the flow still to join. ``make sweep`` ran 28 minutes without a line
       of progress.
     - high
     - The sweep reads every output at the capture edge and 0.3 ns either side of it through one inverter load
       each, instead of 22 kit flops (704 transistors), and runs 4 coarse codes, a bisection and the codes next to
       the turn. The TDC goes static after its registers load. ``make sweep`` prints one line for each event.
     - The run time of each bench at each corner, in the README's table, from the CI run it names.
   * - L4
     - Power had no breakdown. A split made for the review gave the TDC 8.09 uW of 11.5 uW at tt, four times its
       planned 2 uW.
     - medium
     - The power bench feeds each block from its own source through ``akamet_rails`` (the macro with one supply
       pin for each block) and prints each share.
     - The power bench, with the shares in the README.
   * - L5
     - The noise integral started at 1 kHz and took in leakage and flicker noise that stays correlated over many
       events: 511 uV at fast against 422 uV from kT/C.
     - low
     - The integral starts at the 1 MHz event rate, and the bench prints sqrt(2kT/C) beside it, with C taken from
       the measured LSB and the measured Cc. A run at fast shows the spectrum flat from 1 kHz to 1 MHz, so the start
       frequency moves the figure by under 1%. The excess over kT/C at fast is the equalizer's channel noise (85 to
       93% of it), which is fresh in every event and stays in the figure.
     - The noise bench's noise_uv and ktc_uv at each corner, in the README.
   * - L6
     - The reset node follows the previous event (0.507 V against 0.525 V at slow, 1 us apart), about 6 uV of
       imbalance, while the documents said that the keeper restores it.
     - low
     - No circuit change. The documents are corrected and the shift is measured.
     - The memory bench runs two events through akamet_seq at 1 MHz and prints memory_uv, the shift of the
       balance after a one against after a zero (``make memory``, outside CI): -0.61 and -0.79 uV at tt and fast on
       the drawn core, and -7.49 uV at slow on the schematic, because at slow the bench finds no operating point on
       the drawn core (open). The model is to take it as a previous-bit term.
   * - L7
     - The README's code fences had two backticks.
     - low
     - Fences of three backticks.
     - The README.
   * - L8
     - The frozen ring's cut rails drifted to 0.74 and 0.30 V, so every ring node reached the taps between the rails
       for the rest of the low half, and the TDC drew 4 to 7 uA while frozen.
     - high
     - A pmos and an nmos switch in every stage (MW0P to MW6P, MW0N to MW6N) halt the ring. Once the outputs
       are latched, done releases hold and live (xd1 to xd5, rel_n), the switches close and the NAND stage drives
       the ring into its reset pattern, so every ring node and tap input sits at a rail until the next event.
     - The power bench's TDC share at tt. A run made for this review measured the TDC's current while frozen
       at 25 nA (tt) and 0.67 uA (fast, the same as with clk high), against 7.4 uA at fast with the release removed.
       No row judges the frozen current away from tt, so a return of the fault would be seen at tt only through the
       power share.
   * - T1
     - Counter clocks gated by a signal that rises with start see n6 already high in the reset pattern, so counter A
       counts one lap too many, which the decoder's A against B check cannot see.
     - medium
     - The counter clock depends on n6 alone, with no gate on start. n6 is high in the reset pattern, so
       counter A counts only the rising edges after start.
     - Rows tdc_monotonic and tdc_jump: re-decoding the tt, slow and fast stop sweeps with counter A one lap
       high gives jumps of +15 and -13 steps. Twelve events stopped in the first lap at tt read A = 0 before the
       first rise of n6 and A = 1 after it. Row tdc_freeze allows a counter one above its edge count and would not
       see it.
   * - T2
     - Counters gated one gate after run falls stop 3.9 to 5.0 fine steps before per-stage switches halt the ring,
       so an edge of the counter that the decoder uses can be missed: a lap too short in 6 to 21% of stop phases.
     - high
     - The ring halts on sw_p and sw_n, and the counter gate closes one delay cell later, so every edge made
       before the halt reaches the counters.
     - Row tdc_freeze (at most 1 step from the halt back to a missed edge), 0 steps at the three corners
       and three crossings run. A blind window of 4 to 5 steps would also fail tdc_monotonic.
   * - T3
     - The starving device's drain steps from 0 to about 0.2 V when the ring starts and kicks nbias by about 50 mV,
       so the ring current starts about 2.5 times its settled value and settles over about 4 ns.
     - high
     - A 5 pF cmim holds nbias. A kit inverter driven from live_n charges ring_vss through a 120 fF cmim when
       the ring starts, so the rail and the low ring nodes reach their running level within the first lap.
     - Row tdc_settle (first lap against lap 16, within 8%): -7.1 to +6.9% over the corners and crossings.
   * - T4
     - A mirror of 0.5 um devices at 0.2 V of drain gives 0.79 of its ratio at ss and -40 C and 0.98 at ff and
       85 C, which cuts the reference's share most at slow.
     - medium
     - Every mirror and the starving device are 1 to 2 um long, and the starving device is saturated at every
       corner.
     - Row tdc_reference at every corner. The smallest tracking, -0.72% for a tenth more current, is at ss
       devices with bcs passives.
   * - T5
     - A stop sweep across a whole lap in fifth-steps is at least 70 events, 40 to 70 CPU minutes a corner.
     - medium
     - The tdc bench steps stop one fine step at a time over ten events across the carry into lap 8 (3.5 to
       7.2 CPU minutes a corner for the whole bench). The sweep in fifths of a step across a whole lap, 70 events
       across the carry into lap 16, is the recorded target ``make tdc_sweep`` (26 CPU minutes at tt).
     - The README's table of CPU minutes and the benches' time limits.
   * - T6
     - A 6-stage carry takes 2.25 (ff, 85 C) to 3.53 (ss, -40 C) delay cells, so a delay chain does not track the
       ripple over corners, and a stop sweep at 7 to 8 laps leaves the 5-stage carry at 15 to 16 laps untested.
     - low
     - The load stays a fixed chain of five delay cells, with margin at every corner instead of tracking.
     - Row tdc_load_margin at laps 7.5 and 8 (0.68 ns at ff, -40 C, 1.32 V, the smallest, against 0.25 ns).
       The lap sweep record prints the margin at the carry into lap 16 (0.72 ns at tt) and judges its codes, but
       not the margin, and runs at tt and slow only.
   * - T7
     - hold, formed from start and run, pulses 72 to 175 ps wide when start rises, because run follows start.
     - low
     - hold is NOT(start AND rel_n AND (stop OR overflow)) (MH1 to MH8), and rel_n is high from the falling
       clock edge, so nothing that follows start feeds hold.
     - No row would see a return of a pulse this short. Stop pulses standing in for it showed that pulses
       up to 150 ps never reach sw_p, a 200 ps pulse shifts every code by -2 steps, and a 300 ps pulse ends the
       event near code 18, which tdc_range catches.
   * - B1
     - A kick capacitor that precharges ring_vss cannot hold the first lap within 8% everywhere: the running rail
       level spans 0.05 to 0.42 V, and slow wanted less than 95 fF where ff devices with wcs passives wanted more
       than 155 fF.
     - high
     - The starving device and the ring were resized so that the kick of 120 fF serves every corner. The first lap
       is -7.1% (ff, wcs passives) to +6.9% (tt), inside the row but within about one point of it.
     - Row tdc_settle at every corner, and the crossing record.
   * - B2
     - The starving device's gate charge kicks nbias by 6 to 12 mV when its drain rises, for the whole event, so
       the ring runs 2 to 4 ps faster than the reference sets.
     - medium
     - nbias keeps its 5 pF. The kick repeats in every event and leaves no memory (events 100 ns and 1 us apart
       differ by 0.1 ps), so it is part of the step.
     - Row tdc_restart and the step rows, which include it.
   * - B3
     - A starving device of 450 fingers is not saturated at the ss corners, so the step tracks the reference by
       only 1.2 to 1.7% for a tenth more current there.
     - medium
     - 620 fingers, saturated at every corner. The ss corners still track weakly by design (the ring runs close to
       its unstarved speed there).
     - Row tdc_reference, -0.72% at the weakest (ss, bcs passives).
   * - B4
     - The 0.25/1 um nbias diode has a threshold sigma of about 7.8 mV, which spreads the starving current by
       8.4% (sigma) and the step by about 6% at tt.
     - medium
     - Not fixed. The step rows hold with margin at every corner on the nominal schematic.
     - Not covered: the tdc bench runs no mismatch samples. A larger diode and starving device at the same
       density is the fix.
   * - B5
     - With ring_vss at 0.35 to 0.42 V at the ff corners each phase tap draws 3.2 uA while the ring runs.
     - low
     - None. The taps still swing to the rails and the phase is read right.
     - Row tdc_monotonic at the corners and crossings.
   * - B6
     - The reference current is 234 nA at ff devices with wcs passives, against 200 nA of bias_startup, which is
       judged at the three corners only.
     - low
     - None.
     - The startup bench at the five crossings in the crossing record.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - TDC range stated as start to done (21.8 ns at tt), not 448 steps (18.38 ns). No clock limit stated, though
       10 MHz repeats bits at ss, -40 C, 1.08 V.
     - medium
     - 448-step range and 1 MHz clock stated.
     - No bench.
