* startup: pulls the gate lines and pcas low until the tail bias shows core current
.subckt startup vdd vss pg_ptat pg_ctat pcas nb_tail

* core current sense
* 0.15u/40u pull-up: a few tens of nA, the only current left once released
XMPU kick vss vdd vdd sg13_lv_pmos w=0.15u l=40u
* 1u/4u: mirrors the tail bias, so it sinks about 0.5 uA once the core runs
XMS kick nb_tail vss vss sg13_lv_nmos w=1u l=4u

* injection
XMIP pg_ptat kick source vss sg13_lv_nmos w=0.5u l=4u
XMIC pg_ctat kick source vss sg13_lv_nmos w=0.5u l=4u
XMIS pcas kick source vss sg13_lv_nmos w=0.5u l=4u

* injection source: tied to vss while kick is high, lifted once released
* Once released the injection gates sit near vss, so a source lifted a few hundred millivolts
* holds them that far below threshold and their leakage falls by about a decade per 0.1 V.
XMTIE source kick vss vss sg13_lv_nmos w=2u l=1u
* 1u/8u on pg_ptat: about I_P/64 once the core runs
XMLIFT source pg_ptat vdd vdd sg13_lv_pmos w=1u l=8u
XMSET source source vss vss sg13_lv_nmos w=0.3u l=8u
.ends startup
