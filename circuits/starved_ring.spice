* starved_ring: five plain inverters on the current-fed rail vring
.subckt starved_ring vring vss out

* Each stage moves C·vring a cycle from vring, so f follows the fed current and the swing no
* longer follows VDD. 1u/0.5u devices: 0.5 um2 of gate each for matching, and a stage load small
* enough for 37 MHz at 1.15 uA (slow, -20 C).

* stage 1
XMp1 n1 out vring vring sg13_lv_pmos w=1u l=0.5u
XMn1 n1 out vss vss sg13_lv_nmos w=1u l=0.5u

* stage 2
XMp2 n2 n1 vring vring sg13_lv_pmos w=1u l=0.5u
XMn2 n2 n1 vss vss sg13_lv_nmos w=1u l=0.5u

* stage 3
XMp3 n3 n2 vring vring sg13_lv_pmos w=1u l=0.5u
XMn3 n3 n2 vss vss sg13_lv_nmos w=1u l=0.5u

* stage 4
XMp4 n4 n3 vring vring sg13_lv_pmos w=1u l=0.5u
XMn4 n4 n3 vss vss sg13_lv_nmos w=1u l=0.5u

* stage 5, drives out and the buffer
XMp5 out n4 vring vring sg13_lv_pmos w=1u l=0.5u
XMn5 out n4 vss vss sg13_lv_nmos w=1u l=0.5u

* dummy buffer inputs on n1 to n4
* Same gate as ring_buffer's input NMOS, drain and source on vss, so every stage sees the load of out.
XMd1 vss n1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XMd2 vss n2 vss vss sg13_lv_nmos w=0.3u l=0.5u
XMd3 vss n3 vss vss sg13_lv_nmos w=0.3u l=0.5u
XMd4 vss n4 vss vss sg13_lv_nmos w=0.3u l=0.5u

.ends starved_ring
