* tsense top level, the leaf blocks wired together

* bias generator with both loops open at their ports, for the stability bench
.subckt tsense_bias_open vdd vss i_ptat i_flat pbias_ptat pbias_flat pg_ptat pg_core pg_ctat pg_drive
+ ptat_copy ptat_drain flat_copy flat_drain
Xcore vdd vss pg_ptat pg_core pcas vbe r2_top nb_tail dvbe_core
Xconverter vdd vss vbe r2_top pg_ctat pg_drive pcas nb_tail vbe_converter
Xstartup vdd vss pg_ptat pg_ctat pcas nb_tail startup
Xmirror vdd vss pg_ptat pg_ctat pcas i_ptat i_flat pbias_ptat pbias_flat nb_tail
+ ptat_copy ptat_drain flat_copy flat_drain bias_mirror
.ends tsense_bias_open

* bias generator: each loop and each copy joined at its port pair
.subckt tsense_bias vdd vss i_ptat i_flat pbias_ptat pbias_flat
Xloops vdd vss i_ptat i_flat pbias_ptat pbias_flat pg_ptat pg_ptat pg_ctat pg_ctat
+ ptat_drain ptat_drain flat_drain flat_drain tsense_bias_open
.ends tsense_bias

* two identical rings on their fed rails, each with its buffer
.subckt tsense_rings vdd vss i_ptat i_flat pbias_ptat pbias_flat clk_ptat clk_flat
Xring_ptat i_ptat vss ring_ptat starved_ring
Xbuffer_ptat vdd vss ring_ptat clk_ptat pbias_ptat ring_buffer
Xring_flat i_flat vss ring_flat starved_ring
Xbuffer_flat vdd vss ring_flat clk_flat pbias_flat ring_buffer
.ends tsense_rings

.subckt tsense vdd vss clk_ptat clk_flat
Xbias vdd vss i_ptat i_flat pbias_ptat pbias_flat tsense_bias
Xrings vdd vss i_ptat i_flat pbias_ptat pbias_flat clk_ptat clk_flat tsense_rings
.ends tsense
