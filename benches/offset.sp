akamet_core offset: balance code and lsb of one mismatch sample

.param code=512
.param go=1 test=0

vsup vdd 0 {vdd}
vgnd vss 0 0

* event: eq falls at 1 ns, inj at 2 ns, start at 3.5 ns
veq eq_src 0 pulse({vdd} 0 1n 80p 80p 100n 200n)
veqb eqb_src 0 pulse(0 {vdd} 1n 80p 80p 100n 200n)
vinj inj_src 0 pulse(0 {vdd} 2n 80p 80p 100n 200n)
vstart start_src 0 pulse(0 {vdd*go} 3.5n 80p 80p 100n 200n)
vstartb startb_src 0 pulse({vdd} {vdd*(1-go)} 3.5n 80p 80p 100n 200n)
xbeq eq eq_src vdd vss sg13g2_buf_2
xbeqb eqb eqb_src vdd vss sg13g2_buf_2
xbinj inj inj_src vdd vss sg13g2_buf_2
xbstart start start_src vdd vss sg13g2_buf_2
xbstartb startb startb_src vdd vss sg13g2_buf_2

* trim code, gated by inj as in akamet_seq
vc9 c9 0 pulse(0 {vdd*(floor(code/512))} 2n 80p 80p 100n 200n)
vc8 c8 0 pulse(0 {vdd*(floor(code/256)-2*floor(code/512))} 2n 80p 80p 100n 200n)
vc7 c7 0 pulse(0 {vdd*(floor(code/128)-2*floor(code/256))} 2n 80p 80p 100n 200n)
vc6 c6 0 pulse(0 {vdd*(floor(code/64)-2*floor(code/128))} 2n 80p 80p 100n 200n)
vc5 c5 0 pulse(0 {vdd*(floor(code/32)-2*floor(code/64))} 2n 80p 80p 100n 200n)
vc4 c4 0 pulse(0 {vdd*(floor(code/16)-2*floor(code/32))} 2n 80p 80p 100n 200n)
vc3 c3 0 pulse(0 {vdd*(floor(code/8)-2*floor(code/16))} 2n 80p 80p 100n 200n)
vc2 c2 0 pulse(0 {vdd*(floor(code/4)-2*floor(code/8))} 2n 80p 80p 100n 200n)
vc1 c1 0 pulse(0 {vdd*(floor(code/2)-2*floor(code/4))} 2n 80p 80p 100n 200n)
vc0 c0 0 pulse(0 {vdd*(floor(code/1)-2*floor(code/2))} 2n 80p 80p 100n 200n)
xb9 t9 c9 vdd vss sg13g2_buf_1
xb8 t8 c8 vdd vss sg13g2_buf_1
xb7 t7 c7 vdd vss sg13g2_buf_1
xb6 t6 c6 vdd vss sg13g2_buf_1
xb5 t5 c5 vdd vss sg13g2_buf_1
xb4 t4 c4 vdd vss sg13g2_buf_1
xb3 t3 c3 vdd vss sg13g2_buf_1
xb2 t2 c2 vdd vss sg13g2_buf_1
xb1 t1 c1 vdd vss sg13g2_buf_1
xb0 t0 c0 vdd vss sg13g2_buf_1

xcore vdd vss eq eqb inj t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 start startb q qb bit stop akamet_core

* next stage
xlbit bit_load bit vdd vss sg13g2_inv_1
xlstop stop_load stop vdd vss sg13g2_inv_1

* bench-only test step: equal capacitors on q and qb, opposite steps at inj.
* 0.05 fF moves the lsb by 0.1%, so the offset figure stays as it was
vtp tp 0 pulse(0 {test} 2n 80p 80p 100n 200n)
vtn tn 0 pulse(0 {-test} 2n 80p 80p 100n 200n)
ctp q tp 0.05f
ctn qb tn 0.05f

.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8
.save v(q) v(qb) v(bit) v(stop) v(start)

.control
setplot const

* lsb of this sample, rails held collapsed
alterparam go = 0
alterparam code = 0
reset
tran 50p 3.4n 0 50p
let dv = v(q) - v(qb)
meas tran low_before find dv at=1.95n
meas tran low_after find dv at=3.4n
set bottom = "$&low_after" bottom_before = "$&low_before"
destroy all
alterparam code = 1023
reset
tran 50p 3.4n 0 50p
let dv = v(q) - v(qb)
meas tran high_before find dv at=1.95n
meas tran high_after find dv at=3.4n
set top = "$&high_after" top_before = "$&high_before"
destroy all
let lsb = (($top - $top_before) - ($bottom - $bottom_before)) / 1023

* balance code by bisection on the bit, full events
alterparam go = 1
let low = 0
let high = 1023
while high - low > 1
  let middle = floor((low + high) / 2)
  alterparam code = $&middle
  reset
  tran 50p 8n 0 50p
  meas tran bit_end find v(bit) at=8n
  meas tran stop_end find v(stop) at=8n
  let split_trace = v(q) - v(qb)
  meas tran split find split_trace at=8n
  set bit_value = "$&bit_end" stop_value = "$&stop_end" split_value = "$&split"
  destroy all

  * a latch still unresolved here sits within microvolts of balance, and its sign decides
  if $stop_value < 0.6
    if $split_value > 0
      let bit_high = 1
    else
      let bit_high = 0
    end
  else
    let bit_high = 0
    if $bit_value > 0.6
      let bit_high = 1
    end
  end
  if bit_high
    let high = middle
  else
    let low = middle
  end
end

if low = 0 or high = 1023
  echo "error: balance outside the injection span"
  quit 1
end

* codes at or below low read zero, so balance lies half a code above low
let offset_mv = (low + 0.5 - 512) * lsb * 1e3
let lsb_uv = lsb * 1e6
let balance_code = low + 0.5
echo "offset_mv = $&offset_mv"
echo "lsb_uv = $&lsb_uv"
echo "balance_code = $&balance_code"

* polarity: t_d of ones and zeros at 120 and 300 uV either side of the midpoint of low and
* high, set by the test step at code low so that no carry lies between the probes
alterparam go = 0
alterparam code = 0
alterparam test = 0.1
reset
tran 50p 3.4n 0 50p
let dv = v(q) - v(qb)
meas tran test_after find dv at=3.4n
set test_level = "$&test_after"
destroy all
let gain = ($test_level - $bottom) / 0.1

alterparam go = 1
alterparam code = $&low
let distances = vector(4)
let distances[0] = 120e-6
let distances[1] = -120e-6
let distances[2] = 300e-6
let distances[3] = -300e-6
let delays = vector(4)
let index = 0
while index < 4
  let setting = (0.5 * lsb + distances[index]) / gain
  alterparam test = $&setting
  reset
  tran 20p 8n 0 20p
  meas tran t_start when v(start)=0.6 rise=1
  meas tran t_stop when v(stop)=0.6 rise=1
  meas tran bit_end find v(bit) at=8n
  set delay = "$&t_stop" begin = "$&t_start" bit_value = "$&bit_end"
  destroy all
  if distances[index] gt 0 and $bit_value lt 0.6
    echo "error: a polarity probe above balance read zero"
    quit 1
  end
  if distances[index] lt 0 and $bit_value gt 0.6
    echo "error: a polarity probe below balance read one"
    quit 1
  end
  let delays[index] = $delay - $begin
  let index = index + 1
end

* the midpoint misses balance by e (miss), which skews each pair by tau ln((d + e) / (d - e));
* e, tau and the skew follow from both pairs under t_d = tau ln(Kf / dVi)
let near = 120e-6
let far = 300e-6
let miss = 0
let correction = 1
let count = 0
while count < 20
  let tau = (delays[0] - delays[2] + delays[1] - delays[3]) / (ln((far + miss) / (near + miss)) + ln((far - miss) / (near - miss)))
  let near_skew = delays[0] - delays[1] + tau * ln((near + miss) / (near - miss))
  let far_skew = delays[2] - delays[3] + tau * ln((far + miss) / (far - miss))
  let correction = (far_skew - near_skew) / (2 * tau * (1 / near - 1 / far))
  let miss = miss + correction
  if abs(miss) gt 0.8 * near
    echo "error: the midpoint of low and high lies far from balance"
    quit 1
  end
  let count = count + 1
end
if abs(correction) gt 1e-9
  echo "error: balance of the polarity probes did not converge"
  quit 1
end

let test_gain = gain
let td_one_ps = delays[0] * 1e12
let td_zero_ps = delays[1] * 1e12
let tau_ps = tau * 1e12
let midpoint_error_uv = miss * 1e6
let td_skew_ps = near_skew * 1e12
let td_skew_tau = near_skew / tau
let polarity_skew_tau = abs(td_skew_tau)
echo "test_gain = $&test_gain"
echo "td_one_ps = $&td_one_ps"
echo "td_zero_ps = $&td_zero_ps"
echo "tau_ps = $&tau_ps"
echo "midpoint_error_uv = $&midpoint_error_uv"
echo "td_skew_ps = $&td_skew_ps"
echo "td_skew_tau = $&td_skew_tau"
echo "polarity_skew_tau = $&polarity_skew_tau"
.endc

.end
