tsense start-up alone, released by a running core's tail bias

* supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* tail bias as the mirror bank sets it, about I_P/4 into its 1u/4u diode
Ibias vdd nb_tail 0.65u
XMbias nb_tail nb_tail 0 0 sg13_lv_nmos w=1u l=4u

* gate lines held near their operating point through 1 Mohm
Vline line 0 {vdd-0.62}
Vmeter_ptat line line_ptat 0
Vmeter_ctat line line_ctat 0
Rhold_ptat line_ptat pg_ptat 1meg
Rhold_ctat line_ctat pg_ctat 1meg

Xstartup vdd 0 pg_ptat pg_ctat nb_tail startup

.control
op
let pull_ptat_na = i(Vmeter_ptat)*1e9
let pull_ctat_na = i(Vmeter_ctat)*1e9
print pull_ptat_na pull_ctat_na
.endc
.end
