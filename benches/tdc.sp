akamet_tdc: fine step, range, restart, carry sweep into lap 8, reference tracking
.param edge=80p runa=1 runb=0 inj=0
.param low0=45n gap=100n lowr=6n sa=0.65n sb=0.4n
.param s0=10n delta=50p lowb=20n gapb=40n count=10
.csparam low0={low0}
.csparam gap={gap}
.csparam lowr={lowr}
.csparam gapb={gapb}
.csparam count={count}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
xbias vdd 0 nbias akamet_bias
xtdc vdd 0 clk start stop bit nbias
+ phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0
+ laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0 ovf done bit_q akamet_tdc

* copy of the nbias leg, drain near the diode level, and a tenth of it added into the diode
xcopy copy xbias.mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
vcopy copy 0 0.4
iinj 0 nbias {inj}

* first run: an overflow event, then restarts stopped at sb, sa and sb
vclk0 clk_a vdd pulse(0 {-vdd*runa} 1n {edge} {edge} {low0} 1)
vclk1 clk_b clk_a pulse(0 {-vdd*runa} {1n+low0+gap} {edge} {edge} {lowr} {lowr+gap})
vstart0 start_a 0 pulse(0 {vdd*runa} 1.5n {edge} {edge} {low0-0.3n} 1)
vstart1 start_b start_a pulse(0 {vdd*runa} {1.5n+low0+gap} {edge} {edge} {lowr-0.3n} {lowr+gap})
vstop0 stop_a 0 pwl(0 0
+ {1.5n+low0+gap+sb} 0 {1.5n+low0+gap+sb+edge} {vdd*runa}
+ {1n+low0+gap+lowr} {vdd*runa} {1n+low0+gap+lowr+edge} 0
+ {1.5n+low0+2*gap+lowr+sa} 0 {1.5n+low0+2*gap+lowr+sa+edge} {vdd*runa}
+ {1n+low0+2*gap+2*lowr} {vdd*runa} {1n+low0+2*gap+2*lowr+edge} 0
+ {1.5n+low0+3*gap+2*lowr+sb} 0 {1.5n+low0+3*gap+2*lowr+sb+edge} {vdd*runa}
+ {1n+low0+3*gap+3*lowr} {vdd*runa} {1n+low0+3*gap+3*lowr+edge} 0)

* second run: stop stepped by delta from event to event across the four-stage carry into lap 8
vclk2 clk_src clk_b pulse(0 {-vdd*runb} 1n {edge} {edge} {lowb} {lowb+gapb})
vstart2 start_src start_b pulse(0 {vdd*runb} 1.5n {edge} {edge} {lowb-0.3n} {lowb+gapb})
vstop2 stop_src stop_a pulse(0 {vdd*runb} {1.5n+s0} {edge} {edge} {lowb-0.5n-s0} {lowb+gapb+delta})
rclk clk_src clk 1k
rstart start_src start 1k
rstop stop_src stop 1k
vbit bit_src 0 pulse(0 {vdd} 5n {edge} {edge} {low0} {2*(low0+gap)})
rbit bit_src bit 1k

* next stage: one gate on every output
xl0 n_phase6 phase6 vdd 0 sg13g2_inv_1
xl1 n_phase5 phase5 vdd 0 sg13g2_inv_1
xl2 n_phase4 phase4 vdd 0 sg13g2_inv_1
xl3 n_phase3 phase3 vdd 0 sg13g2_inv_1
xl4 n_phase2 phase2 vdd 0 sg13g2_inv_1
xl5 n_phase1 phase1 vdd 0 sg13g2_inv_1
xl6 n_phase0 phase0 vdd 0 sg13g2_inv_1
xl7 n_laps_a5 laps_a5 vdd 0 sg13g2_inv_1
xl8 n_laps_a4 laps_a4 vdd 0 sg13g2_inv_1
xl9 n_laps_a3 laps_a3 vdd 0 sg13g2_inv_1
xl10 n_laps_a2 laps_a2 vdd 0 sg13g2_inv_1
xl11 n_laps_a1 laps_a1 vdd 0 sg13g2_inv_1
xl12 n_laps_a0 laps_a0 vdd 0 sg13g2_inv_1
xl13 n_laps_b5 laps_b5 vdd 0 sg13g2_inv_1
xl14 n_laps_b4 laps_b4 vdd 0 sg13g2_inv_1
xl15 n_laps_b3 laps_b3 vdd 0 sg13g2_inv_1
xl16 n_laps_b2 laps_b2 vdd 0 sg13g2_inv_1
xl17 n_laps_b1 laps_b1 vdd 0 sg13g2_inv_1
xl18 n_laps_b0 laps_b0 vdd 0 sg13g2_inv_1
xl19 n_ovf ovf vdd 0 sg13g2_inv_1
xl20 n_done done vdd 0 sg13g2_inv_1
xl21 n_bit_q bit_q vdd 0 sg13g2_inv_1

.options method=gear reltol=1e-3 trtol=1
.save v(clk) v(start) v(stop) v(ovf) v(xtdc.n0) v(xtdc.n6) v(xtdc.sw_p) i(vcopy)
+ v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
+ v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
+ v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(done) v(bit_q)
+ v(xtdc.n1) v(xtdc.n2) v(xtdc.n3) v(xtdc.n4) v(xtdc.n5) v(xtdc.load)
+ v(xtdc.a0) v(xtdc.a1) v(xtdc.a2) v(xtdc.a3) v(xtdc.a4) v(xtdc.a5)
+ v(xtdc.b0) v(xtdc.b1) v(xtdc.b2) v(xtdc.b3) v(xtdc.b4) v(xtdc.b5)

.control
* first run
let stop_a = 1n + low0 + 3 * gap + 3 * lowr + 2n
tran 0.1n $&stop_a 0 0.5n
meas tran start0 when v(start)=$&half rise=1
meas tran lap1 when v(xtdc.n0)=$&half fall=1
meas tran lap2 when v(xtdc.n0)=$&half fall=2
meas tran lap3 when v(xtdc.n0)=$&half fall=3
meas tran lap11 when v(xtdc.n0)=$&half fall=11
meas tran lap5 when v(xtdc.n0)=$&half fall=5
meas tran lap7 when v(xtdc.n0)=$&half fall=7
meas tran lap9 when v(xtdc.n0)=$&half fall=9
meas tran lap16 when v(xtdc.n0)=$&half fall=16
meas tran lap17 when v(xtdc.n0)=$&half fall=17
meas tran lap25 when v(xtdc.n0)=$&half fall=25
meas tran edge112 when v(xtdc.n6)=$&half rise=8
meas tran overflow when v(done)=$&half rise=1
meas tran stop1 when v(stop)=$&half rise=1
meas tran hold1 when v(xtdc.sw_p)=$&half rise=2
meas tran leg avg i(vcopy) from=0.2n to=0.9n
let fine_step_ps = (lap25 - lap5) / 20 / 14 * 1e12
let range_ns = (overflow - start0) * 1e9
let step_lap1_ps = (lap2 - lap1) / 14 * 1e12
let step_lap16_ps = (lap17 - lap16) / 14 * 1e12
let step_settle_pct = (step_lap1_ps / step_lap16_ps - 1) * 100
print fine_step_ps range_ns step_lap1_ps step_lap16_ps step_settle_pct

* place the sweep: the stop reaches the ring one hold delay later, and a takes its eighth edge at edge112
let step_local = (lap9 - lap7) / 28
let hold_delay = hold1 - stop1
let sweep_s0 = edge112 - start0 + (106.5 - 112) * step_local - hold_delay
let sweep_low = sweep_s0 + count * step_local + 6n
let stop_b = 1n + count * (sweep_low + gapb) - gapb / 2
let period_a = (lap11 - lap3) / 8
let reference_inj = leg / 10
let stop_c = lap11 + 0.5n
print step_local hold_delay sweep_s0 reference_inj
set keep_s0 = "$&sweep_s0"
set keep_delta = "$&step_local"
set keep_low = "$&sweep_low"
set keep_stop_b = "$&stop_b"
set keep_period = "$&period_a"
set keep_inj = "$&reference_inj"
set keep_stop_c = "$&stop_c"
linearize v(clk) v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
+ v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
+ v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(ovf) v(done) v(bit_q)
wrdata tdc_events.dat v(clk) v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
+ v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
+ v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(ovf) v(done) v(bit_q)

* second run
alterparam runa=0
alterparam runb=1
alterparam s0=$keep_s0
alterparam delta=$keep_delta
alterparam lowb=$keep_low
reset
tran 0.1n $keep_stop_b 0 0.5n
wrdata tdc_waves.dat v(clk) v(xtdc.sw_p) v(xtdc.load)
+ v(xtdc.n0) v(xtdc.n1) v(xtdc.n2) v(xtdc.n3) v(xtdc.n4) v(xtdc.n5) v(xtdc.n6)
+ v(xtdc.a0) v(xtdc.a1) v(xtdc.a2) v(xtdc.a3) v(xtdc.a4) v(xtdc.a5)
+ v(xtdc.b0) v(xtdc.b1) v(xtdc.b2) v(xtdc.b3) v(xtdc.b4) v(xtdc.b5)
linearize v(clk) v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
+ v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
+ v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(ovf) v(done) v(bit_q)
wrdata tdc_sweep.dat v(clk) v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
+ v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
+ v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(ovf) v(done) v(bit_q)

* third run: the start of the first event again, a tenth more current into the nbias diode
alterparam runa=1
alterparam runb=0
alterparam inj=$keep_inj
reset
tran 0.1n $keep_stop_c 0 0.5n
meas tran ref3 when v(xtdc.n0)=$&half fall=3
meas tran ref11 when v(xtdc.n0)=$&half fall=11
let ref_step_change_pct = ((ref11 - ref3) / 8 / $keep_period - 1) * 100
print ref_step_change_pct
.endc
.end
