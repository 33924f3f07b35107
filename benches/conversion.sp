* tsense conversion, whole circuit with the conversion logic acting
.include $ROOT/benches/frame.inc
.include $ROOT/benches/ctrl_cosim.inc
.model tsense_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tsense_ctrl.vvp"]

.param window=250

Vsupply supply 0 {vdd}

* 10 MHz system clock, reset and start from the bench through 50 ohm
Vclk clk_source 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
Rclk clk_source clk 50
Vreset reset_source 0 pwl(0 0 200n 0 200.2n {vdd})
Rreset reset_source rst_n 50
Vstart start_source 0 pwl(0 0 500n 0 500.2n {vdd} 700n {vdd} 700.2n 0)
Rstart start_source start 50

Xlogic vdd 0 clk rst_n start clk_ptat clk_flat busy done timeout
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16
+ tsense_ctrl_cosim window={window}

.csparam vdd_level={vdd}
.csparam window_length={window}

.control
* reltol 1e-3 with a 100 ps maximum step keeps X within 0.01% of a tight run (make tolerance)
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(clk_ptat) v(clk_flat) v(done) v(timeout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16)
tran 50p 7.5u 0 100p
wrdata conversion1.dat v(clk_ptat) v(clk_flat)

* logic outputs at the end of the run
let code = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran level find v(code$bit) at=7.45u
  let code = code + (level gt 0.6) * 2^$bit
end
meas tran done_level find v(done) at=7.45u
meas tran timeout_level find v(timeout) at=7.45u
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
