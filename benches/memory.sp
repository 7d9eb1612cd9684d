akamet_core memory: imbalance that one event leaves in the next, driven by akamet_seq at 1 MHz

.param first=0 second=512 test=0 step_at=1.02u
.csparam supply={vdd}

vsup vdd 0 {vdd}
vgnd vss 0 0

* event clock through 1 kohm, falling at 20 ns and at 1.02 us
vclk clk_src 0 pulse({vdd} 0 20n 100p 100p 500n 1u)
rclk clk_src clk 1k

* trim bits from kit buffers: low for the operating point, which failed at slow with code 1023,
* then the first event's code from 5 ns and the second's from 800 ns, while clk is high
vtrim9 trim_src9 0 pwl(0 0 5n 0 5.1n {vdd*floor(first/512)} 800n {vdd*floor(first/512)} 800.1n {vdd*floor(second/512)})
vtrim8 trim_src8 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/256)-2*floor(first/512))} 800n {vdd*(floor(first/256)-2*floor(first/512))} 800.1n {vdd*(floor(second/256)-2*floor(second/512))})
vtrim7 trim_src7 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/128)-2*floor(first/256))} 800n {vdd*(floor(first/128)-2*floor(first/256))} 800.1n {vdd*(floor(second/128)-2*floor(second/256))})
vtrim6 trim_src6 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/64)-2*floor(first/128))} 800n {vdd*(floor(first/64)-2*floor(first/128))} 800.1n {vdd*(floor(second/64)-2*floor(second/128))})
vtrim5 trim_src5 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/32)-2*floor(first/64))} 800n {vdd*(floor(first/32)-2*floor(first/64))} 800.1n {vdd*(floor(second/32)-2*floor(second/64))})
vtrim4 trim_src4 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/16)-2*floor(first/32))} 800n {vdd*(floor(first/16)-2*floor(first/32))} 800.1n {vdd*(floor(second/16)-2*floor(second/32))})
vtrim3 trim_src3 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/8)-2*floor(first/16))} 800n {vdd*(floor(first/8)-2*floor(first/16))} 800.1n {vdd*(floor(second/8)-2*floor(second/16))})
vtrim2 trim_src2 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/4)-2*floor(first/8))} 800n {vdd*(floor(first/4)-2*floor(first/8))} 800.1n {vdd*(floor(second/4)-2*floor(second/8))})
vtrim1 trim_src1 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/2)-2*floor(first/4))} 800n {vdd*(floor(first/2)-2*floor(first/4))} 800.1n {vdd*(floor(second/2)-2*floor(second/4))})
vtrim0 trim_src0 0 pwl(0 0 5n 0 5.1n {vdd*(floor(first/1)-2*floor(first/2))} 800n {vdd*(floor(first/1)-2*floor(first/2))} 800.1n {vdd*(floor(second/1)-2*floor(second/2))})
xtrim9 trim9 trim_src9 vdd vss sg13g2_buf_1
xtrim8 trim8 trim_src8 vdd vss sg13g2_buf_1
xtrim7 trim7 trim_src7 vdd vss sg13g2_buf_1
xtrim6 trim6 trim_src6 vdd vss sg13g2_buf_1
xtrim5 trim5 trim_src5 vdd vss sg13g2_buf_1
xtrim4 trim4 trim_src4 vdd vss sg13g2_buf_1
xtrim3 trim3 trim_src3 vdd vss sg13g2_buf_1
xtrim2 trim2 trim_src2 vdd vss sg13g2_buf_1
xtrim1 trim1 trim_src1 vdd vss sg13g2_buf_1
xtrim0 trim0 trim_src0 vdd vss sg13g2_buf_1

xseq vdd vss clk trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 eq eqb inj start startb
+ tcode9 tcode8 tcode7 tcode6 tcode5 tcode4 tcode3 tcode2 tcode1 tcode0 akamet_seq
xcore vdd vss eq eqb inj tcode9 tcode8 tcode7 tcode6 tcode5 tcode4 tcode3 tcode2 tcode1 tcode0 start startb q qb bit stop akamet_core

* next stage
xlbit bit_load bit vdd vss sg13g2_inv_1
xlstop stop_load stop vdd vss sg13g2_inv_1

* bench-only test step in the second event: equal capacitors on q and qb, opposite steps at inj
vtp tp 0 pulse(0 {test} {step_at} 80p 80p 1u 2u)
vtn tn 0 pulse(0 {-test} {step_at} 80p 80p 1u 2u)
ctp q tp 0.05f
ctn qb tn 0.05f

* trtol 1: with the default of 7, step errors in the early regeneration reached several uV at the
* input, and the bit near balance was not monotonic in the test step
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 trtol=1
.save v(q) v(qb) v(bit) v(stop) v(inj) v(start) v(xcore.xlatch.mid)

* near balance q - qb grows linearly with the imbalance for the first few tau after start, and its
* zero there is where the bit turns, while a run costs about half a minute. so six runs replace a
* bisection: two at code 512 find the balance code, then at that code two runs after a zero (the
* second with a 4 uV test step) give the balance and the slope, and two after a one give its balance.
* the shift is read from runs within about a uV of balance: a run 7 uV off read 1.1 uV short at slow
.control
setplot const
let tend = 1.045e-6
let half = supply / 2
let delays = vector(8)
let delays[0] = 0.5e-9
let delays[1] = 0.75e-9
let delays[2] = 1e-9
let delays[3] = 1.25e-9
let delays[4] = 1.5e-9
let delays[5] = 2e-9
let delays[6] = 2.5e-9
let delays[7] = 3e-9
let linear_limit = 0.01

* runs: code 512 twice, then after a zero at balance, after a zero 4 uV above, after a one twice
let firsts = vector(6) * 0
let firsts[4] = 1023
let firsts[5] = 1023
let codes = vector(6) * 0 + 512
let tests = vector(6) * 0
let tests[1] = -0.05
let inputs = vector(6) * 0
let bits = vector(6) * 0
let resolved = vector(6) * 0
let jumps = vector(6) * 0
let mids = vector(6) * 0
let traces = vector(48) * 0
let inj_time = 0

let run = 0
while run lt 6
  let first_code = firsts[run]
  let second_code = codes[run]
  let test_level = tests[run]
  alterparam first = $&first_code
  alterparam second = $&second_code
  alterparam test = $&test_level
  if run gt 0
    let step_time = inj_time + 1e-6
    alterparam step_at = $&step_time
  end
  reset
  tran 100p $&tend 0 2n

  let split_trace = v(q) - v(qb)
  meas tran inj_first when v(inj)=$&half rise=1
  meas tran start_first when v(start)=$&half rise=1
  meas tran start_second when v(start)=$&half rise=2
  let read_inj = inj_first - 100e-12
  let read_start = start_first - 100e-12
  let read_second = start_second - 100e-12
  meas tran level_inj find split_trace at=$&read_inj
  meas tran level_start find split_trace at=$&read_start
  meas tran level_second find split_trace at=$&read_second
  meas tran mid_reset find v(xcore.xlatch.mid) at=1.0195e-6
  meas tran bit_end find v(bit) at=$&tend
  meas tran stop_end find v(stop) at=$&tend
  let const.inj_time = inj_first
  let const.inputs[const.run] = level_second
  let const.jumps[const.run] = level_start - level_inj
  let const.mids[const.run] = mid_reset
  let const.bits[const.run] = bit_end gt const.half
  let const.resolved[const.run] = stop_end gt const.half
  let index = 0
  while index lt 8
    let observe = start_second + const.delays[index]
    meas tran trace find split_trace at=$&observe
    let const.traces[8 * const.run + index] = trace
    let index = index + 1
  end
  destroy all

  * after the runs at code 512: test gain, early slope and the balance code
  if run eq 1
    let gain = (inputs[1] - inputs[0]) / tests[1]
    let early_slope = (traces[8] - traces[0]) / (inputs[1] - inputs[0])
    let lsb_guess = -jumps[0] / 512
    let imbalance = traces[0] / early_slope
    let balance_guess = 512 - imbalance / lsb_guess
    let code = floor(balance_guess + 0.5)
    if code lt 1 or code gt 1022
      echo "error: balance outside the injection span"
      quit 1
    end
    let centre = -(imbalance + (code - 512) * lsb_guess) / gain
    let codes[2] = code
    let codes[3] = code
    let codes[4] = code
    let codes[5] = code
    let tests[2] = centre
    let tests[3] = centre + 4e-6 / gain
    let tests[4] = centre
  end

  * after the first run after a one: its balance from the slope 1 ns after start
  if run eq 4
    let middle_slope = (traces[26] - traces[18]) / (inputs[3] - inputs[2])
    let tests[5] = centre - traces[34] / middle_slope / gain
  end
  let run = run + 1
end

* latest delay at which the runs at balance are still linear
let chosen = -1
let index = 0
while index lt 8
  if abs(traces[16 + index]) lt linear_limit and abs(traces[24 + index]) lt linear_limit
    if abs(traces[40 + index]) lt linear_limit
      let chosen = index
    end
  end
  let index = index + 1
end
if chosen lt 0
  echo "error: no delay after start keeps the latch linear"
  quit 1
end

* imbalances at the test step of run 2 (centre), after a zero and after a one
let slope = (traces[24 + chosen] - traces[16 + chosen]) / (inputs[3] - inputs[2])
let after_zero = traces[16 + chosen] / slope
let after_one = traces[40 + chosen] / slope - (inputs[5] - inputs[4])

* every run whose imbalance is clear of a 1 uV band must resolve, and to its sign. runs nearer
* balance may still be metastable at the end, which the traces do not need
let offsets = vector(6) * 0
let offsets[0] = traces[0] / early_slope
let offsets[1] = traces[8] / early_slope
let offsets[2] = after_zero
let offsets[3] = after_zero + (inputs[3] - inputs[2])
let offsets[4] = after_one
let offsets[5] = after_one + (inputs[5] - inputs[4])
let run = 0
while run lt 6
  if abs(offsets[run]) gt 1e-6
    if resolved[run] eq 0
      echo "error: a run clear of balance is still unresolved at the end"
      quit 1
    end
    if bits[run] ne (offsets[run] gt 0)
      echo "error: a run resolved against the sign of its imbalance"
      quit 1
    end
  end
  let run = run + 1
end

* spread of the shift over the delays up to the chosen one, a measure of the numerical error
let lowest = 1
let highest = -1
let index = 0
while index le chosen
  let local_slope = (traces[24 + index] - traces[16 + index]) / (inputs[3] - inputs[2])
  let local = (traces[40 + index] - traces[16 + index]) / local_slope - (inputs[5] - inputs[4])
  if local lt lowest
    let lowest = local
  end
  if local gt highest
    let highest = local
  end
  let index = index + 1
end

let lsb = (jumps[4] - jumps[0]) / 1023
let memory_uv = (after_one - after_zero) * 1e6
let memory_spread_uv = (highest - lowest) * 1e6
let balance_zero_code = codes[2] - after_zero / lsb
let balance_one_code = codes[2] - after_one / lsb
let mid_zero_v = mids[2]
let mid_one_v = mids[4]
let observe_ps = delays[chosen] * 1e12
let lsb_uv = lsb * 1e6
let test_gain = gain
echo "test_gain = $&test_gain"
echo "lsb_uv = $&lsb_uv"
echo "observe_ps = $&observe_ps"
echo "mid_zero_v = $&mid_zero_v"
echo "mid_one_v = $&mid_one_v"
echo "balance_zero_code = $&balance_zero_code"
echo "balance_one_code = $&balance_one_code"
echo "memory_uv = $&memory_uv"
echo "memory_spread_uv = $&memory_spread_uv"
.endc

.end
