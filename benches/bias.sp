tsense bias generator operating point

.include $ROOT/circuits/tsense.spice

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* the bias generator's own supply current
Vmeter_bias vdd vdd_bias 0
Xbias vdd_bias 0 i_ptat i_flat pbias_ptat pbias_flat tsense_bias

* ring inputs
Vmeter_ptat i_ptat i_ptat_ring 0
Vmeter_flat i_flat i_flat_ring 0
Xrings vdd 0 i_ptat_ring i_flat_ring pbias_ptat pbias_flat clk_ptat clk_flat tsense_rings

.control
op
let i_ptat_ua = i(Vmeter_ptat)*1e6
let i_flat_ua = i(Vmeter_flat)*1e6
let ip_ua = -@q.xbias.xloops.xcore.xq1.qnpn13g2[ie]*1e6
let vbe_v = v(xbias.xloops.vbe)
let supply_ua = i(Vmeter_bias)*1e6
print i_ptat_ua i_flat_ua ip_ua vbe_v supply_ua
.endc
.end
