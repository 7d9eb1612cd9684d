akamet_core resolve: resolution time against imbalance

.param code=512
.param go=1 test=0

vsup vdd 0 {vdd}
vgnd vss 0 0

* event: eq falls at 2 ns, inj at 3 ns, start at 4.5 ns
veq eq_src 0 pulse({vdd} 0 2n 80p 80p 100n 200n)
veqb eqb_src 0 pulse(0 {vdd} 2n 80p 80p 100n 200n)
vinj inj_src 0 pulse(0 {vdd} 3n 80p 80p 100n 200n)
vstart start_src 0 pulse(0 {vdd*go} 4.5n 80p 80p 100n 200n)
vstartb startb_src 0 pulse({vdd} {vdd*(1-go)} 4.5n 80p 80p 100n 200n)
xbeq eq eq_src vdd vss sg13g2_buf_2
xbeqb eqb eqb_src vdd vss sg13g2_buf_2
xbinj inj inj_src vdd vss sg13g2_buf_2
xbstart start start_src vdd vss sg13g2_buf_2
xbstartb startb startb_src vdd vss sg13g2_buf_2

* trim code, gated by inj as in akamet_seq
vc9 c9 0 pulse(0 {vdd*(floor(code/512))} 3n 80p 80p 100n 200n)
vc8 c8 0 pulse(0 {vdd*(floor(code/256)-2*floor(code/512))} 3n 80p 80p 100n 200n)
vc7 c7 0 pulse(0 {vdd*(floor(code/128)-2*floor(code/256))} 3n 80p 80p 100n 200n)
vc6 c6 0 pulse(0 {vdd*(floor(code/64)-2*floor(code/128))} 3n 80p 80p 100n 200n)
vc5 c5 0 pulse(0 {vdd*(floor(code/32)-2*floor(code/64))} 3n 80p 80p 100n 200n)
vc4 c4 0 pulse(0 {vdd*(floor(code/16)-2*floor(code/32))} 3n 80p 80p 100n 200n)
vc3 c3 0 pulse(0 {vdd*(floor(code/8)-2*floor(code/16))} 3n 80p 80p 100n 200n)
vc2 c2 0 pulse(0 {vdd*(floor(code/4)-2*floor(code/8))} 3n 80p 80p 100n 200n)
vc1 c1 0 pulse(0 {vdd*(floor(code/2)-2*floor(code/4))} 3n 80p 80p 100n 200n)
vc0 c0 0 pulse(0 {vdd*(floor(code/1)-2*floor(code/2))} 3n 80p 80p 100n 200n)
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

* bench-only test step: equal capacitors on q and qb, opposite steps at inj
vtp tp 0 pulse(0 {test} 3n 80p 80p 100n 200n)
vtn tn 0 pulse(0 {-test} 3n 80p 80p 100n 200n)
ctp q tp 2f
ctn qb tn 2f

.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8
.save v(q) v(qb) v(start) v(stop) v(bit)

.control
* loop variables live in the const plot, which every tran plot can read
setplot const
let tend = 16n

* test step in dV(q - qb) at the inj instant, rails held collapsed
alterparam go = 0
alterparam test = 0.5
reset
tran 20p 4.4n 0 20p
let dv = v(q) - v(qb)
meas tran dv_before find dv at=2.95n
meas tran dv_after find dv at=4.4n
set step = "$&dv_after" before = "$&dv_before"
destroy all
let gain = ($step - $before) / 0.5

* balance by bisection on the bit
alterparam go = 1
let low = -1
let high = 1
let count = 0
while count < 16
  let middle = (low + high) / 2
  alterparam test = $&middle
  reset
  tran 20p $&tend 0 20p
  meas tran bit_end find v(bit) at=$&tend
  meas tran stop_end find v(stop) at=$&tend
  set bit_value = "$&bit_end" stop_value = "$&stop_end"
  destroy all
  if $stop_value < 0.6
    echo "error: latch still unresolved at the end of the event"
    quit 1
  end
  if $bit_value > 0.6
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let balance = (low + high) / 2
let balance_uv = balance * gain * 1e6
echo "balance_uv = $&balance_uv"

* t_d at four imbalances
let steps = vector(4)
let steps[0] = 120e-6
let steps[1] = -120e-6
let steps[2] = 16e-3
let steps[3] = -16e-3
let delays = vector(4)
let index = 0
while index < 4
  let setting = balance + steps[index] / gain
  alterparam test = $&setting
  reset
  tran 20p $&tend 0 20p
  meas tran t_start when v(start)=0.6 rise=1
  meas tran t_stop when v(stop)=0.6 rise=1
  set delay = "$&t_stop" begin = "$&t_start"
  destroy all
  let delays[index] = $delay - $begin
  let index = index + 1
end

let td_pos_ps = delays[0] * 1e12
let td_neg_ps = delays[1] * 1e12
let td_gain_ps = (delays[0] + delays[1] - delays[2] - delays[3]) / 2 * 1e12
let td_skew_ps = td_pos_ps - td_neg_ps
let tau_ps = td_gain_ps / ln(16e-3 / 120e-6)
let td_skew_tau = td_skew_ps / tau_ps
let test_gain = gain
echo "td_gain_ps = $&td_gain_ps"
echo "td_pos_ps = $&td_pos_ps"
echo "td_neg_ps = $&td_neg_ps"
echo "td_skew_ps = $&td_skew_ps"
echo "tau_ps = $&tau_ps"
echo "td_skew_tau = $&td_skew_tau"
let polarity_skew_tau = abs(td_skew_tau)
echo "polarity_skew_tau = $&polarity_skew_tau"
let td_16mv_ps = delays[2] * 1e12
echo "td_16mv_ps = $&td_16mv_ps"
.endc

.end
