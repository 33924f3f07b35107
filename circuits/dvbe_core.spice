* dvbe_core: delta-VBE core with OTA1 and the R1/R2 array
.subckt dvbe_core vdd vss pg_ptat pg_core pcas vbe r2_top nb_tail

* PMOS pair, cascoded on pcas
* 64u/8u: about 0.03 uA/um at 2 uA, weak to moderate inversion, so that the pair and its cascode
* both stay saturated in the 0.34 V that VBE leaves at slow, 1.08 V, -20 C
XM1 m1 pg_core vdd vdd sg13_lv_pmos w=64u l=8u ng=4
XM2 m2 pg_core vdd vdd sg13_lv_pmos w=64u l=8u ng=4
* 16u/2u: every cascode of the bias generator runs at this density
XMC1 vbe pcas m1 vdd sg13_lv_pmos w=16u l=2u ng=2
XMC2 r1_top pcas m2 vdd sg13_lv_pmos w=16u l=2u ng=2

* npn pair, 1:8 in a 3x3 array with Q1 in the centre
XQ1 vbe vbe vss vss npn13G2
XQ2a q2 q2 vss vss npn13G2
XQ2b q2 q2 vss vss npn13G2
XQ2c q2 q2 vss vss npn13G2
XQ2d q2 q2 vss vss npn13G2
XQ2e q2 q2 vss vss npn13G2
XQ2f q2 q2 vss vss npn13G2
XQ2g q2 q2 vss vss npn13G2
XQ2h q2 q2 vss vss npn13G2

* R1, two units of the shared rhigh array
* 0.5u/4u unit: about 13.3 kOhm with its heads
XR1a r1_top r1_mid vss rhigh w=0.5u l=4u
XR1b r1_mid q2 vss rhigh w=0.5u l=4u

* R2, twenty units of the same array
XR2a r2_top r2_1 vss rhigh w=0.5u l=4u
XR2b r2_1 r2_2 vss rhigh w=0.5u l=4u
XR2c r2_2 r2_3 vss rhigh w=0.5u l=4u
XR2d r2_3 r2_4 vss rhigh w=0.5u l=4u
XR2e r2_4 r2_5 vss rhigh w=0.5u l=4u
XR2f r2_5 r2_6 vss rhigh w=0.5u l=4u
XR2g r2_6 r2_7 vss rhigh w=0.5u l=4u
XR2h r2_7 r2_8 vss rhigh w=0.5u l=4u
XR2i r2_8 r2_9 vss rhigh w=0.5u l=4u
XR2j r2_9 r2_10 vss rhigh w=0.5u l=4u
XR2k r2_10 r2_11 vss rhigh w=0.5u l=4u
XR2l r2_11 r2_12 vss rhigh w=0.5u l=4u
XR2m r2_12 r2_13 vss rhigh w=0.5u l=4u
XR2n r2_13 r2_14 vss rhigh w=0.5u l=4u
XR2o r2_14 r2_15 vss rhigh w=0.5u l=4u
XR2p r2_15 r2_16 vss rhigh w=0.5u l=4u
XR2q r2_16 r2_17 vss rhigh w=0.5u l=4u
XR2r r2_17 r2_18 vss rhigh w=0.5u l=4u
XR2s r2_18 r2_19 vss rhigh w=0.5u l=4u
XR2t r2_19 vss vss rhigh w=0.5u l=4u

* OTA1, output follows r1_top
* 8u/8u inputs, weak inversion: OTA1's offset adds to delta-VBE and bends the reading as 1/T, which a
* two-point trim leaves. At 4u/8u one mismatch sample of 15 took about 1.8 mV and read 2.6 C after trim;
* At 12u/8u and 16u/8u the CTAT line overshot further on the start at slow, -20 C, and the flat current
* was still more than 1% off at 21 us.
XMN1 ota_diode r1_top ota_tail vss sg13_lv_nmos w=8u l=8u
XMN2 pg_ptat vbe ota_tail vss sg13_lv_nmos w=8u l=8u
* 40u/8u loads: same current density as XM1 at the 2.6 uA tail, so that ota_diode sits at pg_ptat
* and the input pair drains match; a 20 mV difference here cost 8 dB of DC supply rejection
XMP1 ota_diode ota_diode vdd vdd sg13_lv_pmos w=40u l=8u ng=4
XMP2 pg_ptat ota_diode vdd vdd sg13_lv_pmos w=40u l=8u ng=4
* 2.6 uA tail: the gain beyond OTA1 is near 1 and the PTAT gate filter loads its output,
* so its gm sets the loop bandwidth
XMT ota_tail nb_tail vss vss sg13_lv_nmos w=4u l=4u

* dominant pole
XCc vdd pg_ptat cap_cmim w=18u l=18u

.ends dvbe_core
