tsense start-up alone, released by a running core's tail bias

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* tail bias as the mirror bank sets it, about I_P/4 into its 1u/4u diode
Ibias vdd nb_tail 0.5u
XMbias nb_tail nb_tail 0 0 sg13_lv_nmos w=1u l=4u

* lines held near their running level through 1 Mohm: the gate lines at the copies' VSG,
* pcas about 0.2 V lower
Vgate gate 0 {vdd-0.4}
Vcascode cascode 0 {vdd-0.62}
Vmeter_ptat gate line_ptat 0
Vmeter_ctat gate line_ctat 0
Vmeter_pcas cascode line_pcas 0
Rhold_ptat line_ptat pg_ptat 1meg
Rhold_ctat line_ctat pg_ctat 1meg
Rhold_pcas line_pcas pcas 1meg

Xstartup vdd 0 pg_ptat pg_ctat pcas nb_tail startup

.control
op
let pull_ptat_na = i(Vmeter_ptat)*1e9
let pull_ctat_na = i(Vmeter_ctat)*1e9
let pull_pcas_na = i(Vmeter_pcas)*1e9
let pull_na = max(max(abs(pull_ptat_na), abs(pull_ctat_na)), abs(pull_pcas_na))
let source_v = v(xstartup.source)
let kick_v = v(xstartup.kick)
print pull_ptat_na pull_ctat_na pull_pcas_na pull_na source_v kick_v
.endc
.end
