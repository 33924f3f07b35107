* whole-circuit frame: the analog IP fed through its rail wiring, the logic's clock pins, the rings kicked
.include $ROOT/circuits/tsense.spice

* tsense with its ring rails i_ptat and i_flat at the top level, each ring's current metered
Rsupply supply vdd 1
Xbias vdd 0 i_ptat i_flat pbias_ptat pbias_flat tsense_bias
Vmeter_ptat i_ptat rail_ptat 0
Vmeter_flat i_flat rail_flat 0
Xrings vdd 0 rail_ptat rail_flat pbias_ptat pbias_flat clk_ptat clk_flat tsense_rings

* conversion logic clock pins and wires
Cpin_ptat clk_ptat 0 5f
Cpin_flat clk_flat 0 5f

* running start
* While hold_gate is 1, 1 S ties each rail to its hold level and each buffer bias line to a 10 nF
* store on vdd. The operating point holds the rails there, so the copies' drains and the gate lines
* start at their running level with them, and each store takes its bias line's operating-point
* level, which is where the line runs. The stores carry the bias lines through the buffers' first
* edges, which without them pulled pbias and pcas down by 3 mV at the fast corner, 100 C, and pcas
* took about 2 us to recover through its diode. A store on vss instead held the lines against supply
* ripple and left the same kind of dip. All holds let go between 100 ns and 110 ns. 1 GOhm defines
* each store before the operating point reaches the gate's level.
* A deck sets vhold_ptat and vhold_flat to the running rails. It finds them in short runs with
* vhold_search at 1, which holds for the whole run, where the mean of i(vhold_ptat) over whole ring
* periods is the copy's current less the ring's.
Vhold_ptat hold_ptat 0 0.47
Vhold_flat hold_flat 0 0.47
Vhold_gate hold_gate hold_search pwl(0 1 100n 1 110n 0)
Vhold_search hold_search 0 0
Bhold_ptat i_ptat hold_ptat i = v(i_ptat, hold_ptat) * v(hold_gate)
Bhold_flat i_flat hold_flat i = v(i_flat, hold_flat) * v(hold_gate)
Cstore_ptat store_ptat vdd 10n
Cstore_flat store_flat vdd 10n
Bstore_ptat pbias_ptat store_ptat i = v(pbias_ptat, store_ptat) * v(hold_gate)
Bstore_flat pbias_flat store_flat i = v(pbias_flat, store_flat) * v(hold_gate)
Rstore_ptat pbias_ptat store_ptat 1g
Rstore_flat pbias_flat store_flat 1g

* One output held low starts each ring at once. At the operating point a ring would sit at its
* balanced midpoint and draw far more than it runs on.
.ic v(xrings.ring_ptat)=0 v(xrings.ring_flat)=0
