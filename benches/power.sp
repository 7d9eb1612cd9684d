akamet supply power at a 1 MHz event clock, whole circuit on transistors
.include $ROOT/build/akamet.spice
.csparam supply={vdd}
.options method=gear reltol=1e-4 klu

* each block of the macro has its own supply, so that the bench cells stay out of the figure
vdd vdd 0 {vdd}
vseq vdd_seq 0 {vdd}
vcore vdd_core 0 {vdd}
vtdc vdd_tdc 0 {vdd}
vbias vdd_bias 0 {vdd}

* event clock, falling at 0.25 us and every 1 us after
vclk clksrc 0 pulse({vdd} 0 250n 100p 100p 500n 1u)
rclk clksrc clk 1k

* trim bits from kit buffers
vtrim9 trimsrc9 0 dc 0
vtrim8 trimsrc8 0 dc 0
vtrim7 trimsrc7 0 dc 0
vtrim6 trimsrc6 0 dc 0
vtrim5 trimsrc5 0 dc 0
vtrim4 trimsrc4 0 dc 0
vtrim3 trimsrc3 0 dc 0
vtrim2 trimsrc2 0 dc 0
vtrim1 trimsrc1 0 dc 0
vtrim0 trimsrc0 0 dc 0
xtrim9 trim9 trimsrc9 vdd 0 sg13g2_buf_1
xtrim8 trim8 trimsrc8 vdd 0 sg13g2_buf_1
xtrim7 trim7 trimsrc7 vdd 0 sg13g2_buf_1
xtrim6 trim6 trimsrc6 vdd 0 sg13g2_buf_1
xtrim5 trim5 trimsrc5 vdd 0 sg13g2_buf_1
xtrim4 trim4 trimsrc4 vdd 0 sg13g2_buf_1
xtrim3 trim3 trimsrc3 vdd 0 sg13g2_buf_1
xtrim2 trim2 trimsrc2 vdd 0 sg13g2_buf_1
xtrim1 trim1 trimsrc1 vdd 0 sg13g2_buf_1
xtrim0 trim0 trimsrc0 vdd 0 sg13g2_buf_1

xdut vdd_seq vdd_core vdd_tdc vdd_bias 0 clk trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 bit_q
+ phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0 laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0
+ ovf done akamet_rails

* one kit input on every output
xload_bit_q load_bit_q bit_q vdd 0 sg13g2_inv_1
xload_phase6 load_phase6 phase6 vdd 0 sg13g2_inv_1
xload_phase5 load_phase5 phase5 vdd 0 sg13g2_inv_1
xload_phase4 load_phase4 phase4 vdd 0 sg13g2_inv_1
xload_phase3 load_phase3 phase3 vdd 0 sg13g2_inv_1
xload_phase2 load_phase2 phase2 vdd 0 sg13g2_inv_1
xload_phase1 load_phase1 phase1 vdd 0 sg13g2_inv_1
xload_phase0 load_phase0 phase0 vdd 0 sg13g2_inv_1
xload_laps_a5 load_laps_a5 laps_a5 vdd 0 sg13g2_inv_1
xload_laps_a4 load_laps_a4 laps_a4 vdd 0 sg13g2_inv_1
xload_laps_a3 load_laps_a3 laps_a3 vdd 0 sg13g2_inv_1
xload_laps_a2 load_laps_a2 laps_a2 vdd 0 sg13g2_inv_1
xload_laps_a1 load_laps_a1 laps_a1 vdd 0 sg13g2_inv_1
xload_laps_a0 load_laps_a0 laps_a0 vdd 0 sg13g2_inv_1
xload_laps_b5 load_laps_b5 laps_b5 vdd 0 sg13g2_inv_1
xload_laps_b4 load_laps_b4 laps_b4 vdd 0 sg13g2_inv_1
xload_laps_b3 load_laps_b3 laps_b3 vdd 0 sg13g2_inv_1
xload_laps_b2 load_laps_b2 laps_b2 vdd 0 sg13g2_inv_1
xload_laps_b1 load_laps_b1 laps_b1 vdd 0 sg13g2_inv_1
xload_laps_b0 load_laps_b0 laps_b0 vdd 0 sg13g2_inv_1
xload_ovf load_ovf ovf vdd 0 sg13g2_inv_1
xload_done load_done done vdd 0 sg13g2_inv_1

.save v(bit_q) v(done) i(vseq) i(vcore) i(vtdc) i(vbias)

.control
set noinit

* balance by bisection, one event a run, bit read 30 ns after the falling edge.
* steps are held to 1 ns and 2 ns, because 5 ns steps ended runs with a timestep too small.
let lo = 0
let hi = 1023
let decided = 1
while hi - lo gt 4
  let code = floor((lo + hi) / 2)
  let rest = code
  foreach k 0 1 2 3 4 5 6 7 8 9
    let level = (rest - 2 * floor(rest / 2)) * supply
    let rest = floor(rest / 2)
    alter vtrim$k dc = $&level
  end
  tran 5n 280n 0 1n
  let last = length(time) - 1
  if v(done)[last] lt 0.8 * supply
    let const.decided = 0
  end
  if v(bit_q)[last] gt supply / 2
    let const.hi = const.code
  else
    let const.lo = const.code
  end
  destroy all
end

* eight whole periods at the code where the bit turns
let rest = hi
foreach k 0 1 2 3 4 5 6 7 8 9
  let level = (rest - 2 * floor(rest / 2)) * supply
  let rest = floor(rest / 2)
  alter vtrim$k dc = $&level
end
tran 5n 8u 0 2n
let last = length(time) - 1
let span = time[last] - time[0]
let power_uw = 0
foreach block seq core tdc bias
  let charge = integ(i(v$block))
  let power_{$block}_uw = -charge[last] / span * supply * 1e6
  let power_uw = power_uw + power_{$block}_uw
end
let balance_code = const.hi
if const.decided
  print balance_code power_uw power_seq_uw power_core_uw power_tdc_uw power_bias_uw
else
  echo "bisection event without a result"
end
.endc
.end
