tsense bias supply rejection of i_ptat and i_flat at 10 MHz

.include $ROOT/circuits/tsense.spice
.include $ROOT/benches/bias_rings.inc

* supply with an AC term
Vsupply supply 0 dc {vdd} ac 1

.control
* small signal about the operating point, where the rail caps set the impedance and the rings'
* midpoint does not matter
save v(vdd) i(Vmeter_ptat) i(Vmeter_flat) v(xbias.xcore.m1) v(xbias.xconverter.r2_cascode)
+ v(xbias.xmirror.ptat_lower) v(xbias.xmirror.flat_lower) v(xbias.xmirror.nb_lower)
op
let vdd_dc = v(vdd)
let ptat_dc = i(Vmeter_ptat)
let flat_dc = i(Vmeter_flat)

* every lower device of the references and copies sits at one VSD, set by pcas
let vsd_core = v(vdd) - v(xbias.xcore.m1)
let vsd_converter = v(vdd) - v(xbias.xconverter.r2_cascode)
let vsd_ptat = v(vdd) - v(xbias.xmirror.ptat_lower)
let vsd_flat = v(vdd) - v(xbias.xmirror.flat_lower)
let vsd_tail = v(vdd) - v(xbias.xmirror.nb_lower)
let vsd_high = max(max(max(vsd_core, vsd_converter), max(vsd_ptat, vsd_flat)), vsd_tail)
let vsd_low = min(min(min(vsd_core, vsd_converter), min(vsd_ptat, vsd_flat)), vsd_tail)
let lower_vsd_spread_mv = (vsd_high - vsd_low)*1e3
let lower_vsd_mv = vsd_low*1e3
print lower_vsd_spread_mv lower_vsd_mv
ac dec 10 1meg 100meg
let ptat_rej = vdb(vdd) - db(i(Vmeter_ptat)) - db(op1.vdd_dc) + db(op1.ptat_dc)
let flat_rej = vdb(vdd) - db(i(Vmeter_flat)) - db(op1.vdd_dc) + db(op1.flat_dc)
meas ac ptat_10mhz_db find ptat_rej at=10meg
meas ac flat_10mhz_db find flat_rej at=10meg
.endc
.end
