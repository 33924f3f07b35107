tsense bias loop stability, Middlebrook double injection

.include $ROOT/circuits/tsense.spice
.include $ROOT/benches/bias_rings.inc

* supply
Vsupply supply 0 {vdd}

* current injection beside each probe of the include, on the gate side
Iinject_core 0 pg_core dc 0 ac 0
Iinject_converter 0 pg_drive dc 0 ac 0

.control
save v(pg_ptat) v(pg_core) i(vprobe_core) v(pg_ctat) v(pg_drive) i(vprobe_converter)

* voltage injection in both probes, then current injection
alter @vprobe_core[acmag] = 1
alter @vprobe_converter[acmag] = 1
ac dec 20 1 1g
alter @vprobe_core[acmag] = 0
alter @vprobe_converter[acmag] = 0
alter @iinject_core[acmag] = 1
alter @iinject_converter[acmag] = 1
ac dec 20 1 1g

* T = (Tv Ti - 1)/(Tv + Ti + 2), positive at DC for negative feedback
let tv_core = -ac1.v(pg_ptat)/ac1.v(pg_core)
let ti_core = -ac2.i(vprobe_core)/(ac2.i(vprobe_core) + 1)
let t_core = (tv_core*ti_core - 1)/(tv_core + ti_core + 2)
let tv_conv = -ac1.v(pg_ctat)/ac1.v(pg_drive)
let ti_conv = -ac2.i(vprobe_converter)/(ac2.i(vprobe_converter) + 1)
let t_conv = (tv_conv*ti_conv - 1)/(tv_conv + ti_conv + 2)
let gain_core = vdb(t_core)
let phase_core = cph(t_core)*180/pi
let gain_conv = vdb(t_conv)
let phase_conv = cph(t_conv)*180/pi

* last 0 dB crossing; no crossing leaves the figures unprinted
meas ac core_ugf when gain_core=0 fall=last
meas ac core_phase find phase_core when gain_core=0 fall=last
meas ac converter_ugf when gain_conv=0 fall=last
meas ac converter_phase find phase_conv when gain_conv=0 fall=last
let core_pm_deg = 180 + core_phase
let converter_pm_deg = 180 + converter_phase
let core_ugf_mhz = core_ugf/1e6
let converter_ugf_mhz = converter_ugf/1e6
let core_dc_db = gain_core[0]
let converter_dc_db = gain_conv[0]
print core_pm_deg core_ugf_mhz converter_pm_deg converter_ugf_mhz core_dc_db converter_dc_db
.endc
.end
