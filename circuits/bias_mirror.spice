* bias_mirror: cascoded PMOS copies, their pi filters into the ring rails, pcas and the bias lines
* The copies' drains and their pi filters are separate ports that the level above joins, so that a
* bench can meter each copy's current where it is smooth; a drawn block can hold no meter of its own.
.subckt bias_mirror vdd vss pg_ptat pg_ctat pcas i_ptat i_flat pbias_ptat pbias_flat nb_tail
+ ptat_copy ptat_drain flat_copy flat_drain

* gate filters
* 26u (about 85k) on the PTAT line: at 77u it settled with about 3 us, which set the start-up
* time at slow, -20 C
XRF_ptat pg_ptat pgf_ptat vss rhigh w=0.5u l=26u
XCF_ptat vdd pgf_ptat cap_cmim w=52u l=52u
XRF_ctat pg_ctat pgf_ctat vss rhigh w=0.5u l=34u
XCF_ctat vdd pgf_ctat cap_cmim w=73u l=73u

* copies, the core pair's L and density, each under a cascode at the cascodes' density
* 47u: 0.73 I_P, so that the PTAT ring runs near 53 MHz at 25 C and above 33 MHz at slow, -20 C
XMPTAT ptat_lower pgf_ptat vdd vdd sg13_lv_pmos w=47u l=8u ng=4
XMPTAT_C ptat_copy pcas ptat_lower vdd sg13_lv_pmos w=11.75u l=2u ng=2
* 15.9u and 27.6u: w_P 0.25, w_C 0.35 at the same scale, gamma 0.14 from the kit npn slope
XMFLAT_P flat_lower pgf_ptat vdd vdd sg13_lv_pmos w=15.9u l=8u ng=2
XMFLAT_C flat_lower pgf_ctat vdd vdd sg13_lv_pmos w=27.6u l=8u ng=2
XMFLAT_CC flat_copy pcas flat_lower vdd sg13_lv_pmos w=10.9u l=2u ng=2

* tail bias, I_P/4 into an NMOS diode
XMNB_P nb_lower pgf_ptat vdd vdd sg13_lv_pmos w=16u l=8u ng=2
XMNB_C nb_diode pcas nb_lower vdd sg13_lv_pmos w=4u l=2u
XMNB_N nb_diode nb_diode vss vss sg13_lv_nmos w=1u l=4u
XRNB nb_diode nb_tail vss rhigh w=0.5u l=30u
XCNB nb_tail vss cap_cmim w=20u l=20u

* cascode line
* A long, narrow diode at much higher density than the cascodes sits about 0.2 V above their VSG,
* which is the VSD that every lower device gets. Its sink copies the tail bias, so pcas floats
* high with no core current and the start-up pulls it low.
XMCAS_D pcas pcas vdd vdd sg13_lv_pmos w=1u l=10u
XMCAS_N pcas nb_tail vss vss sg13_lv_nmos w=1u l=8u
XCCAS vdd pcas cap_cmim w=20u l=20u

* pi filters into the ring rails
* 2 pF at the drain takes the supply current that the copy's overlap and junction pass at 10 MHz,
* and the rail's 3 pF closes the filter; the rail is the ring's vring.
XCD_ptat ptat_drain vss cap_cmim w=36u l=36u
XRD_ptat ptat_drain i_ptat vss rhigh w=0.5u l=10u
XCO_ptat i_ptat vss cap_cmim w=45u l=45u
XCD_flat flat_drain vss cap_cmim w=36u l=36u
XRD_flat flat_drain i_flat vss rhigh w=0.5u l=10u
XCO_flat i_flat vss cap_cmim w=45u l=45u

* buffer bias lines
* The buffers' loads take their gates from pcas, each through its own rhigh and cap. A buffer that
* starts switching kicks its bias line, and on the PTAT gate line that kick moved the copies'
* current by 0.5% for several microseconds; a cascode gate passes it to no copy.
XRB_ptat pcas pbias_ptat vss rhigh w=0.5u l=31u
XCB_ptat vdd pbias_ptat cap_cmim w=18u l=18u
XRB_flat pcas pbias_flat vss rhigh w=0.5u l=31u
XCB_flat vdd pbias_flat cap_cmim w=18u l=18u

.ends bias_mirror
