* tsense analog supply power while both rings run, the extracted macro on the logic's clock port nets
.include $ROOT/circuits/tsense.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xmacro vdd 0 clk_ptat clk_flat tsense

* conversion logic's clock port nets
* Each is a gate cell's clock pin and the routed wire (flow bench parasitics: 6.8 fF and 10.3 fF of wire,
* 12.6 fF and 16.1 fF in all). The gate cells and their enables run from a supply of their own, so that
* their power stays in the logic's figure.
Vlogic vdd_logic 0 {vdd}
Xgate_ptat gclk_ptat clk_ptat vdd_logic vdd_logic 0 sg13g2_lgcp_1
Xgate_flat gclk_flat clk_flat vdd_logic vdd_logic 0 sg13g2_lgcp_1
Cwire_ptat clk_ptat 0 6.8f
Cwire_flat clk_flat 0 10.3f

* One output held low starts each ring, and each rail starts near its running level. The rails settle
* within a few hundred nanoseconds and the bias lines recover from the buffers' first edges within
* about 2 us, so the mean is taken from 2.5 us.
.ic v(xmacro.xrings.ring_ptat)=0 v(xmacro.xrings.ring_flat)=0 v(xmacro.i_ptat)=0.47 v(xmacro.i_flat)=0.47

.csparam vdd_level={vdd}

.control
option reltol=1e-3 method=trap
save i(vsupply) v(clk_ptat) v(clk_flat)
let half = vdd_level / 2
tran 50p 7.5u 0 200p

* mean over whole flat periods, from its first rising edge after 2.5 us to its last
meas tran first when v(clk_flat)=$&half rise=1 td=2.5u
meas tran last when v(clk_flat)=$&half rise=last
meas tran supply_current avg i(vsupply) from=$&first to=$&last
let analog_uw = -supply_current * vdd_level * 1e6
echo "analog_uw = $&analog_uw"

* ring rates over the same window
meas tran edges_ptat trig v(clk_ptat) val=$&half rise=1 td=2.5u targ v(clk_ptat) val=$&half rise=101 td=2.5u
meas tran edges_flat trig v(clk_flat) val=$&half rise=1 td=2.5u targ v(clk_flat) val=$&half rise=101 td=2.5u
let f_ptat_mhz = 100 / edges_ptat / 1e6
let f_flat_mhz = 100 / edges_flat / 1e6
echo "f_ptat_mhz = $&f_ptat_mhz"
echo "f_flat_mhz = $&f_flat_mhz"
.endc
.end
