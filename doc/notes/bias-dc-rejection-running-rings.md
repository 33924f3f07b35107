# DC rejection of the bias currents with current-fed rings

With the rings current-fed, each copy drains through its pi filter into a ring rail that sits near
0.5 V while the ring runs. The core and converter PMOS drain into VBE, 0.74 V cold and 0.60 V hot, so
the copies' VSD matches the references' at one temperature at most, and the loops' correction for the
references' channel-length modulation fits the copies only there. The gds/I of a 16u/8u PMOS near
2 uA is 5.2 %/V at a VSD of 0.3 V and 2.6 %/V at 0.5 V, so a VSD difference of 0.1 V costs about
0.2% of current over the supply range, which is the whole 40 dB budget.

## The operating point is the wrong one

At the operating point each ring sits at its balanced midpoint and its rail is 0.15 V to 0.2 V higher
than when it runs, so a copy's VSD and its DC rejection from an .ac run are wrong by several dB. The
psrr bench therefore takes the DC figure from mean currents in a transient with the rings running
(1.08 V, then 1.32 V, rails started near their running level), and the 10 MHz figure from .ac, where
the rail capacitors set the impedance. At the fast corner, 100 C, a 10 us run and a 14 us run agreed
within 0.2 dB. At slow, -20 C they did not: runs with the supply step at 5 us, 7 us and 12 us gave
31.5 dB, 36.7 dB and 32.1 dB for i_ptat and 41.8 dB, 37.8 dB and 37.9 dB for i_flat, because the
PTAT current there still drifts by about 0.02% a microsecond after 5 us. So the DC figures carry a few
dB of uncertainty at the cold corners, and all of them stay well below 40 dB at the worst point. The
larger converter compensation and the smaller buffer input, which change the bias generator only through
its settling, moved single corner points by up to 17 dB between two sign-off runs (slow, 100 C: 52.9 dB
to 35.2 dB for i_ptat), while the worst point moved from 31.5 dB to 33.2 dB.

## Attempts

Figures are the worst DC rejection over the six corner points, schematic. Rows marked "estimate" held
the rails at their running voltage in an operating point, which is not a bench of the project and is
used only to compare the variants quickly.

| Attempt | i_ptat | i_flat | Note |
|---|---|---|---|
| pi filter with 31u of rhigh (about 100 kOhm), drains 0.17 V above VBE hot | 30.4 dB (estimate) | 39.0 dB | hot corners want a smaller drop |
| pi filter with 10u of rhigh (about 30 kOhm), kept | 31.5 dB (slow, -20 C); 33.2 dB (typical, -20 C) in the final design | 33.6 dB (fast, -20 C); 34.5 dB (fast, -20 C) in the final design | psrr bench, whole sign-off runs; cold corners want a larger drop |
| PMOS level shift (4u/1u and 20u/1u) between copy and filter | 0 dB to 27 dB | | the shift was 0.45 V and put the copies in triode |
| references, copies and OTA loads at L = 16u, twice the width | 35.6 dB (estimate) | 37 dB | the core's own movement now dominates |
| OTA1 loads at 8u and 7u instead of 10u, to match their VSG to the core PMOS | 29.8 dB and 27.7 dB (estimate) | | shifts the core's movement down at every corner; its spread from cold to hot stays |

The core itself moves. Alone, with a fixed tail bias, the voltage across R1 falls by 0.85% from 1.08 V
to 1.32 V at slow, -20 C (`signoff sim signoff/dvbe_core.toml core_alone --corner slow --at
vdd=1.08,1.32`, extracted and schematic alike). In the whole bias generator the tail current's own
supply dependence cancels most of that, and the core's current moves by -0.17% (slow, -20 C) to +0.28%
(fast, 100 C), about 37 dB on its own at the worst point. OTA1's systematic offset is what moves. Its load diode and output sit at different VSG (59 mV apart
in the core-alone bench, about 10 mV in the whole bias generator), so its input pair works at unequal
VDS and the offset follows VDD through their gds. Changing the load width shifts the core's movement at
every corner alike but leaves its spread of about 0.45% between cold and hot. So no drain resistor,
copy length or load width can reach
40 dB at every corner point until OTA1's offset stops moving with VDD, and the two psrr DC rows stay in
the pending list with their best figures.

What the supply shift needs is that both currents move alike. With 10u resistors the fractional
movements of i_ptat and i_flat differ by at most 0.16% over the six corner points (estimate), against
0.38% with 31u.
