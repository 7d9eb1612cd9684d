.subckt akamet vdd vss clk trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 bit_q phase6
+ phase5 phase4 phase3 phase2 phase1 phase0 laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0 laps_b5
+ laps_b4 laps_b3 laps_b2 laps_b1 laps_b0 ovf done
xblocks vdd vdd vdd vdd vss clk trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 bit_q
+ phase6 phase5 phase4 phase3 phase2 phase1 phase0 laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0
+ laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0 ovf done akamet_rails
.ends akamet

* the same macro with one supply pin for each block, for the power split
.subckt akamet_rails vdd_seq vdd_core vdd_tdc vdd_bias vss clk trim9 trim8 trim7 trim6 trim5 trim4
+ trim3 trim2 trim1 trim0 bit_q phase6 phase5 phase4 phase3 phase2 phase1 phase0 laps_a5 laps_a4
+ laps_a3 laps_a2 laps_a1 laps_a0 laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0 ovf done

* sequencer and trim gating
xseq vdd_seq vss clk trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 eq eqb inj start
+ startb tcode9 tcode8 tcode7 tcode6 tcode5 tcode4 tcode3 tcode2 tcode1 tcode0 akamet_seq

* latch, injection array, stop detectors
xcore vdd_core vss eq eqb inj tcode9 tcode8 tcode7 tcode6 tcode5 tcode4 tcode3 tcode2 tcode1 tcode0
+ start startb q qb bit stop akamet_core

* ring tdc and output registers
xtdc vdd_tdc vss clk start stop bit nbias phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0 laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0
+ ovf done bit_q akamet_tdc

* ring bias
xbias vdd_bias vss nbias akamet_bias

.ends akamet_rails
