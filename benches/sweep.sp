akamet trim code sweep, whole circuit on transistors
.include $ROOT/build/akamet.spice
.csparam supply={vdd}
.csparam half={vdd/2}
* reltol 1e-4 gives the imbalance at start within 1 uV of 1e-5, a fiftieth of a code
.options reltol=1e-4 klu

* each run is one event from the operating point, with clk falling at 10 ns and rising at 50 ns.
* 40 ns covers d1, d2 and the whole tdc range at every corner. Starting every event from the
* operating point keeps the previous event's reset-node memory out of this sweep.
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

* capture clock of the control logic, the rising clk edge delayed about 1 ns
xdelay1 delay1 clk vdd 0 sg13g2_dlygate4sd3_1
xdelay2 delay2 delay1 vdd 0 sg13g2_dlygate4sd3_1
xdelay3 delay3 delay2 vdd 0 sg13g2_dlygate4sd3_1
xcapclk capclk delay3 vdd 0 sg13g2_buf_4
xlcap capclk_load capclk vdd 0 sg13g2_inv_4

* one kit input on every output, read at the capture edge and 0.3 ns either side of it
xl_bit_q n_bit_q bit_q vdd 0 sg13g2_inv_1
xl_phase6 n_phase6 phase6 vdd 0 sg13g2_inv_1
xl_phase5 n_phase5 phase5 vdd 0 sg13g2_inv_1
xl_phase4 n_phase4 phase4 vdd 0 sg13g2_inv_1
xl_phase3 n_phase3 phase3 vdd 0 sg13g2_inv_1
xl_phase2 n_phase2 phase2 vdd 0 sg13g2_inv_1
xl_phase1 n_phase1 phase1 vdd 0 sg13g2_inv_1
xl_phase0 n_phase0 phase0 vdd 0 sg13g2_inv_1
xl_laps_a5 n_laps_a5 laps_a5 vdd 0 sg13g2_inv_1
xl_laps_a4 n_laps_a4 laps_a4 vdd 0 sg13g2_inv_1
xl_laps_a3 n_laps_a3 laps_a3 vdd 0 sg13g2_inv_1
xl_laps_a2 n_laps_a2 laps_a2 vdd 0 sg13g2_inv_1
xl_laps_a1 n_laps_a1 laps_a1 vdd 0 sg13g2_inv_1
xl_laps_a0 n_laps_a0 laps_a0 vdd 0 sg13g2_inv_1
xl_laps_b5 n_laps_b5 laps_b5 vdd 0 sg13g2_inv_1
xl_laps_b4 n_laps_b4 laps_b4 vdd 0 sg13g2_inv_1
xl_laps_b3 n_laps_b3 laps_b3 vdd 0 sg13g2_inv_1
xl_laps_b2 n_laps_b2 laps_b2 vdd 0 sg13g2_inv_1
xl_laps_b1 n_laps_b1 laps_b1 vdd 0 sg13g2_inv_1
xl_laps_b0 n_laps_b0 laps_b0 vdd 0 sg13g2_inv_1
xl_ovf n_ovf ovf vdd 0 sg13g2_inv_1
xl_done n_done done vdd 0 sg13g2_inv_1

.save v(capclk) v(bit_q) v(phase6) v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0)
.save v(laps_a5) v(laps_a4) v(laps_a3) v(laps_a2) v(laps_a1) v(laps_a0)
.save v(laps_b5) v(laps_b4) v(laps_b3) v(laps_b2) v(laps_b1) v(laps_b0) v(ovf) v(done)

.control
set noinit
set outputs = ( bit_q phase6 phase5 phase4 phase3 phase2 phase1 phase0 laps_a5 laps_a4 laps_a3 laps_a2 laps_a1 laps_a0 laps_b5 laps_b4 laps_b3 laps_b2 laps_b1 laps_b0 ovf done )
let tend = 54n

* results, one entry per event
let events = 0
let codes = vector(30)
foreach name $outputs
  let r_{$name} = vector(30)
  let early_{$name} = vector(30)
  let late_{$name} = vector(30)
end

* ends and quarters of the span, then a bisection for the turn, then the codes around it
let coarse = vector(4)
let coarse[1] = 256
let coarse[2] = 768
let coarse[3] = 1023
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

  * one event, outputs read at the capture edge and 0.3 ns before and after it
  tran 1n $&tend
  let finish = time[length(time) - 1]
  if finish lt const.tend - 0.1n
    echo "error: event at code $&code stopped at $&finish s"
    quit 1
  end
  meas tran capture when v(capclk)=$&half rise=1
  let early = capture - 0.3n
  let late = capture + 0.3n
  if late ge const.tend
    echo "error: capture edge at $&capture s, too late for the run"
    quit 1
  end
  let const.codes[const.events] = const.code
  * braces keep $name[...] from indexing a list variable
  foreach name $outputs
    meas tran level find v($name) at=$&capture
    meas tran level_early find v($name) at=$&early
    meas tran level_late find v($name) at=$&late
    let const.r_{$name}[const.events] = level
    let const.early_{$name}[const.events] = level_early
    let const.late_{$name}[const.events] = level_late
  end
  let const.events = const.events + 1
  destroy all

  * next code
  let bit = r_bit_q[events - 1] gt supply / 2
  echo "event $&events: code $&code, bit $&bit"
  if events lt 4
    let code = coarse[events]
  else
    if events eq 4
      foreach index 1 2 3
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

* tables for meas.sweep: at the capture edge, and before and after it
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
foreach side early late
  foreach name $outputs
    let {$name} = const.{$side}_{$name}[0,final]
  end
  wrdata sweep_{$side}.dat trim_code supply_level $outputs
end
.endc
.end
