v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 580 {}
T {@symname} -80 -40 0 0 0.3 0.3 {}
T {@name} -80 -60 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
L 4 -120 40 -100 40 {}
T {clk} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=start dir=in}
L 4 -120 60 -100 60 {}
T {start} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=stop dir=in}
L 4 -120 80 -100 80 {}
T {stop} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=bit dir=in}
L 4 -120 100 -100 100 {}
T {bit} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=nbias dir=in}
L 4 -120 120 -100 120 {}
T {nbias} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=phase6 dir=out}
L 4 -120 140 -100 140 {}
T {phase6} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=phase5 dir=out}
L 4 -120 160 -100 160 {}
T {phase5} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=phase4 dir=out}
L 4 -120 180 -100 180 {}
T {phase4} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=phase3 dir=out}
L 4 -120 200 -100 200 {}
T {phase3} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=phase2 dir=out}
L 4 -120 220 -100 220 {}
T {phase2} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=phase1 dir=out}
L 4 -120 240 -100 240 {}
T {phase1} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=phase0 dir=out}
L 4 -120 260 -100 260 {}
T {phase0} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=laps_a5 dir=out}
L 4 -120 280 -100 280 {}
T {laps_a5} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=laps_a4 dir=out}
L 4 -120 300 -100 300 {}
T {laps_a4} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=laps_a3 dir=out}
L 4 -120 320 -100 320 {}
T {laps_a3} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=laps_a2 dir=out}
L 4 -120 340 -100 340 {}
T {laps_a2} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=laps_a1 dir=out}
L 4 -120 360 -100 360 {}
T {laps_a1} -95 354 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=laps_a0 dir=out}
L 4 -120 380 -100 380 {}
T {laps_a0} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=laps_b5 dir=out}
L 4 -120 400 -100 400 {}
T {laps_b5} -95 394 0 0 0.15 0.15 {}
B 5 -122.5 417.5 -117.5 422.5 {name=laps_b4 dir=out}
L 4 -120 420 -100 420 {}
T {laps_b4} -95 414 0 0 0.15 0.15 {}
B 5 -122.5 437.5 -117.5 442.5 {name=laps_b3 dir=out}
L 4 -120 440 -100 440 {}
T {laps_b3} -95 434 0 0 0.15 0.15 {}
B 5 -122.5 457.5 -117.5 462.5 {name=laps_b2 dir=out}
L 4 -120 460 -100 460 {}
T {laps_b2} -95 454 0 0 0.15 0.15 {}
B 5 -122.5 477.5 -117.5 482.5 {name=laps_b1 dir=out}
L 4 -120 480 -100 480 {}
T {laps_b1} -95 474 0 0 0.15 0.15 {}
B 5 -122.5 497.5 -117.5 502.5 {name=laps_b0 dir=out}
L 4 -120 500 -100 500 {}
T {laps_b0} -95 494 0 0 0.15 0.15 {}
B 5 -122.5 517.5 -117.5 522.5 {name=ovf dir=out}
L 4 -120 520 -100 520 {}
T {ovf} -95 514 0 0 0.15 0.15 {}
B 5 -122.5 537.5 -117.5 542.5 {name=done dir=out}
L 4 -120 540 -100 540 {}
T {done} -95 534 0 0 0.15 0.15 {}
B 5 -122.5 557.5 -117.5 562.5 {name=bit_q dir=out}
L 4 -120 560 -100 560 {}
T {bit_q} -95 554 0 0 0.15 0.15 {}
