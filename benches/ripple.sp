* tsense reading shift with 50 mV peak-to-peak square ripple on VDD, 10 MHz unless a sweep sets it
.include $ROOT/benches/frame.inc

* ripple frequency and the reading's window, which must hold a whole number of ripple periods
.param ripple_mhz = 10
.param window_us = 5
.csparam ripple_period = {1u/ripple_mhz}
.csparam window = {window_us*1u}

* The ripple is two pulse trains that both sit at 0 before the run, so that the operating point, and
* with it every gate line, starts at the mean supply rather than 25 mV below it.
Vsupply quiet 0 {vdd}
Vripple_high middle quiet pulse(0 25m 0 1n 1n {0.5u/ripple_mhz - 1n} {1u/ripple_mhz})
Vripple_low supply middle pulse(0 -25m {0.5u/ripple_mhz} 1n 1n {0.5u/ripple_mhz - 1n} {1u/ripple_mhz})

.csparam vdd_level={vdd}

.control
* Trapezoidal integration at reltol 1e-3 with a 200 ps maximum step puts X 0.026% below a tight run at
* fast, 100 C and 0.005% below at slow, -20 C, as gear with a 100 ps step did, in under 60% of its time
* (make tolerance)
option reltol=1e-3 method=trap
set wr_singlescale
set wr_vecnames
save v(clk_ptat) v(clk_flat) i(vmeter_ptat) i(vmeter_flat) i(vhold_ptat) i(vhold_flat)
echo "runs 2" > ripple.values
let half = vdd_level / 2
let ripple_half = ripple_period / 2
let ripple_width = ripple_half - 1n
let run_end = 0.5u + window
let level_ptat = 0.47
let level_flat = 0.47
let prior_level_ptat = level_ptat
let prior_level_flat = level_flat
let prior_current_ptat = 0
let prior_current_flat = 0
let power_ptat = 4
let power_flat = 4

* quiet supply first
alter @vripple_high[pulse] = [ 0 0 0 1n 1n $&ripple_width $&ripple_period ]
alter @vripple_low[pulse] = [ 0 0 $&ripple_half 1n 1n $&ripple_width $&ripple_period ]

* running rails
* Short runs with the rails held, until a step moves neither rail by 2 mV, six runs at most. A step
* takes the ring's current as the rail to the power last seen between two runs 1 mV apart or more,
* at first the fourth power. Each mean runs between two rising clock edges on the integral of the
* current, because a plain average from one edge to the other took the current at the nearest time
* points and scattered by 0.05%. The counters live in the constant plot, so that they outlive each
* run's plot.
setplot const
let held_runs = 0
let moved = 1
alter vhold_search dc = 1
while moved > 2e-3
  if held_runs >= 6
    echo "Error: the running rails still moved by $&moved V after $&held_runs held runs"
    break
  end
  let held_runs = held_runs + 1
  alter vhold_ptat dc = $&level_ptat
  alter vhold_flat dc = $&level_flat
  tran 50p 120n 0 200p
  let moved = 0
  foreach ring ptat flat
    meas tran first when v(clk_$ring)=$&half rise=1 td=20n
    meas tran last when v(clk_$ring)=$&half rise=last
    let charge = integ(i(vmeter_$ring))
    let surplus = integ(i(vhold_$ring))
    meas tran charge_first find charge at=$&first
    meas tran charge_last find charge at=$&last
    meas tran surplus_first find surplus at=$&first
    meas tran surplus_last find surplus at=$&last
    let current = (charge_last - charge_first) / (last - first)
    let excess = (surplus_last - surplus_first) / (last - first)
    if abs(level_$ring - prior_level_$ring) > 1e-3
      let power_$ring = ln(current / prior_current_$ring) / ln(level_$ring / prior_level_$ring)
    end
    let next = level_$ring * (1 + excess / current)^(1 / power_$ring)
    if abs(next - level_$ring) > moved
      let moved = abs(next - level_$ring)
    end
    let prior_current_$ring = current
    let prior_level_$ring = level_$ring
    let level_$ring = next
  end
end
alter vhold_search dc = 0
alter vhold_ptat dc = $&level_ptat
alter vhold_flat dc = $&level_flat
echo "held_runs = $&held_runs"
echo "rail_ptat_v = $&level_ptat"
echo "rail_flat_v = $&level_flat"

tran 50p $&run_end 0 200p
wrdata ripple1.dat v(clk_ptat) v(clk_flat)

* The rippled run starts from the quiet rails. Held runs cannot average over whole ring periods and
* whole ripple periods at once, and the rippled rails settled 0.02 mV from the quiet ones at the fast
* corner, 100 C.
alter @vripple_high[pulse] = [ 0 25m 0 1n 1n $&ripple_width $&ripple_period ]
alter @vripple_low[pulse] = [ 0 -25m $&ripple_half 1n 1n $&ripple_width $&ripple_period ]
tran 50p $&run_end 0 200p
wrdata ripple2.dat v(clk_ptat) v(clk_flat)

echo "vdd1 $&vdd_level" >> ripple.values
echo "start1 0.5e-6" >> ripple.values
echo "stop1 $&run_end" >> ripple.values
echo "vdd2 $&vdd_level" >> ripple.values
echo "start2 0.5e-6" >> ripple.values
echo "stop2 $&run_end" >> ripple.values
.endc
.end
