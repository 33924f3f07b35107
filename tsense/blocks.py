"""Block benches that the model is built from: the bias generator with its rings, and both ring instances."""

from .spice import ROOT
from .waveform import MeasurementError, frequency, ratio, read_table, rising_edges

# One ring on its fed rail as in bias_mirror: the bench current with a copy's output resistance of
# about 20 MOhm, raised by what that resistance takes so that the ring gets exactly the current asked,
# and the rail's 3 pF. The buffer's bias line comes from a pcas diode at the ring current over 4.5, as
# the mirror bank's pcas branch runs beside the copies.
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
XMbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=10u
Ibias pbias 0 {{{current_ua}u/4.5}}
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


# The bias generator at its operating point with both rails held by sources near their running level:
# it gives each copy's current to within about 1% (the buffers' kickback on the PTAT gate line is
# missing) and the drop across each pi filter's resistor, which the frame's start needs.
OPERATING_POINT = """
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xbias vdd 0 i_ptat i_flat pbias_ptat pbias_flat tsense_bias
Vrail_ptat i_ptat 0 {rail}
Vrail_flat i_flat 0 {rail}
.control
option temp = {temp}
op
let i_ptat_ua = i(vrail_ptat) * 1e6
let i_flat_ua = i(vrail_flat) * 1e6
let drop_ptat_v = v(xbias.ptat_drain) - v(i_ptat)
let drop_flat_v = v(xbias.flat_drain) - v(i_flat)
echo "i_ptat_ua = $&i_ptat_ua"
echo "i_flat_ua = $&i_flat_ua"
echo "drop_ptat_v = $&drop_ptat_v"
echo "drop_flat_v = $&drop_flat_v"
.endc
"""
RAIL_GUESS = 0.45

# Both rings of tsense_rings, two separately drawn instances, each fed from the bench through a
# copy's output resistance into the rail's 3 pF, and stepped by a tenth of its current at 1 us. The
# meter sits between the rail capacitor and the ring, so its mean is the ring's own current in each
# window even while the rail still moves, and the first window waits 0.6 us for the rail to come
# within a few millivolts of its level, so the ring's own rail capacitance takes no share. Both
# buffers take their bias line from one pcas diode at the PTAT current over 4.5, as pbias_ptat and
# pbias_flat both come from pcas.
RINGS = """
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Ifeed_ptat vdd feed_ptat pwl(0 {ptat_a}u 1u {ptat_a}u 1.01u {ptat_b}u)
Rsource_ptat vdd feed_ptat 20meg
XCrail_ptat feed_ptat 0 cap_cmim w=45u l=45u
Vmeter_ptat feed_ptat rail_ptat 0
Ifeed_flat vdd feed_flat pwl(0 {flat_a}u 1u {flat_a}u 1.01u {flat_b}u)
Rsource_flat vdd feed_flat 20meg
XCrail_flat feed_flat 0 cap_cmim w=45u l=45u
Vmeter_flat feed_flat rail_flat 0
XMbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=10u
Ibias pbias 0 {{{bias}u/4.5}}
Xrings vdd 0 rail_ptat rail_flat pbias pbias clk_ptat clk_flat tsense_rings
Cpin_ptat clk_ptat 0 5f
Cpin_flat clk_flat 0 5f
.ic v(feed_ptat)={rail} v(feed_flat)={rail} v(xrings.ring_ptat)=0 v(xrings.ring_flat)=0
.control
option temp = {temp}
* solver settings of the whole-circuit benches (make tolerance)
option reltol = 1e-3 method = trap
set wr_singlescale
set wr_vecnames
save i(vmeter_ptat) i(vmeter_flat) v(rail_ptat) v(rail_flat) v(clk_ptat) v(clk_flat)
tran 20p 1.6u 0 200p
meas tran ptat_a avg i(vmeter_ptat) from=0.6u to=1u
meas tran ptat_b avg i(vmeter_ptat) from=1.2u to=1.6u
meas tran flat_a avg i(vmeter_flat) from=0.6u to=1u
meas tran flat_b avg i(vmeter_flat) from=1.2u to=1.6u
meas tran rail_ptat_a avg v(rail_ptat) from=0.6u to=1u
meas tran rail_ptat_b avg v(rail_ptat) from=1.2u to=1.6u
meas tran rail_flat_a avg v(rail_flat) from=0.6u to=1u
meas tran rail_flat_b avg v(rail_flat) from=1.2u to=1.6u
wrdata {table} v(clk_ptat) v(clk_flat)
let ptat_a_ua = ptat_a * 1e6
let ptat_b_ua = ptat_b * 1e6
let flat_a_ua = flat_a * 1e6
let flat_b_ua = flat_b * 1e6
echo "ptat_a_ua = $&ptat_a_ua"
echo "ptat_b_ua = $&ptat_b_ua"
echo "flat_a_ua = $&flat_a_ua"
echo "flat_b_ua = $&flat_b_ua"
echo "ptat_a_v = $&rail_ptat_a"
echo "ptat_b_v = $&rail_ptat_b"
echo "flat_a_v = $&rail_flat_a"
echo "flat_b_v = $&rail_flat_b"
.endc
"""
RING_WINDOWS = ((0.6e-6, 1.0e-6), (1.2e-6, 1.6e-6))
RING_STEP = 1.1
BIAS_RINGS = ROOT / "benches" / "bias_rings.inc"

# The bias generator loaded by both running rings, which is the whole analog circuit, wired by the
# include that the benches share. The
# include leaves the top level out, since the simulator's netlist already has it. Each rail and each
# copy's drain starts at its running level from the ring bench and the operating point: from 0.5 V
# the flat rail took about 2 us to settle at 100 C and its current read 0.7% high meanwhile. Each
# current is the mean of its copy's drain current over 0.3 us to 0.8 us, metered ahead of the pi
# filter where it is smooth. The ring meters' spiky current over a window of no whole number of periods read up to 0.16% off, which
# left 0.3 C of fit residual in the typical trim. A long run also writes the clock edges for a
# transistor reading over the 5 us window from 0.5 us.
FRAME = """
Vsupply supply 0 {vdd}
.include {bias_rings}
.ic v(xrings.ring_ptat)=0 v(xrings.ring_flat)=0 v(i_ptat)={rail_ptat} v(i_flat)={rail_flat}
+ v(ptat_drain)={drain_ptat} v(flat_drain)={drain_flat}
.control
option temp = {temp}
* solver settings of the whole-circuit benches (make tolerance)
option reltol = 1e-3 method = trap
set wr_singlescale
set wr_vecnames
save i(vcopy_ptat) i(vcopy_flat)
+ v(rail_ptat) v(rail_flat) v(clk_ptat) v(clk_flat)
tran 50p {stop}u 0 200p
meas tran ptat avg i(vcopy_ptat) from=0.3u to=0.8u
meas tran flat avg i(vcopy_flat) from=0.3u to=0.8u
meas tran rail_ptat avg v(rail_ptat) from=0.3u to=0.8u
meas tran rail_flat avg v(rail_flat) from=0.3u to=0.8u
wrdata {table} v(clk_ptat) v(clk_flat)
let i_ptat_ua = ptat * 1e6
let i_flat_ua = flat * 1e6
echo "i_ptat_ua = $&i_ptat_ua"
echo "i_flat_ua = $&i_flat_ua"
echo "rail_ptat_v = $&rail_ptat"
echo "rail_flat_v = $&rail_flat"
.endc
"""

# Noise of the ratio of the two currents, i_ptat/I_P - i_flat/I_F, at the operating point. The rails
# are held at their running level by noiseless sources, so only the bias generator's noise is seen.
# The default KLU solver breaks .noise.
NOISE = """
Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 1
Xbias vdd 0 i_ptat i_flat pbias_ptat pbias_flat tsense_bias
Vrail_ptat i_ptat 0 {rail_ptat}
Vrail_flat i_flat 0 {rail_flat}
Hptat fraction_ptat 0 Vrail_ptat {scale_ptat}
Hflat fraction_flat 0 Vrail_flat {scale_flat}
.control
option temp = {temp}
option sparse
set wr_singlescale
set wr_vecnames
noise v(fraction_ptat, fraction_flat) Vsupply dec 10 1 100meg
setplot previous
wrdata {table} onoise_spectrum
let points = length(onoise_spectrum)
echo "noise_points = $&points"
.endc
"""


def _figure(figures, name, bench):
    try:
        return figures[name]
    except KeyError as error:
        raise MeasurementError(f"the {bench} printed no {name}") from error


def _positive(values, what):
    for name, value in values.items():
        if not value > 0:
            raise MeasurementError(f"{what} gave {name} = {value:g}")
    return values


def operating_point(simulator, temp, vdd):
    """Approximate copy currents and the pi filters' drops, with the rails held at RAIL_GUESS."""
    figures = simulator.run(f"operating point at {temp} C, {vdd} V", OPERATING_POINT.format(vdd=vdd, temp=temp, rail=RAIL_GUESS))
    return _positive({name: _figure(figures, key, "operating point") * scale
                      for name, key, scale in (("i_ptat", "i_ptat_ua", 1e-6), ("i_flat", "i_flat_ua", 1e-6),
                                               ("drop_ptat", "drop_ptat_v", 1.0), ("drop_flat", "drop_flat_v", 1.0))},
                     f"the operating point at {temp} C")


def rings(simulator, temp, vdd, currents, tag):
    """Both ring instances at two currents each: {ring: ((I_a, f_a, vring_a), (I_b, f_b, vring_b))}."""
    table = f"rings_{tag}.dat"
    feeds = {}
    for name, current in zip(("ptat", "flat"), currents):
        leak = (vdd - RAIL_GUESS) / 20e6
        feeds[f"{name}_a"] = (current - leak) * 1e6
        feeds[f"{name}_b"] = (current * RING_STEP - leak) * 1e6
    body = RINGS.format(vdd=vdd, temp=temp, bias=currents[0] * 1e6, rail=RAIL_GUESS, table=table, **feeds)
    figures = simulator.run(f"rings at {temp} C, {vdd} V", body)
    clocks = read_table(simulator.folder / table)
    points = {}
    for name in ("ptat", "flat"):
        edges = rising_edges(clocks["time"], clocks[f"v(clk_{name})"], vdd / 2)
        pair = []
        for window, (start, stop) in zip("ab", RING_WINDOWS):
            current = _figure(figures, f"{name}_{window}_ua", "ring bench") * 1e-6
            rail = _figure(figures, f"{name}_{window}_v", "ring bench")
            _positive({"current": current, "rail": rail}, f"the {name} ring at {temp} C")
            pair.append((current, frequency(edges, start, stop), rail))
        points[name] = tuple(pair)
    return points


def running_rail(points, current):
    """The rail level of a ring at a current, between the ring bench's two points."""
    (current_a, _, rail_a), (current_b, _, rail_b) = points
    return rail_a + (rail_b - rail_a) * (current - current_a) / (current_b - current_a)


def frame(simulator, temp, vdd, stop_us, tag, rails, drops):
    """Bias currents and rail levels with the rings running, from rails and drains at their running level."""
    table = f"frame_{tag}.dat"
    body = FRAME.format(vdd=vdd, temp=temp, stop=stop_us, table=table, bias_rings=BIAS_RINGS,
                        rail_ptat=rails[0], rail_flat=rails[1],
                        drain_ptat=rails[0] + drops[0], drain_flat=rails[1] + drops[1])
    figures = simulator.run(f"frame at {temp} C, {vdd} V", body)
    result = _positive({name: _figure(figures, key, "frame") * scale
                        for name, key, scale in (("i_ptat", "i_ptat_ua", 1e-6), ("i_flat", "i_flat_ua", 1e-6),
                                                 ("rail_ptat", "rail_ptat_v", 1.0), ("rail_flat", "rail_flat_v", 1.0))},
                       f"the frame at {temp} C")
    result["table"] = simulator.folder / table
    return result


def transistor_ratio(frame_result, vdd, start=0.5e-6, stop=5.5e-6):
    """X of the whole circuit over its 5 us window, from a long frame's clock edges."""
    table = read_table(frame_result["table"])
    x, f_ptat, f_flat = ratio(table, "v(clk_ptat)", "v(clk_flat)", vdd / 2, start, stop)
    return x


def noise(simulator, temp, vdd, currents, rails, tag):
    """Frequencies and the density of i_ptat/I_P - i_flat/I_F, per root hertz."""
    table = f"noise_{tag}.dat"
    body = NOISE.format(vdd=vdd, temp=temp, rail_ptat=rails[0], rail_flat=rails[1],
                        scale_ptat=1 / currents[0], scale_flat=1 / currents[1], table=table)
    figures = simulator.run(f"noise at {temp} C", body)
    spectrum = read_table(simulator.folder / table, scale="frequency")
    if "onoise_spectrum" not in spectrum:
        raise MeasurementError("the noise bench wrote no onoise_spectrum")
    if len(spectrum["frequency"]) != _figure(figures, "noise_points", "noise bench"):
        raise MeasurementError("the noise table and the bench disagree on its length")
    return spectrum["frequency"], spectrum["onoise_spectrum"]
