* bias_mirror: filtered PMOS copies, their pi filters into the ring rails, and the bias lines
.subckt bias_mirror vdd vss pg_ptat pg_ctat i_ptat i_flat pbias_ptat pbias_flat nb_tail

* gate filters
* 26u (about 85k) on the PTAT line: the line also carries the copies' gates and both buffer bias
* lines, and at 77u it settled with about 3 us, which set the start-up time at slow, -20 C
XRF_ptat pg_ptat pgf_ptat vss rhigh w=0.5u l=26u
XCF_ptat vdd pgf_ptat cap_cmim w=52u l=52u
XRF_ctat pg_ctat pgf_ctat vss rhigh w=0.5u l=34u
XCF_ctat vdd pgf_ctat cap_cmim w=73u l=73u

* copies, same L and current density as the core and converter PMOS
* 16u: I_P, as XM1
XMPTAT ptat_drain pgf_ptat vdd vdd sg13_lv_pmos w=16u l=8u ng=2
* 5.4u and 9.4u: w_P 0.34, w_C 0.47, gamma 0.14 from the kit npn slope
XMFLAT_P flat_drain pgf_ptat vdd vdd sg13_lv_pmos w=5.4u l=8u
XMFLAT_C flat_drain pgf_ctat vdd vdd sg13_lv_pmos w=9.4u l=8u

* tail bias, I_P/4 into an NMOS diode
XMNB_P nb_diode pgf_ptat vdd vdd sg13_lv_pmos w=4u l=8u
XMNB_N nb_diode nb_diode vss vss sg13_lv_nmos w=1u l=4u
XRNB nb_diode nb_tail vss rhigh w=0.5u l=30u
XCNB nb_tail vss cap_cmim w=20u l=20u

* pi filters into the ring rails
* 2 pF at the drain takes the supply current that the copy's overlap and junction pass at 10 MHz,
* and the rail's 3 pF closes the filter; the rail is the ring's vring.
* 10u of rhigh (about 30k) lifts the drains 0.05 V to 0.1 V above the running rails. A larger drop
* put the PTAT copy's VSD far below the core's at 100 C and cost 8 dB of DC rejection there.
XCD_ptat ptat_drain vss cap_cmim w=36u l=36u
XRD_ptat ptat_drain i_ptat vss rhigh w=0.5u l=10u
XCO_ptat i_ptat vss cap_cmim w=45u l=45u
XCD_flat flat_drain vss cap_cmim w=36u l=36u
XRD_flat flat_drain i_flat vss rhigh w=0.5u l=10u
XCO_flat i_flat vss cap_cmim w=45u l=45u

* buffer bias lines
* Each buffer's load hangs off the PTAT copy gate through its own rhigh and cap, so its switching
* kicks no charge into the copies or into the other ring's buffer.
XRB_ptat pgf_ptat pbias_ptat vss rhigh w=0.5u l=31u
XCB_ptat vdd pbias_ptat cap_cmim w=18u l=18u
XRB_flat pgf_ptat pbias_flat vss rhigh w=0.5u l=31u
XCB_flat vdd pbias_flat cap_cmim w=18u l=18u

* wire loads
* i_ptat and i_flat run to the rings
Cwire_i_ptat i_ptat vss 10f
Cwire_i_flat i_flat vss 10f
Cwire_nb_tail nb_tail vss 5f
.ends bias_mirror
