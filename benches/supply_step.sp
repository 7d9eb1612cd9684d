akamet balance code before and after a 5% supply step, whole circuit on transistors
.include $ROOT/build/akamet.spice
.csparam supply={vdd}
.param test=0

* lsb of the extracted core at tt (noise bench), to state the shifts as imbalance at the upper supply
.csparam lsb_uv=38.26
.options method=gear reltol=1e-4 klu

* each run is one event from the operating point, clk falling at 10 ns and rising at 50 ns
vdd vdd 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 10n 100p 100p 40n 80n)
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

xdut vdd 0 clk trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 bit_q
+ phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0 laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0
+ ovf done akamet
xl_bit_q n_bit_q bit_q vdd 0 sg13g2_inv_1
xl_done n_done done vdd 0 sg13g2_inv_1

* bench-only offset: equal capacitors on q and qb, opposite steps from a fixed source after eq opens
* and before the rails return, so it stays put when the supply moves, as a threshold offset does
vtp tp 0 pulse(0 {test} 10.6n 80p 80p 100n 200n)
vtn tn 0 pulse(0 {-test} 10.6n 80p 80p 100n 200n)
ctp xdut.xblocks.q tp 2f
ctn xdut.xblocks.qb tn 2f

.save v(bit_q) v(done)

.control
set noinit
let levels = vector(2)
let levels[0] = supply
let levels[1] = 0.95 * supply
let tests = vector(2)
let tests[1] = 0.15
let balance = vector(4)
let case = 0

foreach offset 0 1
  foreach step 0 1
    let level = levels[$step]
    let setting = tests[$offset]
    alterparam test = $&setting
    reset
    alter vdd dc = $&level

    * balance by bisection on bit_q, read at 45 ns
    let lo = 0
    let hi = 1023
    while hi - lo gt 1
      let code = floor((lo + hi) / 2)
      let rest = code
      foreach k 0 1 2 3 4 5 6 7 8 9
        let bit_level = (rest - 2 * floor(rest / 2)) * level
        let rest = floor(rest / 2)
        alter vtrim$k dc = $&bit_level
      end
      tran 1n 46n
      let finish = time[length(time) - 1]
      if finish lt 45.9n
        echo "error: event at code $&code stopped at $&finish s"
        quit 1
      end
      meas tran done_end find v(done) at=45n
      meas tran bit_end find v(bit_q) at=45n
      if done_end lt 0.8 * const.level
        echo "error: event at code $&code gave no result"
        quit 1
      end
      if bit_end gt const.level / 2
        let const.hi = const.code
      else
        let const.lo = const.code
      end
      destroy all
    end
    let balance[case] = hi
    echo "offset case $offset, supply $&level V: balance code $&hi"
    let case = case + 1
  end
end

let shift_codes = balance[1] - balance[0]
let offset_shift_codes = balance[3] - balance[2]
let offset_codes = balance[2] - balance[0]
let shift_uv = shift_codes * lsb_uv
let offset_shift_uv = offset_shift_codes * lsb_uv
print shift_codes offset_shift_codes offset_codes shift_uv offset_shift_uv
.endc
.end
