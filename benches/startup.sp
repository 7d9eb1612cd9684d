akamet_bias: start-up after a supply ramp
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
xbias vdd 0 nbias pbias akamet_bias

* ring load: the two starving devices, gates on the bias lines
xln 0 nbias 0 0 sg13_lv_nmos w=96u l=0.5u as=32.64p ad=32.64p ps=192.7u pd=192.7u
xlp vdd pbias vdd vdd sg13_lv_pmos w=64u l=0.13u as=21.76p ad=21.76p ps=128.7u pd=128.7u

* copy of the reference branch, drain held near the diode's level
xcopy copy xbias.mirror vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcopy copy 0 0.2

.options method=gear reltol=1e-5 abstol=1e-13
.save v(vdd) i(vcopy) i(vsupply)
.control
tran 20n 30u 0 50n
meas tran iref avg i(vcopy) from=29.9u to=30u
meas tran peak max i(vcopy) from=10u to=30u
meas tran supply avg i(vsupply) from=29.9u to=30u
meas tran supply_v avg v(vdd) from=29.9u to=30u
let iref_na = iref * 1e9
let overshoot_pct = (peak - iref) / iref * 100
let power_uw = -supply * supply_v * 1e6
print iref_na overshoot_pct power_uw
.endc
.end
