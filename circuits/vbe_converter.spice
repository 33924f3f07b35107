* vbe_converter: OTA2 forces VBE across R2
.subckt vbe_converter vdd vss vbe r2_top pg_ctat pg_drive pcas nb_tail

* R2 driver, cascoded on pcas
* 80u/8u: the core pair's current density at I_C
XMC r2_cascode pg_drive vdd vdd sg13_lv_pmos w=80u l=8u ng=4
* 20u/2u: the cascodes' density
XMCC r2_top pcas r2_cascode vdd sg13_lv_pmos w=20u l=2u ng=2

* OTA2, output follows r2_top
XMN1 ota_diode r2_top ota_tail vss sg13_lv_nmos w=1u l=8u
XMN2 pg_ctat vbe ota_tail vss sg13_lv_nmos w=1u l=8u
* 2.5u/2u loads: near XMC's density at a sixteenth of the gate area of a 10u/8u pair, whose gates put
* a mirror pole near the loop's crossing
XMP1 ota_diode ota_diode vdd vdd sg13_lv_pmos w=2.5u l=2u
XMP2 pg_ctat ota_diode vdd vdd sg13_lv_pmos w=2.5u l=2u
XMT ota_tail nb_tail vss vss sg13_lv_nmos w=1u l=4u

* compensation
* 1.8 pF: the converter gain beyond OTA2 is 13 to 27, so it needs more than the core. At 0.9 pF the
* drawn converter kept only 58.9 deg with ff transistors and wcs resistors at -20 C.
XCc vdd pg_ctat cap_cmim w=35u l=35u

.ends vbe_converter
