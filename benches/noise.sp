akamet_core noise: differential thermal noise at equalization

vsup vdd 0 {vdd}
vgnd vss 0 0

* equalized state: eq high, rails collapsed, code zero
veq eq_src 0 {vdd}
veqb eqb_src 0 0
vinj inj_src 0 0
vstart start_src 0 0
vstartb startb_src 0 {vdd}
vcode code_src 0 0 ac 1
xbeq eq eq_src vdd vss sg13g2_buf_2
xbeqb eqb eqb_src vdd vss sg13g2_buf_2
xbinj inj inj_src vdd vss sg13g2_buf_2
xbstart start start_src vdd vss sg13g2_buf_2
xbstartb startb startb_src vdd vss sg13g2_buf_2
xbcode code code_src vdd vss sg13g2_buf_1

xcore vdd vss eq eqb inj code code code code code code code code code code start startb q qb bit stop akamet_core

xlbit bit_load bit vdd vss sg13g2_inv_1
xlstop stop_load stop vdd vss sg13g2_inv_1

.options itl1=500 gminsteps=20
.nodeset v(q)=0.5 v(qb)=0.5

* this is an estimate: ngspice has no periodic noise, so .noise reads the held reset state, whose
* sampled kT/C noise on q - qb is what eq leaves behind when it opens
.control
op
let mid_q = v(q)
echo "mid_v = $&mid_q"
noise v(q, qb) vcode dec 20 1k 100G
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc

.end
