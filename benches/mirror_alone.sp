tsense mirror bank alone, its gate lines set by reference diodes and its rails held

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* gate lines from diodes at the references' size and current: the core pair's 64u/8u at I_P and
* the converter driver's 80u/8u at I_C
Iref_ptat pg_ptat 0 2u
XMref_ptat pg_ptat pg_ptat vdd vdd sg13_lv_pmos w=64u l=8u ng=4
Iref_ctat pg_ctat 0 2.5u
XMref_ctat pg_ctat pg_ctat vdd vdd sg13_lv_pmos w=80u l=8u ng=4

* ring rails held near their running level, each copy metered between its drain and its pi filter
Vrail_ptat i_ptat 0 0.47
Vrail_flat i_flat 0 0.47
Vmeter_ptat ptat_copy ptat_drain 0
Vmeter_flat flat_copy flat_drain 0

Xmirror vdd 0 pg_ptat pg_ctat pcas i_ptat i_flat pbias_ptat pbias_flat nb_tail
+ ptat_copy ptat_drain flat_copy flat_drain bias_mirror

.nodeset v(pcas)={vdd-0.62}

.control
op
let ptat_ratio = i(Vmeter_ptat)/2u
let flat_ua = i(Vmeter_flat)*1e6
let pcas_v = v(vdd) - v(pcas)
let nb_tail_v = v(nb_tail)
print ptat_ratio flat_ua pcas_v nb_tail_v
.endc
.end
