# The start-up reference must wait for the PTAT gate line

The start-up bench compares the ramp run's currents with a reference run at full VDD, in which both rings
are started by holding one node of each at zero in the operating point. The reference needs the rings
running, because a ring left at its balanced midpoint draws a current that the running circuit never
draws. In a reference deck without the kick at slow, -20 C, both rings stayed at their midpoint for 8 us,
the PTAT rail sat at 0.79 V instead of 0.53 V, and i_ptat was 1.214 uA against 1.264 uA with the rings
kicked (3.9% low).

When the rings start, the buffers' PMOS loads change their gate charge. That charge comes from the buffer
bias lines, which hang off the PTAT gate line through XRB_ptat and XRB_flat, and the line then returns to
its operating point through the gate filter, with a time constant near 3 us at slow, -20 C. With the first
buffer load (6.4u/8u) pgf_ptat dipped by about 4 mV, and the reference's i_ptat was still falling by 0.8%
per microsecond between 4 us and 5 us. With the present 1.5u/2u load the same reference is within 0.2%
from 0.25 us on and moves by less than 0.05% after 1.5 us.

So the reference now runs for 5 us and takes its values from the last microsecond. The bench prints no
settle_us unless the means over 3 us to 4 us and over 4 us to 5 us agree within 0.1% for both currents,
so a reference that has not settled fails the row instead of moving it.

These figures are from the schematic at slow, -20 C, in reference-only decks built from the run folder of
`signoff sim signoff/tsense.toml startup --corner slow --at temp=-20`. The midpoint and 6.4u/8u figures
are from the circuit of the first current-fed commit, with 31u pi-filter resistors.
