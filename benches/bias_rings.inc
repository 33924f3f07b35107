* bias generator feeding both running rings, loops joined by probes and ring rails metered

* supply wiring
Rsupply supply vdd 1

* bias generator, each loop joined again by a zero-volt probe that the stability bench drives
Xbias vdd 0 i_ptat i_flat pbias_ptat pbias_flat pg_ptat pg_core pg_ctat pg_drive
+ ptat_copy ptat_drain flat_copy flat_drain tsense_bias_open
Vprobe_core pg_ptat pg_core dc 0 ac 0
Vprobe_converter pg_ctat pg_drive dc 0 ac 0

* copies' currents, metered between each cascode's drain and its pi filter, where they are smooth
Vcopy_ptat ptat_copy ptat_drain 0
Vcopy_flat flat_copy flat_drain 0

* ring rails, metered where the currents leave the pi filters
Vmeter_ptat i_ptat rail_ptat 0
Vmeter_flat i_flat rail_flat 0
Xrings vdd 0 rail_ptat rail_flat pbias_ptat pbias_flat clk_ptat clk_flat tsense_rings

* conversion logic clock pins and wires
Cpin_ptat clk_ptat 0 5f
Cpin_flat clk_flat 0 5f
