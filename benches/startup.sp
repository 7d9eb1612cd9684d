akamet_bias: start-up after a supply ramp
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
xbias vdd 0 nbias akamet_bias

* ring load: the starving device of akamet_tdc, gate on nbias
xln 0 nbias 0 0 sg13_lv_nmos w=155u l=1u ng=620 as=26.44p ad=26.35p ps=367u pd=365.8u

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
