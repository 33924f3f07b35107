# Clock wiring of the macro took the power past its row

The power bench joined the extracted leaves through the top subcircuits and put 5 fF on each clock, so
it saw neither the macro's routing nor the conversion logic's port nets. Simulated on the assembled
macro's own extraction, with each clock on the routed logic's net (a sg13g2_lgcp_1 clock pin on a supply
of its own, plus 6.8 fF and 10.3 fF of wire), the analog part took 23.9 µW at typical, 25 C, and with the
routed report's 36.7 µW the total was 60.6 µW against the 60 µW row (`signoff sim` on commit db87e3b).

## Cause

Both clocks left their buffers on neighbouring Metal3 lanes above the ring pair, ran side by side for
about 90 µm to the routing channel, and dropped on neighbouring Metal4 columns to pins beside the supply
pins. In the macro's extraction clk_ptat carried 21.3 fF and clk_flat 16.3 fF, 9.4 fF of it between the
two. A coupling capacitor between two clocks is charged by the edges of both, and every femtofarad on a
clock costs about 0.075 µW at the typical ring rate.

## Fix

Each clock now leaves its buffer on a lane of its own, the PTAT clock outward to the left and the flat
clock outward to the right, and drops on Metal4 just beyond the buffers' side risers straight to its own
pin on the bottom edge. The two clocks are about 29 µm apart and never share a lane or column. In the
macro's extraction each now carries about 3.9 fF and 0.1 fF lies between them. The power bench reads
21.6 µW and the total is 58.3 µW (`signoff sim` on commit f15a136), with the rings at the same 53.3 MHz
and 51.7 MHz. With the gate cells simulated from the kit's extracted layout rather than its netlist, the
CI run on commit 611da5a reads 21.5 µW and 58.1 µW.

The whole-circuit benches other than power still join the extracted leaves through the top subcircuits,
so the move of the clock wiring changes none of their figures.
