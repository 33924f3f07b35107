tsense ring buffer alone, driven like the ring's out

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* ring out: 0 to 0.5 V at 50 MHz with 2 ns edges, through a stage's output resistance
Vring drive 0 pulse(0 0.5 5n 2n 2n 8n 20n)
Rring drive ring 20k

* bias line from a pcas diode, at the ring current over 4.5
XMbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=10u
Ibias pbias 0 {1.5u/4.5}

Xbuffer vdd 0 ring clk pbias ring_buffer

* counter clock pin and its wire
Cpin clk 0 5f

.control
tran 10p 300n
let half = mean(v(vdd))/2
meas tran t_in when v(ring)=0.25 fall=1 td=200n
meas tran t_rise when v(clk)=$&half rise=1 td=$&t_in
meas tran t_fall when v(clk)=$&half fall=1 td=$&t_rise
meas tran t_next when v(clk)=$&half rise=2 td=$&t_in
let duty = (t_fall - t_rise)/(t_next - t_rise)
let delay_ns = (t_rise - t_in)*1e9
print duty delay_ns
.endc

.end
