tsense starved ring alone on its fed rail

* Fed rail as in bias_mirror: a copy's current, its output resistance and the rail's 3 pF, from a
* copy supply held at 1.2 V
Vfeed_supply vdd_feed 0 1.2
Ifeed vdd_feed vring 1.5u
Rfeed vdd_feed vring 20Meg
XCrail vring 0 cap_cmim w=45u l=45u

Xring vring 0 ring starved_ring

* the buffer's input gate
XMbuffer_in 0 ring 0 0 sg13_lv_nmos w=0.3u l=0.5u

* The rail settles with a time constant of about 0.2 us from 0.5 V, so the count starts at 0.8 us.
.ic v(ring)=0 v(vring)=0.5

.control
tran 20p 1.25u 0 50p
meas tran t_start when v(ring)=0.25 rise=1 td=0.8u
meas tran t_stop when v(ring)=0.25 rise=21 td=0.8u
meas tran vring_v avg v(vring) from=t_start to=t_stop
let f_mhz = 20/(t_stop - t_start)/1e6
print f_mhz vring_v
.endc

.end
