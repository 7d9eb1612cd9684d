akamet_core mim: injection steps of one MIM-mismatch sample, rails held collapsed

.param code=512
.param go=0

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

.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9
.save v(q) v(qb)

* in a linear network every step of a carry class is the same whatever the bits above it, also under
* mismatch, so one pair of codes for each class near mid-scale gives all 1023 steps. classes 5 to 8,
* where mismatch is largest, are repeated at other upper bits to check that this holds
.control
setplot new
set samples = $curplot
compose code values 0 1023 511 512 513 514 515 516 519 520 527 528 543 544 575 576 639 640 767 768 31 32 991 992 63 64 959 960 127 128 895 896 255 256
let before = vector(length(code))
let after = vector(length(code))
setscale code

setplot const
let index = 0
let count = length({$samples}.code)
while index < count
  let value = {$samples}.code[index]
  alterparam code = $&value
  reset
  tran 20p 4.4n 0 20p
  let dv = v(q) - v(qb)
  meas tran sample_before find dv at=2.95n
  meas tran sample_after find dv at=4.4n
  let {$samples}.before[index] = sample_before
  let {$samples}.after[index] = sample_after
  destroy $curplot
  let index = index + 1
end

setplot $samples
set numdgt = 12
wrdata mim_samples.txt before after
.endc

.end
