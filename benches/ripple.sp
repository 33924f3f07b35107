* tsense reading shift with 50 mV peak-to-peak 10 MHz square ripple on VDD
.include $ROOT/benches/frame.inc

Vsupply quiet 0 {vdd}
Vripple supply quiet pulse(-25m 25m 0 1n 1n 49n 100n)

.csparam vdd_level={vdd}

.control
* reltol 1e-3 with a 100 ps maximum step keeps X within 0.01% of a tight run (make tolerance)
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(clk_ptat) v(clk_flat)
echo "runs 2" > ripple.values

* quiet supply first
alter @vripple[pulse] = [ 0 0 0 1n 1n 49n 100n ]
tran 50p 5.5u 0 100p
wrdata ripple1.dat v(clk_ptat) v(clk_flat)

alter @vripple[pulse] = [ -25m 25m 0 1n 1n 49n 100n ]
tran 50p 5.5u 0 100p
wrdata ripple2.dat v(clk_ptat) v(clk_flat)

echo "vdd1 $&vdd_level" >> ripple.values
echo "start1 0.5e-6" >> ripple.values
echo "stop1 5.5e-6" >> ripple.values
echo "vdd2 $&vdd_level" >> ripple.values
echo "start2 0.5e-6" >> ripple.values
echo "stop2 5.5e-6" >> ripple.values
.endc
.end
