tsense delta-VBE core alone, loop closed at its own ports

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* tail bias as the mirror bank sets it, about I_P/4 into its 1u/4u diode
Ibias vdd nb_tail 0.65u
XMbias nb_tail nb_tail 0 0 sg13_lv_nmos w=1u l=4u

* cascode line as the mirror bank makes it, a long PMOS diode on a 0.25 uA sink
XMcas pcas pcas vdd vdd sg13_lv_pmos w=1u l=10u
Icas pcas 0 0.25u

* loop joined at pg, r2_top left to its own R2 units
Xcore vdd 0 pg pg pcas vbe r2_top nb_tail dvbe_core

* the core also has a zero-current solution, so start the operating point near the working one
.nodeset v(pg)={vdd-0.62} v(vbe)=0.68

Btemp temp_c 0 V=temper

.control
op
let dvbe = v(xcore.r1_top) - v(xcore.q2)
let dvbe_ideal = 8.617333e-5*(v(temp_c)+273.15)*ln(8)
let dvbe_mv = dvbe*1e3
let dvbe_ratio = dvbe/dvbe_ideal
let vbe_v = v(vbe)
print dvbe_mv dvbe_ratio vbe_v
.endc
.end
