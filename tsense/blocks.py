"""Block benches that the trim and the model are built from: bias currents and one ring's frequency."""

import numpy as np

from .waveform import MeasurementError

# Mean currents with the rings running. At an operating point the rings sit at their balanced
# midpoint, with rails about 0.2 V higher than when they run, and the copies' currents differ by
# up to 0.7%. Only means are taken, so the loose tolerance costs no needed accuracy.
BIAS = """
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xbias vdd 0 i_ptat i_flat pbias_ptat pbias_flat tsense_bias
Vmeter_ptat i_ptat i_ptat_ring 0
Vmeter_flat i_flat i_flat_ring 0
Xrings vdd 0 i_ptat_ring i_flat_ring pbias_ptat pbias_flat clk_ptat clk_flat tsense_rings
Cpin_ptat clk_ptat 0 5f
Cpin_flat clk_flat 0 5f
.ic v(xrings.ring_ptat)=0 v(xrings.ring_flat)=0 v(i_ptat)=0.5 v(i_flat)=0.5
.control
option temp = {temp}
option reltol = 1e-3
save i(vmeter_ptat) i(vmeter_flat)
tran 1n 6u 0 2n
meas tran ptat avg i(vmeter_ptat) from=4u to=6u
meas tran flat avg i(vmeter_flat) from=4u to=6u
let i_ptat_ua = ptat * 1e6
let i_flat_ua = flat * 1e6
echo "i_ptat_ua = $&i_ptat_ua"
echo "i_flat_ua = $&i_flat_ua"
.endc
"""

# One ring on its fed rail as in bias_mirror: the bench current with a copy's output resistance of
# about 20 MOhm, raised by what that resistance takes so that the ring gets exactly the current asked,
# and the rail's 3 pF. The buffer's bias line comes from a PMOS diode of the copies' size.
RING = """
.param source_ua = {current_ua}
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Ifeed vdd vring_source dc {{source_ua*1u}}
Rsource vdd vring_source 20meg
Vmeter vring_source vring 0
XCrail vring 0 cap_cmim w=45u l=45u
Xring vring 0 ring starved_ring
Xbuffer vdd 0 ring clk pbias ring_buffer
XMbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=8u ng=2
Ibias pbias 0 {current_ua}u
Cpin clk 0 5f
.ic v(ring)=0 v(vring)=0.5
.control
option temp = {temp}
op
let leak = (v(vdd) - v(vring_source)) / 20e6
alter ifeed dc = {current_ua}e-6 - leak
save v(clk) i(vmeter)
tran 20p {stop}n 0 50p
meas tran first when v(clk)={half} rise=1 td={settle}n
meas tran last when v(clk)={half} rise={last} td={settle}n
meas tran current avg i(vmeter) from={settle}n to={stop}n
let f_mhz = {periods} / (last - first) / 1e6
let i_ua = current * 1e6
echo "f_mhz = $&f_mhz"
echo "i_ua = $&i_ua"
.endc
"""


def bias_currents(simulator, temp, vdd):
    """i_ptat and i_flat into the running rings, in amperes."""
    figures = simulator.run(f"bias currents at {temp} C", BIAS.format(vdd=vdd, temp=temp))
    try:
        return figures["i_ptat_ua"] * 1e-6, figures["i_flat_ua"] * 1e-6
    except KeyError as error:
        raise MeasurementError(f"the bias bench printed no {error}") from error


def ring_frequency(simulator, current, temp, vdd, periods=30):
    """One ring with its buffer fed from the bench at a given current, in hertz."""
    # the rail settles in about a microsecond, then count periods of a ring of 33 MHz or more
    settle_ns = 1200
    stop_ns = settle_ns + periods * 30
    body = RING.format(current_ua=current * 1e6, vdd=vdd, temp=temp, half=vdd / 2,
                       periods=periods, last=1 + periods, settle=settle_ns, stop=stop_ns)
    figures = simulator.run(f"ring at {current * 1e6:.3f} uA, {temp} C", body)
    try:
        frequency, measured = figures["f_mhz"] * 1e6, figures["i_ua"] * 1e-6
    except KeyError as error:
        raise MeasurementError(f"the ring bench printed no {error}") from error
    if not np.isclose(measured, current, rtol=2e-3):
        raise MeasurementError(f"the ring drew {measured * 1e6:.4f} uA, not {current * 1e6:.4f} uA")
    return frequency
