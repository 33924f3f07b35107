tsense start-up from a 10 us supply ramp, with the rings oscillating

.include $ROOT/circuits/tsense.spice
.include $ROOT/benches/bias_rings.inc

* supply, ramped from zero
Vsupply supply 0 pwl(0 0 10u {vdd})

* ring kick
* The reference run starts from the operating point at full VDD, where each ring sits at its balanced
* midpoint. Holding one node of each ring at zero there starts them. At the ramp's start it is zero anyway.
.ic v(xrings.ring_ptat)=0 v(xrings.ring_flat)=0

.control
* Trapezoidal integration at the sign-off's reltol 1e-4: 29% to 31% less CPU than gear with the extracted
* core, converter and start-up, and the settling time within 0.08 us of it (note "The start-up bench
* keeps reltol 1e-4").
option method=trap
save v(supply) i(Vmeter_ptat) i(Vmeter_flat) v(xbias.xmirror.pgf_ptat) v(xbias.xmirror.pgf_ctat)

* ramp run
tran 5n 21u
let ramp_end = time[length(time) - 1]
let vfull = v(supply)[length(v(supply)) - 1]
alter @vsupply[pwl] = [ 0 $&vfull 10u $&vfull ]

* running means of the ramp run
* Each current is averaged by two 100 ns running means in cascade, a 200 ns triangle centred on the
* time it is plotted at, which leaves about 0.05% of the rings' switching ripple. The double integral
* goes onto the 5 ns grid, not the current itself, because the grid is coarser than the ring's edges.
* linearize takes its grid from the last transient, so it must come before the reference run.
let charge_area_ptat = integ(integ(i(Vmeter_ptat)))
let charge_area_flat = integ(integ(i(Vmeter_flat)))
let gate_ptat = v(xbias.xmirror.pgf_ptat)
let gate_ctat = v(xbias.xmirror.pgf_ctat)
linearize charge_area_ptat charge_area_flat gate_ptat gate_ctat
wrdata startup_currents.dat charge_area_ptat charge_area_flat gate_ptat gate_ctat

* reference run at full VDD, rings oscillating
* The buffers' load gates take a little charge from the PTAT gate line when they start switching, and
* the gate filter returns it over a few microseconds. So the reference runs 5 us, and it counts only if
* its means over 3 us to 4 us and over 4 us to 5 us agree within 0.1%.
tran 5n 5u
let ref_end = time[length(time) - 1]
let charge_area_ptat = integ(integ(i(Vmeter_ptat)))
let charge_area_flat = integ(integ(i(Vmeter_flat)))
let gate_ptat = v(xbias.xmirror.pgf_ptat)
let gate_ctat = v(xbias.xmirror.pgf_ctat)
linearize charge_area_ptat charge_area_flat gate_ptat gate_ctat

* reference values, triangle means averaged over 4 us to 5 us
let last = length(time) - 1
let width = 20
let window = time[width] - time[0]
let t = time[width,last-width]
let mean_ptat = (charge_area_ptat[2*width,last] - 2*charge_area_ptat[width,last-width] + charge_area_ptat[0,last-2*width])/(window*window)
let mean_flat = (charge_area_flat[2*width,last] - 2*charge_area_flat[width,last-width] + charge_area_flat[0,last-2*width])/(window*window)
let size = length(t)
let index = vector(size)
let third = vecmin((t lt 3e-6)*(size - 1) + index)
let fourth = vecmin((t lt 4e-6)*(size - 1) + index)
let ptat_ref = mean(mean_ptat[fourth,size-1])
let flat_ref = mean(mean_flat[fourth,size-1])
let gate_ptat_ref = mean(gate_ptat[fourth+width,last])
let gate_ctat_ref = mean(gate_ctat[fourth+width,last])
let ptat_ref_ua = ptat_ref*1e6
let flat_ref_ua = flat_ref*1e6
let ptat_ref_drift_pct = (ptat_ref/mean(mean_ptat[third,fourth]) - 1)*100
let flat_ref_drift_pct = (flat_ref/mean(mean_flat[third,fourth]) - 1)*100
print ptat_ref_ua flat_ref_ua ptat_ref_drift_pct flat_ref_drift_pct

* triangle means on the ramp's grid
setplot tran2
let last = length(time) - 1
let width = 20
let window = time[width] - time[0]
let t = time[width,last-width]
let mean_ptat = (charge_area_ptat[2*width,last] - 2*charge_area_ptat[width,last-width] + charge_area_ptat[0,last-2*width])/(window*window)
let mean_flat = (charge_area_flat[2*width,last] - 2*charge_area_flat[width,last-width] + charge_area_flat[0,last-2*width])/(window*window)
let size = length(t)
let index = vector(size)

* errors against the reference
* 0.6 mV on a copy gate is 1% of its current at the largest gm/Id of the copies (16.6 /V, at 1 uA
* and -20 C), so the gate lines are held to that.
let error_ptat = abs(mean_ptat/tran4.ptat_ref - 1)
let error_flat = abs(mean_flat/tran4.flat_ref - 1)
let error_gate_ptat = abs(gate_ptat[width,last-width] - tran4.gate_ptat_ref)/0.6e-3*0.01
let error_gate_ctat = abs(gate_ctat[width,last-width] - tran4.gate_ctat_ref)/0.6e-3*0.01

* last time outside 1%
let ptat_settle_us = t[vecmax((error_ptat gt 0.01)*index)]*1e6
let flat_settle_us = t[vecmax((error_flat gt 0.01)*index)]*1e6
let gate_ptat_settle_us = t[vecmax((error_gate_ptat gt 0.01)*index)]*1e6
let gate_ctat_settle_us = t[vecmax((error_gate_ctat gt 0.01)*index)]*1e6
print ptat_settle_us flat_settle_us gate_ptat_settle_us gate_ctat_settle_us

* lowest current once the core has started
* Started means the mean first reached 90% of the reference, so a figure near 90 shows no dip.
let ptat_start = vecmin((mean_ptat lt 0.9*tran4.ptat_ref)*(size - 1) + index)
let flat_start = vecmin((mean_flat lt 0.9*tran4.flat_ref)*(size - 1) + index)
let ptat_start_us = t[ptat_start]*1e6
let flat_start_us = t[flat_start]*1e6
let ptat_min_pct = vecmin(mean_ptat[ptat_start,size-1])/tran4.ptat_ref*100
let flat_min_pct = vecmin(mean_flat[flat_start,size-1])/tran4.flat_ref*100
print ptat_start_us flat_start_us ptat_min_pct flat_min_pct

* largest error over the last half microsecond
let tail = vecmin((t lt 20.4e-6)*(size - 1) + index)
let ptat_error_end = vecmax(error_ptat[tail,size-1])
let flat_error_end = vecmax(error_flat[tail,size-1])
let ptat_end_error_pct = ptat_error_end*100
let flat_end_error_pct = flat_error_end*100
print ptat_end_error_pct flat_end_error_pct

* no figure unless both runs reached their end, the reference is steady and both currents end within 1%
let ref_steady = (abs(tran4.ptat_ref_drift_pct) lt 0.1) & (abs(tran4.flat_ref_drift_pct) lt 0.1)
if (tran1.ramp_end gt 20.99e-6) & (tran3.ref_end gt 4.99e-6) & ref_steady & (ptat_error_end lt 0.01) & (flat_error_end lt 0.01)
  let settle_us = (ptat_settle_us + flat_settle_us + abs(ptat_settle_us - flat_settle_us))/2
  print settle_us
end
.endc
.end
