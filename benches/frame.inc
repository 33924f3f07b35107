* whole-circuit frame: the analog IP fed through its rail wiring, the logic's clock pins, the rings kicked
.include $ROOT/circuits/tsense.spice

Rsupply supply vdd 1
Xdut vdd 0 clk_ptat clk_flat tsense

* conversion logic clock pins and wires
Cpin_ptat clk_ptat 0 5f
Cpin_flat clk_flat 0 5f

* A ring at the operating point sits at its balanced midpoint with its rail about 0.2 V above the
* running level. One output held low starts it at once, and the rails start near where they run.
.ic v(xdut.xrings.ring_ptat)=0 v(xdut.xrings.ring_flat)=0 v(xdut.i_ptat)=0.5 v(xdut.i_flat)=0.5
