Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix taken. Figures come from
``signoff sim signoff/akamet.toml BENCH --corner CORNER`` on the schematic.

akamet_core
-----------

Stop detectors short of full swing
   Detectors whose weak device was a diode stack never reached full swing and added about 3 ns to t_d (5.1 ns at
   16 mV). The weak device of each skewed inverter now returns to the opposite latch node, which also removes its
   idle current at equalization.

Slow regeneration with square latch devices
   Latch devices of 2.5/1 um on both sides gave a tau of about 460 ps. Shorter and wider devices of the same area
   brought tau to about 200 ps at tt.

Offset sigma above 4 mV
   Equal 2.5 um2 devices gave 4.17 mV over five mismatch samples. The nmos grew to 4 um2 and the pmos became a
   high-W/L 2 um2 device that carries more of the gain, which gave 2.0 mV over 30 samples.

Inject bench too slow over 1024 codes
   A transient of all 1024 events at reltol 1e-6 took over 30 minutes. The bench now measures one step of each of
   the ten carry classes, repeats one class at both ends of the span to bound the node's nonlinearity, and checks
   that the class steps add up to the measured span.

Top plate above VDD at code 1023
   The small-bit plates overshot and the array's top plate rose 0.2 mV above VDD. Two grounded units on the top
   plate set the full-scale attenuation to 0.94 VDD, with a matching trim capacitor on the half-scale dummy.

Polarity skew from the stop gate
   The kit's or2 cell made zeros and ones resolve 4 to 9 ps apart (0.05 tau at fast). The stop gate is now a
   transistor NOR whose pmos stacks are in both orders, followed by an inverter.

Control loop vectors lost between transients
   In the bench decks, ngspice dropped loop vectors after each tran, and ``meas`` on a differential node failed.
   Loop state is kept in the const plot, and differences are formed as vectors before the measure.

akamet_tdc
----------

Bias drained by the freeze
   Freezing the ring by pulling its starving gates to the rails took charge from nbias and pbias each event, and the
   bias branch of about 190 nA needs about 75 ns to recover. Over successive events the ring slowed and stopped (codes
   6, 2, 0). The starving gates now stay on their bias lines, and a switch on each ring rail freezes the ring.

Fine step of 110 ps at slow
   A mostly starved ring spread about 3.5 to 1 over the corners, because at ss, -40 C and 1.08 V both thresholds
   together nearly equal VDD and starved edges slow down sharply. The starving is now one shared device per rail
   with a small share of the step, and the ring devices are 0.16 um long. A ring-only deck gives 67 ps at slow,
   44 ps at tt and 34 ps at fast. A ring that is half starved, as first planned, widens the spread at these corners.

Frozen ring overruns the stop
   The rail switches open 0.2 to 0.3 ns after stop, and the charge left on the shared rails keeps the ring running
   for 11 to 20 steps. The codes stay monotonic, with a fixed offset. This is open: faster freeze drivers or a switch
   in every stage would remove it.

Slow tdc bench
   The cell holds 34 kit flops, about 1000 devices, and each time point at slow costs about 0.23 s. The 32-lap range
   event alone takes over 8 minutes there. The bench has a one-hour limit, and a lighter counter is open.

akamet_bias
-----------

Start-up kick held on at slow
   The first start-up circuit kept its kick device on at ss and -40 C, so the reference current at slow was higher
   than at tt. The kick sensor is now a copy of the reference device, with an 80 um long pull-up.

akamet_seq
----------

Oversized trim drivers
   The trim gating was first sized to drive the array's bottom plates, which the core already buffers itself. Each
   trim bit is now gated by one and2_1 cell.

Whole circuit
-------------

Bisection read every bit as one
   In an ngspice control block, ``>`` in a ``let`` line is output redirection, so every comparison was true and the
   turn was never resolved. The decks use ``gt``, ``lt``, ``ge``, ``le`` and ``eq``.

Results lost in loops
   ``r_$name[i]`` indexes a list variable, so the result vectors collapsed to single values. The decks write
   ``r_{$name}[i]``, and write tables from a new plot with an event scale.

Power bench stopped at clock edges
   ngspice stopped with "timestep too small" at the clock edges when the clock came from a kit buffer. The clock is
   now a source with 1 kohm and 100 ps edges, with maximum steps of 1 and 2 ns.

Sweep over its time limit
   Each whole-circuit event costs about 90 s, for about 2300 transistors. The sweep uses KLU, reltol 1e-4 (within
   1 uV of 1e-5 at codes 506 and 507), ends each run at 52.5 ns, and has a one-hour limit.

Misdecoded event near the turn
   Code 504 of the tt sweep reads 3 steps where its neighbours give about 59: counter A reads 0 while counter B
   reads 4, with the ring frozen 3 steps past counter A's edge. The output registers loaded while the carry from 3
   to 4 still rippled through counter A, because the load delay of two delay cells is shorter than the ring's
   overrun after stop plus a three-stage ripple. This is open. The fix is a longer load delay (with the tdc bench's
   event timing to match) and a stop sweep across a multi-stage carry in the tdc bench.
