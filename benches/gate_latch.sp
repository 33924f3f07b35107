gate_latch: metastability of the clock gate's latch (sg13g2_lgcp_1)

* corner.inc in the run folder sets the MOS section, .temp, vdd and runt (the counter's minimum clock pulse)
.include corner.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option reltol=1e-5 method=gear
.csparam runt = {runt}

Vsupply vdd 0 {vdd}

* ring clock and enable, each through a cell driver
Vclock clock_source 0 PULSE(0 {vdd} 0.5n 50p 50p 4.1167n 8.3333n)
Xclock_driver clock clock_source vdd 0 sg13g2_buf_1
Venable enable_source 0 PULSE(0 {vdd} 0.5n 50p 50p 20n 40n)
Xenable_driver enable enable_source vdd 0 sg13g2_buf_1

* gate as synthesised
Xgate gated clock enable vdd 0 sg13g2_lgcp_1

* first counter stage
Xstage count gated count_next vdd vdd 0 sg13g2_dfrbpq_1
Xtoggle count_next count vdd 0 sg13g2_inv_1

* storage pair of the latch
* int_gate feeds the cell's NAND with the clock directly, so an undecided pair already opens it part
* way. We time the decision on the pair itself and watch the gated clock for the pulse.
Bsplit split 0 V = v(xgate.int_gate) - v(xgate.net1)
Bsettle settle 0 V = abs(v(xgate.int_gate) - v(xgate.net1))

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_set num_threads=1

* settings
let supply = @vsupply[dc]
let half = supply / 2
let source_edge = 0.5n
let levels = vector(7)
let levels[3] = 50p
let levels[4] = 50p
let levels[5] = 20n
let levels[6] = 40n
* offsets over which the delay is logarithmic
let fit_low = 1e-19
let fit_high = 1e-13
let slopes = vector(4)
let spreads = vector(4)
let log_offsets = vector(4)
let delays = vector(4)
let slot = 0
echo "edge side offset delay width peak count_crossings" > table.txt
echo "* gate_latch at vdd = $&supply, runt below $&runt s" > figures.txt

foreach final 1 0
  if $final = 1
    set edge = rising
  else
    set edge = falling
  end
  let levels[0] = supply * (1 - $final)
  let levels[1] = supply * $final

  * balance point by bisection
  * lead is how far the enable source edge is ahead of the clock source edge.
  let low = -100p
  let high = 300p
  let pass = 0
  while pass < 38
    let lead = (low + high) / 2
    let levels[2] = source_edge - lead
    alter @venable[pulse] = levels
    save v(split)
    tran 1p 4.5n 0 1p
    meas tran split_end find v(split) at=4.45n
    if (split_end gt 0) = $final
      let high = lead
    else
      let low = lead
    end
    destroy all
    let pass = pass + 1
  end
  let balance = (low + high) / 2
  echo "balance_$edge = $&balance" >> figures.txt

  * decision delay against offset
  * side 1 takes the new enable level, side 0 keeps the old one.
  foreach side 1 0
    let points = 0
    let sum_x = 0
    let sum_y = 0
    let sum_xx = 0
    let sum_xy = 0
    foreach exponent -20 -19 -18 -17 -16 -15 -14 -13 -12 -11
      let offset = 10^($exponent)
      let lead = balance + (2 * $side - 1) * offset
      let levels[2] = source_edge - lead
      alter @venable[pulse] = levels
      save v(clock) v(settle) v(gated) v(count)
      tran 1p 4.5n 0 1p
      let clock_time = 0
      let decision = -1
      let up = 0
      let down = 4.5n
      meas tran clock_time when v(clock)=half rise=1
      meas tran decision when v(settle)=half cross=last
      meas tran peak max v(gated) from=0.5n to=4.5n

      * crossings of the first stage's output, 1 for a toggle and 2 for a glitch or a double count
      let crossing_1 = 0
      let crossing_2 = 0
      let crossing_3 = 0
      meas tran crossing_1 when v(count)=half cross=1 from=0.5n to=4.5n
      meas tran crossing_2 when v(count)=half cross=2 from=0.5n to=4.5n
      meas tran crossing_3 when v(count)=half cross=3 from=0.5n to=4.5n
      let crossings = (crossing_1 gt 0) + (crossing_2 gt 0) + (crossing_3 gt 0)
      let width = 0
      if peak gt half
        meas tran up when v(gated)=half rise=1
        meas tran down when v(gated)=half fall=1
        let width = down - up
      end
      let delay = decision - clock_time
      echo "$edge $side $&offset $&delay $&width $&peak $&crossings" >> table.txt
      if (offset ge fit_low) & (offset le fit_high) & (decision gt 0)
        let points = points + 1
        let sum_x = sum_x + ln(offset)
        let sum_y = sum_y + delay
        let sum_xx = sum_xx + ln(offset)^2
        let sum_xy = sum_xy + ln(offset) * delay
      end
      destroy all
    end
    let slopes[slot] = sum_xy - sum_x * sum_y / points
    let spreads[slot] = sum_xx - sum_x^2 / points
    let log_offsets[slot] = sum_x / points
    let delays[slot] = sum_y / points
    let slot = slot + 1
  end

  * one tau for both sides, each side with its own window
  let first = slot - 2
  let second = slot - 1
  let tau = -(slopes[first] + slopes[second]) / (spreads[first] + spreads[second])
  let window_new = exp(log_offsets[first] + delays[first] / tau)
  let window_old = exp(log_offsets[second] + delays[second] / tau)
  let window = window_new + window_old
  echo "tau_$edge = $&tau" >> figures.txt
  echo "window_new_$edge = $&window_new" >> figures.txt
  echo "window_old_$edge = $&window_old" >> figures.txt
  echo "window_$edge = $&window" >> figures.txt

  * runt window on the side that ends low
  * An undecided pair opens the NAND part way, so a decision for 0 cuts the gated pulse short. The
  * bisections run on log10 of the offset from the balance point.
  let toward = 1 - 2 * $final
  let bounds = vector(2)
  foreach bound 0 1
    let low = -20
    let high = -9
    let pass = 0
    while pass < 12
      let exponent = (low + high) / 2
      let lead = balance + toward * 10^exponent
      let levels[2] = source_edge - lead
      alter @venable[pulse] = levels
      save v(gated)
      tran 1p 4.5n 0 1p
      let up = 0
      let down = 4.5n
      meas tran peak max v(gated) from=0.5n to=4.5n
      let width = 0
      if peak gt half
        meas tran up when v(gated)=half rise=1
        meas tran down when v(gated)=half fall=1
        let width = down - up
      end
      if $bound = 0
        let inside = width gt runt
      else
        let inside = peak gt half
      end
      if inside
        let low = exponent
      else
        let high = exponent
      end
      destroy all
      let pass = pass + 1
    end
    let bounds[$bound] = 10^((low + high) / 2)
  end
  let wide = bounds[0]
  let gone = bounds[1]
  let runt_window = gone - wide
  echo "runt_offset_wide_$edge = $&wide" >> figures.txt
  echo "runt_offset_gone_$edge = $&gone" >> figures.txt
  echo "runt_window_$edge = $&runt_window" >> figures.txt
end
.endc

.end
