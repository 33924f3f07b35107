tsense VBE-to-current converter alone, loop closed at its own ports

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* tail bias as the mirror bank sets it, about I_P/4 into its 1u/4u diode
Ibias vdd nb_tail 0.65u
XMbias nb_tail nb_tail 0 0 sg13_lv_nmos w=1u l=4u

* VBE from one npn13G2 diode at about the core's current
Rvbe vdd vbe 270k
XQvbe vbe vbe 0 0 npn13G2

* R2: twenty units of the core's rhigh array
XR2a r2_top r2_1 0 rhigh w=0.5u l=4u
XR2b r2_1 r2_2 0 rhigh w=0.5u l=4u
XR2c r2_2 r2_3 0 rhigh w=0.5u l=4u
XR2d r2_3 r2_4 0 rhigh w=0.5u l=4u
XR2e r2_4 r2_5 0 rhigh w=0.5u l=4u
XR2f r2_5 r2_6 0 rhigh w=0.5u l=4u
XR2g r2_6 r2_7 0 rhigh w=0.5u l=4u
XR2h r2_7 r2_8 0 rhigh w=0.5u l=4u
XR2i r2_8 r2_9 0 rhigh w=0.5u l=4u
XR2j r2_9 r2_10 0 rhigh w=0.5u l=4u
XR2k r2_10 r2_11 0 rhigh w=0.5u l=4u
XR2l r2_11 r2_12 0 rhigh w=0.5u l=4u
XR2m r2_12 r2_13 0 rhigh w=0.5u l=4u
XR2n r2_13 r2_14 0 rhigh w=0.5u l=4u
XR2o r2_14 r2_15 0 rhigh w=0.5u l=4u
XR2p r2_15 r2_16 0 rhigh w=0.5u l=4u
XR2q r2_16 r2_17 0 rhigh w=0.5u l=4u
XR2r r2_17 r2_18 0 rhigh w=0.5u l=4u
XR2s r2_18 r2_19 0 rhigh w=0.5u l=4u
XR2t r2_19 0 0 rhigh w=0.5u l=4u

* cascode line as the mirror bank makes it, a long PMOS diode on a 0.25 uA sink
XMcas pcas pcas vdd vdd sg13_lv_pmos w=1u l=10u
Icas pcas 0 0.25u

* loop joined at pg
Xconverter vdd 0 vbe r2_top pg pg pcas nb_tail vbe_converter

.nodeset v(pg)={vdd-0.62} v(r2_top)=0.68

.control
op
let offset_mv = (v(r2_top) - v(vbe))*1e3
let vbe_v = v(vbe)
print offset_mv vbe_v
.endc
.end
