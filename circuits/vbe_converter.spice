* vbe_converter: OTA2 forces VBE across R2
.subckt vbe_converter vdd vss vbe r2_top pg_ctat pg_drive nb_tail

* R2 driver
* 20u/8u: same current density as the core PMOS at I_C
XMC r2_top pg_drive vdd vdd sg13_lv_pmos w=20u l=8u ng=2

* OTA2, output follows r2_top
XMN1 ota_diode r2_top ota_tail vss sg13_lv_nmos w=1u l=8u
XMN2 pg_ctat vbe ota_tail vss sg13_lv_nmos w=1u l=8u
* 2.6u/8u loads: same current density as XMC
XMP1 ota_diode ota_diode vdd vdd sg13_lv_pmos w=2.6u l=8u
XMP2 pg_ctat ota_diode vdd vdd sg13_lv_pmos w=2.6u l=8u
XMT ota_tail nb_tail vss vss sg13_lv_nmos w=1u l=4u

* compensation
* 1.8 pF: the converter gain beyond OTA2 is 13 to 27, so it needs more than the core. At 0.9 pF the
* drawn converter kept only 58.9 deg with ff transistors and wcs resistors at -20 C.
XCc vdd pg_ctat cap_cmim w=35u l=35u

.ends vbe_converter
