akamet_tdc: fine step, range, restart and lap boundaries
.param s0=0.55n delta=8p probe=1 count=11
.param tfirst=40n window=7.5n low=5n edge=80p sa=0.65n sb=0.4n
.csparam count={count}
.csparam window={window}
.csparam tfirst={tfirst}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias akamet_bias
xtdc vdd 0 clk start stop bit nbias pbias
+ phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0
+ laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0 ovf done bit_q akamet_tdc

* event 0 runs to overflow, later events repeat every window
vclk0 clk_a vdd pulse(0 {-vdd} 1n {edge} {edge} 36.5n 1)
vclk1 clk_src clk_a pulse(0 {-vdd} {tfirst+1n} {edge} {edge} {low} {window})
rclk clk_src clk 1k
vstart0 start_a 0 pulse(0 {vdd} 1.5n {edge} {edge} 36.2n 1)
vstart1 start_src start_a pulse(0 {vdd} {tfirst+1.5n} {edge} {edge} {low-0.3n} {window})
rstart start_src start 1k

* events 1 to 3 stop at sb, sa, sb; then the sweep steps stop by delta
vstop0 stop_a 0 pwl(0 0
+ {tfirst+1.5n+sb} 0 {tfirst+1.5n+sb+edge} {vdd} {tfirst+1n+low} {vdd} {tfirst+1n+low+edge} 0
+ {tfirst+window+1.5n+sa} 0 {tfirst+window+1.5n+sa+edge} {vdd}
+ {tfirst+window+1n+low} {vdd} {tfirst+window+1n+low+edge} 0
+ {tfirst+2*window+1.5n+sb} 0 {tfirst+2*window+1.5n+sb+edge} {vdd}
+ {tfirst+2*window+1n+low} {vdd} {tfirst+2*window+1n+low+edge} 0)
vstop1 stop_b stop_a pulse(0 {vdd} {tfirst+3*window+1.5n+s0} {edge} {edge} {low-0.5n-s0} {window+delta})
vprobe stop_src stop_b pulse(0 {probe*vdd} 3n {edge} {edge} 1n 1)
rstop stop_src stop 1k
vbit bit_src 0 pulse(0 {vdd} {tfirst} {edge} {edge} {window-edge} {2*window})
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
.save v(clk) v(start) v(stop) v(xtdc.n0) v(xtdc.n1) v(xtdc.n2) v(xtdc.n3) v(xtdc.n4) v(xtdc.n5) v(xtdc.n6) v(xtdc.load)
+ v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
+ v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
+ v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(ovf) v(done) v(bit_q)

.control
* probe run: ring edges counted up to the register load place the sweep at this corner
* the registers read about one step below the edge count, so aim at 28.5 edges (counter a's second edge)
tran 0.25n 6n 0 20p
meas tran probe_start when v(start)=$&half rise=1
meas tran probe_stop when v(stop)=$&half rise=1
meas tran probe_r1 when v(xtdc.n0)=$&half rise=1
meas tran probe_r2 when v(xtdc.n0)=$&half rise=2
let probe_step = (probe_r2 - probe_r1) / 14
meas tran probe_load when v(xtdc.load)=$&half rise=1
let points = length(time)
let loaded = time[1,points-1] lt probe_load
let edges = 0
foreach node n0 n1 n2 n3 n4 n5 n6
  let high = v(xtdc.$node) gt $&half
  let edges = edges + mean(abs(high[1,points-1] - high[0,points-2]) * loaded) * (points - 1)
end
let center = probe_stop - probe_start - (edges - 28.5) * probe_step
let sweep_delta = probe_step / 5
let sweep_s0 = center - sweep_delta * (count - 1) / 2
print edges probe_step center
alterparam probe=0
alterparam s0=$&sweep_s0
alterparam delta=$&sweep_delta
reset

let stop_time = tfirst + 3 * window + count * window
tran 0.25n $&stop_time 0 100p

* running ring: 20 periods of the first event
meas tran ring_a when v(xtdc.n0)=$&half rise=5
meas tran ring_b when v(xtdc.n0)=$&half rise=25
let fine_step_ps = (ring_b - ring_a) / 20 / 14 * 1e12
meas tran range_start when v(start)=$&half rise=1
meas tran range_end when v(ovf)=$&half rise=1
let range_ns = (range_end - range_start) * 1e9
print fine_step_ps range_ns

linearize v(clk) v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
+ v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
+ v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(ovf) v(done) v(bit_q)
wrdata tdc_registers.dat v(clk) v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
+ v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
+ v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(ovf) v(done) v(bit_q)
.endc
.end
