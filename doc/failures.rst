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

akamet_bias
-----------

Start-up kick held on at slow
   The first start-up circuit kept its kick device on at ss and -40 C, so the reference current at slow was higher
   than at tt. The kick sensor is now a copy of the reference device, with an 80 um long pull-up.
