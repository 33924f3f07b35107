tsense bias supply rejection of i_ptat and i_flat

.include $ROOT/circuits/tsense.spice

* supply: 1.08 V, then 1.32 V, with an AC term for the 10 MHz figures
Vsupply supply 0 dc {vdd} ac 1 pwl(0 1.08 5u 1.08 5.5u 1.32 10u 1.32)
Rsupply supply vdd 1

Xbias vdd 0 i_ptat i_flat pbias_ptat pbias_flat tsense_bias

* ring rails, metered where the currents leave the pi filters
Vmeter_ptat i_ptat i_ptat_ring 0
Vmeter_flat i_flat i_flat_ring 0
Xrings vdd 0 i_ptat_ring i_flat_ring pbias_ptat pbias_flat clk_ptat clk_flat tsense_rings
Cpin_ptat clk_ptat 0 5f
Cpin_flat clk_flat 0 5f

* The rings start near their running rails. A ring at its balanced midpoint holds its rail about
* 0.2 V higher, so the copies' VSD and the DC figures from an operating point would be wrong.
.ic v(xrings.ring_ptat)=0 v(xrings.ring_flat)=0 v(i_ptat)=0.5 v(i_flat)=0.5

.control
* DC: mean currents at both supply ends with the rings running. Only mean currents are taken,
* so the loose tolerance costs no accuracy that the figure needs.
option reltol=1e-3
save i(Vmeter_ptat) i(Vmeter_flat)
tran 1n 10u 0 2n
meas tran ptat_low avg i(Vmeter_ptat) from=4u to=5u
meas tran ptat_high avg i(Vmeter_ptat) from=9u to=10u
meas tran flat_low avg i(Vmeter_flat) from=4u to=5u
meas tran flat_high avg i(Vmeter_flat) from=9u to=10u
let supply_move = 0.24/1.2
let ptat_move = (ptat_high - ptat_low)/(ptat_high + ptat_low)*2
let flat_move = (flat_high - flat_low)/(flat_high + flat_low)*2
let ptat_dc_db = db(supply_move/abs(ptat_move))
let flat_dc_db = db(supply_move/abs(flat_move))
let ptat_move_pct = 100*ptat_move
let flat_move_pct = 100*flat_move
print ptat_dc_db flat_dc_db ptat_move_pct flat_move_pct

* 10 MHz: small signal about the operating point, where the rail caps set the impedance and the
* rings' midpoint does not matter
option reltol=1e-4
save v(vdd) i(Vmeter_ptat) i(Vmeter_flat)
op
let vdd_dc = v(vdd)
let ptat_dc = i(Vmeter_ptat)
let flat_dc = i(Vmeter_flat)
ac dec 10 1meg 100meg
let ptat_rej = vdb(vdd) - db(i(Vmeter_ptat)) - db(op1.vdd_dc) + db(op1.ptat_dc)
let flat_rej = vdb(vdd) - db(i(Vmeter_flat)) - db(op1.vdd_dc) + db(op1.flat_dc)
meas ac ptat_10mhz_db find ptat_rej at=10meg
meas ac flat_10mhz_db find flat_rej at=10meg
.endc
.end
