# The start-up transient aborts in the npn13G2 model

Every start-up run stops with "Timestep too small" in one of the core's npn13G2 instances, between 7 us
and 29 us into the run, at every corner tried. The circuit waveforms are smooth up to that point (the core
is up by 8 us at typical, -20 C, and i_ptat is within a few percent of its final value).

Runs made outside signoff on the start-up deck at typical, -20 C:

| Change | Result |
|---|---|
| none (gear, reltol 1e-4) | aborts at 9.28 us |
| trapezoidal integration, maxord 2, itl4 100 | aborts at 9.1 us to 9.3 us |
| reltol 1e-3, or rshunt, abstol and vntol relaxed | aborts at 7.6 us to 17.5 us |
| self-heating off (selft=0) | aborts at 14.2 us to 14.7 us |
| smooth exponential ramp instead of the linear one | aborts at 6.8 us |
| 2 pF across the supply, or the bias on its own filtered rail | aborts at 7.9 us to 12.7 us |
| rings replaced by two NMOS diodes | runs to 20 us |

So the abort needs the oscillating rings on the same supply, and no integration setting removed it.
The kit's public issue tracker has a report of the same abort with npn13G2 in a mixed transient ("Convergence issues in transient simulation with switched HBT devices"). The startup row
stays in the pending list with this reason, and the gate-line slew at slow is not measured yet.

## With the current-fed rings

The start-up bench now ramps the whole circuit with both current-fed rings oscillating, and no run has
aborted. Every ramp run went to 21 us and every reference run to 5 us, with no "timestep too small", at
slow, typical and fast and at -20 C and 100 C (`signoff sim signoff/tsense.toml startup --corner C --at
temp=T`, with the extracted core, converter and start-up), and in the same six runs with the smaller PTAT
gate resistor of the note "The PTAT gate line sets the start-up time at slow, -20 C". So the abort
belonged to the per-stage starved stages of the first cut, as the trial suggested.

One trace of it is left. While solving the ramp run's initial operating point, at zero supply, ngspice
still prints "The temperature limiting function received NaN" (a message it shows only once a run), and
it finishes that point and the reference run's with dynamic gmin stepping. The transients show no NaN. We did not look for the device that produces
it, because the operating point converges and the figures do not depend on it.
