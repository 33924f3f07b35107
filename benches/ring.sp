ring: one starved_ring on its fed rail with its ring_buffer

* supply through its wiring
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* Fed rail as in bias_mirror: a copy's current, its output resistance and the rail's 3 pF. The
* copy's own supply is held at 1.2 V so that the figures belong to the ring and buffer alone.
Vfeed_supply vdd_feed 0 1.2
Ifeed vdd_feed vring 1.5u
Rfeed vdd_feed vring 20Meg
XCrail vring 0 cap_cmim w=45u l=45u

Xring vring 0 ring starved_ring
Vmeter_buffer vdd vdd_buffer 0
Xbuffer vdd_buffer 0 ring clk pbias ring_buffer

* buffer bias line from a pcas diode as in bias_mirror, at the ring current over 4.5 as it runs there
XMbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=10u
Ibias pbias 0 {1.5u/4.5}

* counter clock pin and its wire
Cpin clk 0 5f

.ic v(ring)=0 v(vring)=0.5

.control
save v(clk) v(vring) i(vmeter_buffer)
let results = 0

* f at 1.5 uA and 2.5 uA, at both ends of the supply
let f = vector(4)*0
let duty = vector(4)*0
let buffer = vector(4)*0
let index = 0
foreach level 1.08 1.32
 foreach current 1.5e-6 2.5e-6
  let half = $level/2
  alter vsupply dc = $level
  let bias = $current/4.5
  alter ifeed dc = $current
  alter ibias dc = $&bias
  tran 20p 2.5u 0 50p
  meas tran t_start when v(clk)=$&half rise=1 td=1.7u
  meas tran t_stop when v(clk)=$&half rise=31 td=1.7u
  meas tran t_fall when v(clk)=$&half fall=1 td=$&t_start
  meas tran vring_avg avg v(vring) from=$&t_start to=$&t_stop
  meas tran buffer_avg avg i(vmeter_buffer) from=$&t_start to=$&t_stop
  let f[index] = 30/(t_stop - t_start)/1e6
  let duty[index] = (t_fall - t_start)*30/(t_stop - t_start)
  let buffer[index] = buffer_avg*1e6
  echo "# vdd $level V, feed $current A: vring $&vring_avg V"
  let index = index + 1
 end
end
print f duty buffer

* buffer current at the operating point, 1.2 V and 1.5 uA
alter vsupply dc = 1.2
alter ifeed dc = 1.5u
alter ibias dc = {1.5u/4.5}
tran 20p 2.5u 0 50p
meas tran t_start when v(clk)=0.6 rise=1 td=1.7u
meas tran t_stop when v(clk)=0.6 rise=31 td=1.7u
meas tran buffer_avg avg i(vmeter_buffer) from=$&t_start to=$&t_stop
let buffer_nominal_ua = buffer_avg*1e6

* ratio f(2.5 uA)/f(1.5 uA) at each supply end, and the exponent k of f against I
let ratio_low = f[1]/f[0]
let ratio_high = f[3]/f[2]
let ratio_move_pct = 100*(ratio_high/ratio_low - 1)
let k = ln(ratio_low)/ln(2.5/1.5)
let duty_min = vecmin(duty)
let duty_max = vecmax(duty)
let buffer_max_ua = vecmax(buffer)
let f_low_mhz = f[0]
print ratio_low ratio_high ratio_move_pct k duty_min duty_max buffer_max_ua buffer_nominal_ua f_low_mhz
.endc

.end
