akamet_core noise: differential thermal noise at equalization

.param full=0
.csparam supply={vdd}

vsup vdd 0 {vdd}
vgnd vss 0 0

* held at equalization for .noise (eq high, rails collapsed, code zero), then one event
* with the rails still collapsed: eq falls at 1 ns, inj at 2 ns
veq eq_src 0 pulse({vdd} 0 1n 80p 80p 100n 200n)
veqb eqb_src 0 pulse(0 {vdd} 1n 80p 80p 100n 200n)
vinj inj_src 0 pulse(0 {vdd} 2n 80p 80p 100n 200n)
vstart start_src 0 0
vstartb startb_src 0 {vdd}
vcode code_src 0 pulse(0 {vdd*full} 2n 80p 80p 100n 200n) ac 1
xbeq eq eq_src vdd vss sg13g2_buf_2
xbeqb eqb eqb_src vdd vss sg13g2_buf_2
xbinj inj inj_src vdd vss sg13g2_buf_2
xbstart start start_src vdd vss sg13g2_buf_2
xbstartb startb startb_src vdd vss sg13g2_buf_2
xbcode code code_src vdd vss sg13g2_buf_1

xcore vdd vss eq eqb inj code code code code code code code code code code start startb q qb bit stop akamet_core

xlbit bit_load bit vdd vss sg13g2_inv_1
xlstop stop_load stop vdd vss sg13g2_inv_1

* bench-only copy of Cc, to read its value at this corner
vcopy copy_src 0 pulse(0 {vdd} 2n 80p 80p 100n 200n)
xcopy copy_src 0 cap_cmim w=1.14e-6 l=1.14e-6

* the direct iteration runs away on the extracted core at slow and leaves nothing for gmin stepping
* to start from, so gmin stepping goes first
.options itl1=500 gminsteps=20 noopiter
.nodeset v(q)=0.5 v(qb)=0.5

* this is an estimate: ngspice has no periodic noise, so .noise reads the held reset state, whose
* sampled kT/C noise on q - qb is what eq leaves behind when it opens. the integral starts at the
* 1 MHz event rate, because slower noise stays correlated over many events (the spectrum is flat
* below it, so this moves the figure by under 1%). klu must stay off here: it breaks .noise in ngspice.
.control
setplot const
op
let mid_q = v(q)
let const.kelvin = @r.xcopy.r1[temp] + 273.15
echo "mid_v = $&mid_q"
noise v(q, qb) vcode dec 20 1meg 100G
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
setplot const
destroy all

* lsb and the dac swing that makes it, rails collapsed
let levels = vector(2)
let swings = vector(2)
let coupling = 0
let index = 0
while index lt 2
  alterparam full = $&index
  reset
  tran 50p 3.4n 0 50p
  let dv = v(q) - v(qb)
  meas tran level_before find dv at=1.95n
  meas tran level_after find dv at=3.4n
  meas tran dac_before find v(xcore.xarray.dac) at=1.95n
  meas tran dac_after find v(xcore.xarray.dac) at=3.4n
  meas tran charge integ i(vcopy) from=1.9n to=3.4n
  let const.levels[const.index] = level_after - level_before
  let const.swings[const.index] = dac_after - dac_before
  let const.coupling = -charge / const.supply
  destroy $curplot
  let const.index = const.index + 1
end

* the node capacitance that sets the lsb, lsb = Cc x dac swing / C, and its own kT/C
let lsb = (levels[1] - levels[0]) / 1023
let node = coupling * (swings[1] - swings[0]) / (levels[1] - levels[0])
let ktc = sqrt(2 * 1.380649e-23 * kelvin / node)
let lsb_uv = lsb * 1e6
let cc_ff = coupling * 1e15
let node_ff = node * 1e15
let ktc_uv = ktc * 1e6
echo "lsb_uv = $&lsb_uv"
echo "cc_ff = $&cc_ff"
echo "node_ff = $&node_ff"
echo "ktc_uv = $&ktc_uv"
.endc

.end
