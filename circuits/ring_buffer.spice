* ring_buffer: restores the ring's 0 to vring swing to a full-swing clock
.subckt ring_buffer vdd vss in out pbias

* level restorer
* 0.3u/0.5u input, with four dummies of it on the ring. Its gate-drain overlap kicks the ring's last
* stage each time mid swings, and at 0.5u the ring's f(2.5 uA)/f(1.5 uA) moved 0.06% over the supply
* range at the fast corner, twice as much as at 0.3u.
XMin mid in vss vss sg13_lv_nmos w=0.3u l=0.5u
* 0.7u/5u on its own filtered copy of pcas: 1.4 times the pcas diode's W/L, about 0.4 uA at 25 C.
* A short gate holds little channel charge. At 1.4u/10u the loads' gates pulled pcas down by 8 mV when
* the buffers started, which moved the copies' current by about 0.2% for microseconds.
XMload mid pbias vdd vdd sg13_lv_pmos w=0.7u l=5u

* skewed inverter
* Strong NMOS and weak PMOS put its threshold low, because mid falls fast through XMin and rises
* slowly on the load current; this evens the two edges' delays.
XMi1n restored mid vss vss sg13_lv_nmos w=0.4u l=0.13u
XMi1p restored mid vdd vdd sg13_lv_pmos w=0.15u l=0.4u

* output inverter, drives the counter clock pin
XMi2n out restored vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi2p out restored vdd vdd sg13_lv_pmos w=0.6u l=0.13u

.ends ring_buffer
