* tsense macro at its pins, the reading from one quiet run
.include $ROOT/circuits/tsense.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Xmacro vdd 0 clk_ptat clk_flat tsense

* conversion logic clock pins and wires
Cpin_ptat clk_ptat 0 5f
Cpin_flat clk_flat 0 5f

* One output held low starts each ring, and each rail starts near its running level. The rails then
* settle through their own time constant of a few hundred nanoseconds, and the bias lines recover
* from the buffers' first edges within about 2 us, so the window starts at 2.5 us.
.ic v(xmacro.xrings.ring_ptat)=0 v(xmacro.xrings.ring_flat)=0 v(xmacro.i_ptat)=0.47 v(xmacro.i_flat)=0.47

.csparam vdd_level={vdd}

.control
option reltol=1e-3 method=trap
set wr_singlescale
set wr_vecnames
save v(clk_ptat) v(clk_flat)
tran 50p 7.5u 0 200p
wrdata macro1.dat v(clk_ptat) v(clk_flat)
echo "runs 1" > macro.values
echo "vdd1 $&vdd_level" >> macro.values
echo "start1 2.5e-6" >> macro.values
echo "stop1 7.5e-6" >> macro.values
.endc
.end
