akamet trim code sweep, whole circuit on transistors
.include $ROOT/build/akamet.spice
.csparam supply={vdd}
* reltol 1e-4 gives the imbalance at start within 1 uV of 1e-5, a fiftieth of a code
.options reltol=1e-4 klu

* each run is one event from the operating point, with clk falling at 10 ns and rising at 50 ns.
* a 1 MHz clock would only add idle time, because the keeper holds the reset node and the output
* registers hold until the next falling edge. 40 ns covers d1, d2 and the whole tdc range.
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

* capture clock, the rising clk edge delayed about 1 ns
xdelay1 delay1 clk vdd 0 sg13g2_dlygate4sd3_1
xdelay2 delay2 delay1 vdd 0 sg13g2_dlygate4sd3_1
xdelay3 delay3 delay2 vdd 0 sg13g2_dlygate4sd3_1
xcapclk capclk delay3 vdd 0 sg13g2_buf_4

* capture flops
xc_bit_q c_bit_q capclk bit_q vdd vdd 0 sg13g2_dfrbpq_1
xc_phase6 c_phase6 capclk phase6 vdd vdd 0 sg13g2_dfrbpq_1
xc_phase5 c_phase5 capclk phase5 vdd vdd 0 sg13g2_dfrbpq_1
xc_phase4 c_phase4 capclk phase4 vdd vdd 0 sg13g2_dfrbpq_1
xc_phase3 c_phase3 capclk phase3 vdd vdd 0 sg13g2_dfrbpq_1
xc_phase2 c_phase2 capclk phase2 vdd vdd 0 sg13g2_dfrbpq_1
xc_phase1 c_phase1 capclk phase1 vdd vdd 0 sg13g2_dfrbpq_1
xc_phase0 c_phase0 capclk phase0 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_a5 c_laps_a5 capclk laps_a5 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_a4 c_laps_a4 capclk laps_a4 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_a3 c_laps_a3 capclk laps_a3 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_a2 c_laps_a2 capclk laps_a2 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_a1 c_laps_a1 capclk laps_a1 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_a0 c_laps_a0 capclk laps_a0 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_b5 c_laps_b5 capclk laps_b5 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_b4 c_laps_b4 capclk laps_b4 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_b3 c_laps_b3 capclk laps_b3 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_b2 c_laps_b2 capclk laps_b2 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_b1 c_laps_b1 capclk laps_b1 vdd vdd 0 sg13g2_dfrbpq_1
xc_laps_b0 c_laps_b0 capclk laps_b0 vdd vdd 0 sg13g2_dfrbpq_1
xc_ovf c_ovf capclk ovf vdd vdd 0 sg13g2_dfrbpq_1
xc_done c_done capclk done vdd vdd 0 sg13g2_dfrbpq_1

.save v(c_bit_q) v(c_phase6) v(c_phase5) v(c_phase4) v(c_phase3) v(c_phase2) v(c_phase1) v(c_phase0)
.save v(c_laps_a5) v(c_laps_a4) v(c_laps_a3) v(c_laps_a2) v(c_laps_a1) v(c_laps_a0)
.save v(c_laps_b5) v(c_laps_b4) v(c_laps_b3) v(c_laps_b2) v(c_laps_b1) v(c_laps_b0) v(c_ovf) v(c_done)

.control
set noinit
set outputs = ( bit_q phase6 phase5 phase4 phase3 phase2 phase1 phase0 laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0 laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0 ovf done )

* results, one entry per event
let events = 0
let codes = vector(40)
foreach name $outputs
  let r_$name = vector(40)
end

* coarse codes first, then a bisection for the turn, then the codes around it
let coarse = vector(9) * 128
let coarse[8] = 1023
let lo = -1
let hi = -1
let offset = -4
let code = 0
let busy = 1
while busy gt 0

  * trim bits, lsb first
  let rest = code
  foreach k 0 1 2 3 4 5 6 7 8 9
    let level = (rest - 2 * floor(rest / 2)) * supply
    let rest = floor(rest / 2)
    alter vtrim$k dc = $&level
  end

  * one event, read 2.4 ns after the rising clk edge
  tran 200p 52.5n
  let last = length(time) - 1
  let const.codes[const.events] = const.code
  * braces keep $name[...] from indexing a list variable
  foreach name $outputs
    let const.r_{$name}[const.events] = v(c_{$name})[last]
  end
  let const.events = const.events + 1
  destroy all

  * next code
  let bit = r_bit_q[events - 1] gt supply / 2
  if events lt 9
    let code = coarse[events]
  else
    if events eq 9
      foreach index 1 2 3 4 5 6 7 8
        if hi lt 0
          if r_bit_q[$index] gt supply / 2
            if r_bit_q[$index - 1] lt supply / 2
              let lo = coarse[$index - 1]
              let hi = coarse[$index]
            end
          end
        end
      end
    else
      if hi - lo gt 1
        if bit
          let hi = code
        else
          let lo = code
        end
      end
    end
    if hi - lo gt 1
      let code = floor((lo + hi) / 2)
    else
      let code = -1
      while code lt 0
        let offset = offset + 1
        if offset gt 3
          let busy = 0
          break
        end
        if hi lt 0
          let busy = 0
          break
        end
        let candidate = hi + offset
        if candidate ge 0
          if candidate le 1023
            let seen = 0
            let index = 0
            while index lt events
              if codes[index] eq candidate
                let seen = 1
              end
              let index = index + 1
            end
            if seen eq 0
              let code = candidate
            end
          end
        end
      end
    end
  end
end

* table for meas.sweep
setplot new
let final = const.events - 1
let event = vector(const.events)
let trim_code = const.codes[0,final]
let supply_level = const.supply + 0 * event
foreach name $outputs
  let {$name} = const.r_{$name}[0,final]
end
setscale event
wrdata sweep.dat trim_code supply_level $outputs
.endc
.end
