Recorded runs
=============

These runs are too long for CI and are made by make targets of their own, through
``records/akamet_records.toml``, which adds the crossing corners and the long benches to the sign-off
configuration. Every figure below names its target. The core is the extracted layout (capacitance only) wherever
a bench uses it, and the other blocks are schematics. The MIM-mismatch record has its own page, written by
``make mim_mismatch``.

Supply step
-----------

``make supply_step`` finds the balance code of the whole circuit at tt by bisection on bit_q, at 1.20 V and
after a 5% step to 1.14 V, once as built and once with a bench-only offset (equal 2 fF capacitors on q and qb,
stepped apart by a fixed source after the equalizer opens, so the offset stays put when the supply moves, as a
threshold offset does). Each balance takes ten whole-circuit events (``signoff sim records/akamet_records.toml
supply_step --corner tt``, 20 CPU minutes).

.. list-table::
   :header-rows: 1

   * - case
     - balance at 1.20 V
     - balance at 1.14 V
     - move
   * - as built
     - 513
     - 513
     - 0 codes (0 uV)
   * - bench-only offset of 222 codes (about 8.5 mV)
     - 291
     - 279
     - -12 codes (-459 uV)

The move is stated in uV at the LSB of the extracted core at tt (38.26 uV). The nominal core moves by less than a
code. With an offset the code moves because the LSB follows VDD: an offset of 222 codes at 1.20 V needs
222 / 0.95 = 234 codes at 1.14 V, which is the 12 codes seen. A trimmed part therefore keeps 459 uV of imbalance
after the step until the tuning loop follows it, about the 450 uV that the design review foresaw for a 9 mV offset.

TDC lap sweep
-------------

``make tdc_sweep`` steps the TDC's stop by a fifth of a fine step over 70 events, across a whole lap at the
five-stage carry into lap 16, at tt and slow (``signoff sim records/akamet_records.toml tdc_sweep --corner
tt,slow``, 46 minutes on two cores). Rows tdc_lap_monotonic and tdc_lap_jump judge the decoded codes.

.. list-table::
   :header-rows: 1

   * - corner
     - events
     - codes spanned (steps)
     - smallest change (steps)
     - largest change (steps)
     - load margin (ns)
   * - tt
     - 70
     - 13
     - 0
     - 1
     - 0.76
   * - slow
     - 70
     - 14
     - 0
     - 1
     - 0.57

Both rows are met at both corners. The lap sweep also prints freeze_lag_steps, which is 0 at slow and 2.96 at tt.
At tt one event froze with n6 mid-fall, and n6 crossed mid-rail twice after the halt without clocking either
counter. The measurement takes the halt at the last ring crossing, so the figure overstates the lag there. It is
not a row of the record.

Memory of the previous event
----------------------------

``make memory`` runs two events through akamet_seq at 1 MHz and prints the shift of the balance after a one against
after a zero (``signoff sim records/akamet_records.toml memory --corner tt,slow,fast``, about 3 CPU minutes a
corner). On the drawn core it gives -0.61 uV at tt and -0.79 uV at fast. At slow its operating point fails, as at
the slow crossings below, so slow has only the schematic's -7.49 uV.

Balance against temperature
---------------------------

``make balance_temperature`` runs the resolve bench at tt and 1.2 V at -40, 27 and 85 C (``signoff sim
records/akamet_records.toml resolve --corner tt --at temp=-40,27,85``, about 2 CPU minutes each). The balance of the
nominal extracted core, found by bisection on the bit with the bench's test step, is 59.3 uV at -40 C, 49.4 uV at
27 C and 31.0 uV at 85 C, so it drifts by 28 uV over the temperature range. tau is 190, 222 and 250 ps.

TDC transfer
------------

``make transfer`` runs akamet_tdc with akamet_bias alone (schematics) at tt, with stop 1 to 17 ns after start in
steps of 2 ns, one event each, and decodes every code (``signoff sim records/akamet_records.toml transfer --corner
tt``, about 8 CPU minutes). The codes lie on a line of 40.9 ps a step, and the largest miss of the line is 0.68
steps. ``doc/tdc_transfer.png`` plots them.

Power at slow and fast
----------------------

The power row stands at tt. ``make power_corners`` runs the same power bench at slow and fast (``signoff sim
signoff/akamet.toml power --corner slow,fast``, about 13 CPU minutes a corner), with the extracted core and the
other blocks as schematics, at a 1 MHz event clock.

.. list-table::
   :header-rows: 1

   * - block
     - slow (uW)
     - fast (uW)
   * - akamet_seq
     - 0.55
     - 1.39
   * - akamet_core
     - 1.11
     - 2.48
   * - akamet_tdc
     - 3.32
     - 6.98
   * - akamet_bias
     - 1.59
     - 1.68
   * - total
     - 6.57
     - 12.53

Crossings
---------

``make crossings`` runs the short bench of every block once at each crossing of the specification's ranges,
through ``signoff sim records/akamet_records.toml startup tdc noise resolve inject memory --corner
slow,ff_low,ss_hot,ff_cold,ss_bcs,ff_wcs`` (22 minutes on five cores). The crossings are:

.. list-table::
   :header-rows: 1

   * - name
     - devices
     - temperature
     - supply
     - passives
   * - slow
     - ss
     - -40 C
     - 1.08 V
     - wcs
   * - ff_low
     - ff
     - 85 C
     - 1.08 V
     - typical
   * - ss_hot
     - ss
     - 85 C
     - 1.08 V
     - typical
   * - ff_cold
     - ff
     - -40 C
     - 1.32 V
     - typical
   * - ss_bcs
     - ss
     - -40 C
     - 1.08 V
     - bcs
   * - ff_wcs
     - ff
     - 85 C
     - 1.32 V
     - wcs

Every row of those benches is met at every crossing. The worst figure of each row over the six:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - crossing
   * - inj_step_mean
     - 30 to 60 uV
     - 32.2 uV
     - ss_bcs
   * - inj_step_max
     - at most 90 uV
     - 46.1 uV
     - ff_cold
   * - inj_monotonic
     - at least 0 uV
     - 28.2 uV
     - ff_low
   * - inj_span
     - at least 28 mV
     - 32.9 mV
     - ss_bcs
   * - td_gain
     - at least 250 ps
     - 664 ps
     - ff_cold
   * - noise
     - at least 300 uV
     - 307 uV
     - slow
   * - tdc_step
     - 30 to 70 ps
     - 34.5 to 60.1 ps
     - ff_cold, ss_hot
   * - tdc_range
     - at least 10 ns
     - 15.5 ns (448 steps of 34.5 ps)
     - ff_cold
   * - bias_startup
     - at least 200 nA
     - 234 nA
     - ff_wcs
   * - core_balance
     - -200 to 200 uV
     - 70.7 uV
     - slow
   * - tdc_settle
     - -8 to 8%
     - -7.1%
     - ff_wcs
   * - tdc_reference
     - at most -0.5%
     - -0.72%
     - ss_bcs
   * - tdc_jump
     - at most 2 steps
     - 2 steps
     - every crossing
   * - tdc_monotonic
     - at least 0 steps
     - 0 steps
     - every crossing

The TDC range is the longest t_d that decodes below overflow, 448 fine steps of the same run. The tdc bench's own
figure for row tdc_range, the time from start to done on an event with no stop, is 17.8 ns at ff_cold.

The noise at slow (307 uV, -40 C) and at ss_bcs (311 uV) keeps less than a tenth of margin, because the drawn
core's node capacitance is about 60 fF against about 52 fF on the schematic. tdc_settle at ff_wcs, bias_startup at
ff_wcs and inj_step_mean at ss_bcs keep between a tenth and a fifth.

The memory bench did not run at slow and ss_bcs, the two crossings at ss, -40 C and 1.08 V: on the extracted core
its operating point fails with every node at NaN, also with gmin stepping first, a shunt resistance on every node or
default tolerances. It ran at ff_low, ss_hot, ff_cold and ff_wcs, where the balance after a one differs from the balance after a zero by
-0.27, -2.18, -0.26 and +0.07 uV. This is open in the pending list, and the bench
runs outside CI (``make memory``).
