* tsense analog supply power while both rings run
.include $ROOT/benches/frame.inc

Vsupply supply 0 {vdd}

.csparam vdd_level={vdd}

.control
* reltol 1e-3 with a 100 ps maximum step keeps X within 0.01% of a tight run (make tolerance)
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save i(vsupply) v(supply)
tran 50p 2.5u 0 100p
meas tran supply_current avg i(vsupply) from=0.5u to=2.5u
let analog_uw = -supply_current * vdd_level * 1e6
echo "analog_uw = $&analog_uw"
.endc
.end
