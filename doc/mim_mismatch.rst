Injection array matching
========================

The injection array is built from cap_cmim units of 5.3 um square (about 43 fF). The kit's mismatch model draws
each unit with a sigma of 1% over the square root of its area in um2, about 0.19% for a unit. Cc is a separate
small cap_cmim on q and on qb. This page holds the steps of the array under that mismatch, from 30
fixed-seed samples of the schematic at tt and at fast. It is written by ``make mim_mismatch``, which runs
``signoff sim records/mim_mismatch.toml mim --corner tt,fast --samples 30`` and then reads the levels of
every sample. It is not part of CI.

Method
------

Each sample is simulated with the kit's mismatch libraries (cap_typ_mismatch and cap_bcs_mismatch for the
capacitors, with those of the transistors), so every MIM unit and every transistor draws its own value. The deck
holds the latch rails collapsed and reads dV(q - qb) at the inj instant, as the inject bench does. In a linear
capacitor network the step from code - 1 to code depends only on the highest bit that changes, also under
mismatch, so the ten carry-class steps near mid-scale give all 1023 steps. Classes 5 to 8 are simulated once
more at other upper bits, and a sample fails when one of those steps departs from its class by more than
2 uV. The levels of the single-bit codes are not summed instead, because the node
is slightly nonlinear over the span: on the nominal schematic that sum misreads the 511 to 512 step by 5 uV at
tt and by 21 uV at fast.

Results
-------

Steps are in uV of dV(q - qb). The spread is the standard deviation of the 511 to 512 step over the samples.
The LSB alone spreads by about 0.4 uV over the offset bench's samples, so a spread below 1 uV
would mean that the MIM mismatch is not applied, and the record then fails.

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - largest step
     - smallest step
     - samples above 90 uV
     - samples backward
     - spread of the 512 step
     - largest departure from a class
   * - tt
     - 30
     - 71.6 (sample 10)
     - 18.4 (sample 23)
     - 0
     - 0
     - 12.4
     - 1.64
   * - fast
     - 30
     - 72.5 (sample 10)
     - 18.8 (sample 23)
     - 0
     - 0
     - 12.5
     - 0.40

Every sample at both corners holds the limits of the inject rows: no step above 90 uV (inj_step_max) and none backward (inj_monotonic). The largest step stays 17.5 uV below the limit and the smallest 18.4 uV above zero.
