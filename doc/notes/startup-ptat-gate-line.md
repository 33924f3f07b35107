# The PTAT gate line sets the start-up time at slow, -20 C

The copies in the mirror bank take their gates from pg_ptat and pg_ctat through XRF_ptat and XRF_ctat into
cap_cmim returned to vdd. The PTAT line carries more than its filter capacitor: the gates of XMPTAT,
XMFLAT_P and XMNB_P, and the two buffer bias lines behind XRB_ptat and XRB_flat. In the start-up bench's ramp run at
slow, -20 C on the schematic (rhigh at wcs and cold) pgf_ptat approached its final value with a time constant near 3.2 us, and
pgf_ctat with one near 1.7 us.

During the ramp the start-up pulls both gate lines down while the core cannot yet conduct, and the filtered
lines follow. At slow, -20 C the core carries current only from about 10 us. At that time pgf_ptat sat
45 mV and pgf_ctat 200 mV beyond their final values, in the direction of more current, and i_flat then
peaked near four times its final value. Reaching 0.6 mV, which is 1% of a copy's current, takes about
four more time constants on the PTAT line, and at 21 us i_ptat was still 2.3% and i_flat 2.0% high.

The start-up cannot shorten this with its present ports, because it reaches pg_ptat and pg_ctat but not
the filtered lines, and the core does not conduct earlier at that corner. So the fix is in the mirror
bank. We cut XRF_ptat to about a third (w=0.5u l=26u in place of l=77u), first in a private copy of
bias_mirror and then in the design; the start-up itself is unchanged. The whole sign-off run with the
change gave 16.06 us at slow, -20 C, the same as the private copy.

Settling with the rings oscillating, in microseconds from the start of the ramp. Each entry gives the
start-up figure (the later of the two currents), then i_ptat, i_flat, pgf_ptat and pgf_ctat. A gate line
counts as settled within 0.6 mV of its final value.

| Corner, temperature | Checkout (XRF_ptat l=77u) | XRF_ptat l=26u |
|---|---|---|
| slow, -20 C | none: both currents above 1% at 21 us | 16.06: 16.06, 15.27, 15.80, 14.47 |
| slow, 100 C | 17.82: 17.82, 16.32, 19.30, 18.46 | 13.64: 12.75, 13.64, 13.25, 15.24 |
| typical, -20 C | 17.73: 17.73, 16.93, 17.82, 16.68 | 13.17: 13.17, 12.26, 13.13, 11.22 |
| typical, 100 C | 16.12: 16.12, 13.92, 17.65, 13.71 | 12.10: 10.67, 12.10, 11.22, 13.01 |
| fast, -20 C | 12.05: 11.88, 12.05, 12.19, 12.16 | 10.95: 10.95, 9.73, 10.97, 10.00 |
| fast, 100 C | 13.93: 13.93, 12.77, 15.17, 10.17 | 10.55: 10.31, 10.55, 10.94, 11.02 |

Once a current had first reached 90% of its final value, it never fell below that again in any of these
runs, so no run showed a zero-current state. The figures come from `signoff sim signoff/tsense.toml startup
--corner C --at temp=T` with the extracted core, converter and start-up and the schematic of the other
blocks. The configuration was a private copy without the startup_diode_load row, whose ring_load parameter
the deck no longer takes. The 2.3% and 2.0% at slow, -20 C come from the same deck on the schematic.

The 10 MHz rejection is set by the pi filters on the drains, not by the gate filter, and did not move
(psrr bench). The core loop slows, because OTA1 sees more of XCF_ptat through the smaller resistor, but it
keeps its phase margin (stability bench).

| Figure | slow, -20 C, l=77u | slow, -20 C, l=26u | fast, 100 C, l=77u | fast, 100 C, l=26u |
|---|---|---|---|---|
| psrr_ptat_10mhz (dB) | 37.31 | 37.31 | 37.82 | 38.02 |
| psrr_flat_10mhz (dB) | 36.30 | 36.30 | 35.28 | 35.32 |
| core loop crossover (kHz) | 619 | 340 | 385 | 217 |
| core loop phase margin (deg) | 89.2 | 112.7 | 110.1 | 99.9 |
| converter phase margin (deg) | 63.5 | 63.5 | 104.1 | 104.6 |

These come from the schematic of the mirror bank and the extracted core, converter and start-up
(`signoff sim signoff/tsense.toml psrr` and `stability`, same corners).

The same slow line also reaches the psrr bench's DC figures, which compare the mean currents over 4 us to
5 us (at 1.08 V) and over 9 us to 10 us, after a supply step from 1.08 V to 1.32 V at 5 us. At slow, -20 C
we ran that deck to 25 us and compared triangle means over later windows with those at 1.08 V (schematic
mirror bank, extracted core, converter and start-up).

| Window | i_ptat, l=77u | i_ptat, l=26u | i_flat, l=77u | i_flat, l=26u |
|---|---|---|---|---|
| 9 us to 10 us | +0.12% | -0.53% | -0.07% | -0.21% |
| 14 us to 15 us | -0.66% | -0.58% | -0.32% | -0.28% |
| 19 us to 20 us | -0.76% | -0.62% | -0.41% | -0.33% |
| 24 us to 25 us | -0.71% | -0.56% | -0.41% | -0.29% |

So with l=77u the bench's window still sees the gate line moving, and its 42.2 dB for psrr_ptat_dc at
that corner stands for about 29 dB once settled. The smaller resistor settles within the window and gives
about 30.5 dB, so it does not cost DC rejection.
