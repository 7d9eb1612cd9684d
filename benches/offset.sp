akamet_core offset: balance code and lsb of one mismatch sample

.param code=512
.param go=1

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

.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8
.save v(q) v(qb) v(bit) v(stop)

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
.endc

.end
