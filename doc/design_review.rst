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
     - Row trim_residual of the model bench, from five start codes and offsets up to 12 mV. Not built yet: the
       model and akamet_ctrl are pending.
   * - R2
     - The control logic sampled the outputs on the rising clock edge, which also clears the TDC, so the codes read
       zero.
     - high
     - The output registers of akamet_tdc are loaded by the delayed stop (or by overflow) and cleared at the falling
       edge, so they are stable for half a period around the sampling edge.
     - The sweep bench captures every output with kit flops clocked by the rising edge through a 1 ns buffer chain,
       and row function_typ is judged on those captured values. The logic bench is not built yet.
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
       tdc_monotonic and tdc_jump hold the decoded code monotonic with no jump above 2 steps. The whole-circuit
       sweep still found one misread at a three-stage carry (the registers load before the ripple settles), which
       stays open in the pending list.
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
     - Rows inj_step_mean, inj_step_max, inj_monotonic and inj_span. The 30-sample MIM-mismatch run of the inject
       bench is a recorded make target still to come.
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
     - Row inj_step_max, now on the schematic. The extracted core and the mismatch run come with the layout.
   * - R9
     - Probes at c + 2 and c - 2 on alternate events give every output bit a known 90 uV imbalance, which the
       stream's own min-entropy estimate hides.
     - medium
     - Each set runs c + 8, c, c - 8, c, and only the centre events are graded and released.
     - Min-entropy conditioned on the probe phase in the model bench. Not built yet.
   * - R10
     - Tracking on 1/16-code sign steps from c +/- 2 leaves 51 to 86 uV of residual, and the search ties at fast.
     - high
     - Probes at c +/- 8, a tie keeps the code, a quarter code a set for 40 sets and then a sixteenth.
     - Row trim_residual at every corner. Not built yet.
   * - R11
     - After a 1 mV push the 3-up, 2-down threshold settles again at 40% kept and the kept bits are 97.5% ones,
       while alarm counts only overflows.
     - high
     - Threshold frozen near its locked value, alarm on a low kept fraction and on a code pinned at 0 or 1023.
     - Model bench cases with a push after lock. Not built yet, and the second review below changes the fix.
   * - R12
     - A 5% supply step on a part trimmed with a 9 mV offset moves the balance by 450 uV, and 1/16-code tracking
       needs 160 sets.
     - medium
     - The supply term is in the budget, the model scales the LSB with VDD, and drift gets its own recovery or
       alarm.
     - A supply step in the model bench, and once on the whole circuit at tt as a recorded make target. Not built
       yet.

Second review
-------------

A second reading of the plan, again without simulation, found three more cases. Cases 1 and 2 concern parts that are
not built yet, so their rule is written into the open items of the model and of akamet_ctrl. Case 3 is measured on
the schematic now.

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
     - Not built yet: listed under the model and akamet_ctrl in the pending list.
   * - S2
     - A push of one noise sigma after lock cuts the kept fraction to 25%, and the threshold's two codes of freedom
       widen the window back to 40%, so alarm stays low while the released bits carry about 18% bias. The 1 mV push
       of the planned bench is caught, so the bench passes.
     - high
     - Alarm on the t_d difference between c + 8 and c - 8, which a one-sigma push moves by about one tau against
       0.25 tau of noise a set. The model bench pushes one sigma at every corner.
     - Not built yet: listed under akamet_ctrl and the model in the pending list.
   * - S3
     - Ones and zeros are timed by different stop detectors. A 25 mV threshold shift where the node slews 0.25 V per
       tau reads zeros 0.1 tau longer, which gives 2.5% bias at perfect balance with one t_d threshold.
     - medium
     - Both polarities go through one symmetric stop gate (a NOR whose pmos stacks stand in both orders), and the
       resolve bench measures t_d for both at equal imbalance. The model is to take a Kf for each polarity.
     - Row polarity_skew (at most 0.04 tau, about 1% of graded bias) at every corner on the nominal schematic. The
       spread over mismatch samples and the model's two Kf are not built yet.
