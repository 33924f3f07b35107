tsense bias supply rejection of i_ptat and i_flat

.include $ROOT/circuits/tsense.spice

* supply, AC source in series with the DC level
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 1

Xbias vdd 0 i_ptat i_flat pbias_ptat pbias_flat tsense_bias

* ring inputs
Vmeter_ptat i_ptat i_ptat_ring 0
Vmeter_flat i_flat i_flat_ring 0
Xrings vdd 0 i_ptat_ring i_flat_ring pbias_ptat pbias_flat clk_ptat clk_flat tsense_rings

.control
save v(vdd) i(Vmeter_ptat) i(Vmeter_flat)
op
let vdd_dc = v(vdd)
let ptat_dc = i(Vmeter_ptat)
let flat_dc = i(Vmeter_flat)
ac dec 10 1 100meg

* fractional rejection, positive in dB
let ptat_rej = vdb(vdd) - db(i(Vmeter_ptat)) - db(op1.vdd_dc) + db(op1.ptat_dc)
let flat_rej = vdb(vdd) - db(i(Vmeter_flat)) - db(op1.vdd_dc) + db(op1.flat_dc)
meas ac ptat_dc_db find ptat_rej at=1
meas ac flat_dc_db find flat_rej at=1
meas ac ptat_10mhz_db find ptat_rej at=10meg
meas ac flat_10mhz_db find flat_rej at=10meg
.endc
.end
