* tsense conversion, whole circuit with the conversion logic acting
.include $ROOT/benches/frame.inc
.include $ROOT/benches/ctrl_cosim.inc
.model tsense_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"]

* 200 flat cycles end by about 6.6 us at slow, -20 C, where the flat ring runs near 37 MHz
.param window=200

Vsupply supply 0 {vdd}

* 10 MHz system clock, reset and start from the bench through 50 ohm
Vclk clk_source 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Vreset reset_source 0 pwl(0 0 200n 0 200.2n {vdd})
Rreset reset_source rst_n 50
Vstart start_source 0 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0)
Rstart start_source start 50

* Icarus runs once in an ngspice process, so the logic joins only for the conversion run itself.
.param logic_present=0
.if (logic_present == 1)
Xlogic vdd 0 clk rst_n start clk_ptat clk_flat busy done timeout
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16
+ tsense_ctrl_cosim window={window}
.endif

.csparam vdd_level={vdd}
.csparam window_length={window}

.control
* Trapezoidal integration at reltol 1e-3 with a 200 ps maximum step puts X 0.026% below a tight run at
* fast, 100 C and 0.005% below at slow, -20 C, as gear with a 100 ps step did, in under 60% of its time
* (make tolerance)
option reltol=1e-3 method=trap
set wr_singlescale
set wr_vecnames
save v(clk_ptat) v(clk_flat) i(vmeter_ptat) i(vmeter_flat) i(vhold_ptat) i(vhold_flat)
let half = vdd_level / 2
let level_ptat = 0.47
let level_flat = 0.47
let prior_level_ptat = level_ptat
let prior_level_flat = level_flat
let prior_current_ptat = 0
let prior_current_flat = 0
let power_ptat = 4
let power_flat = 4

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

* the conversion, with the logic and the rails from above; reset drops the options, saves and alters
alterparam logic_present=1
reset
option reltol=1e-3 method=trap
alter vhold_ptat dc = $&level_ptat
alter vhold_flat dc = $&level_flat
save v(clk_ptat) v(clk_flat) v(done) v(timeout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16)
* At slow, -20 C the request falls near 6.4 us, and the synchroniser and the end probe raise done by
* about 7.05 us.
tran 50p 7.3u 0 200p
wrdata conversion1.dat v(clk_ptat) v(clk_flat)

* logic outputs at the end of the run
let code = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran level find v(code$bit) at=7.25u
  let code = code + (level gt 0.6) * 2^$bit
end
meas tran done_level find v(done) at=7.25u
meas tran timeout_level find v(timeout) at=7.25u
let done_bit = done_level gt 0.6
let timeout_bit = timeout_level gt 0.6

echo "runs 1" > conversion.values
echo "vdd1 $&vdd_level" >> conversion.values
echo "start1 0.5e-6" >> conversion.values
echo "stop1 5.5e-6" >> conversion.values
echo "window $&window_length" >> conversion.values
echo "code $&code" >> conversion.values
echo "done $&done_bit" >> conversion.values
echo "timeout $&timeout_bit" >> conversion.values
echo "code = $&code"
.endc
.end
