# Cascoded references and copies on one line pcas

The core pair, the converter driver and every copy in the mirror bank are now cascoded alike. The lower
devices run at the core pair's density (64u/8u at I_P, weak to moderate inversion) and every cascode at
16u/2u per I_P, all with their gates on pcas. pcas is made in the mirror bank by a long, narrow PMOS diode
(1u/10u) that a copy of the tail bias sinks (about I_P/6), with 0.6 pF to vdd. Every lower device then sits
at the same VSD, the pcas diode's VSG less the cascode's, whatever it drains into, so a copy sees exactly
the reference's VSG and VSD and follows it whatever the loop corrects.

Figures below are from trial runs of the schematic with our own kit header (`Simulator.at_corner`): an
operating point of the bias generator with both rails held at 0.45 V, at the three corners and both
temperature ends, at 1.08 V and 1.32 V.

| Corner | i_ptat moves | i_flat moves | lower VSD at 1.08 V | cascode VSD at 1.08 V (core) |
|---|---|---|---|---|
| typical, -20 C | -0.029% (56.9 dB) | -0.002% (78.6 dB) | 0.14 V to 0.15 V | 0.19 V |
| typical, 100 C | +0.061% (50.3 dB) | +0.026% (57.7 dB) | 0.23 V to 0.25 V | 0.26 V |
| slow, -20 C | -0.075% (48.5 dB) | -0.016% (62.2 dB) | 0.13 V to 0.14 V | 0.19 V |
| slow, 100 C | +0.036% (55.0 dB) | +0.014% (63.1 dB) | 0.22 V to 0.24 V | 0.26 V |
| fast, -20 C | +0.020% (60.2 dB) | +0.011% (64.9 dB) | 0.14 V to 0.16 V | 0.18 V |
| fast, 100 C | +0.092% (46.8 dB) | +0.040% (53.9 dB) | 0.24 V to 0.27 V | 0.24 V |

The landed design moved i_ptat by 0.42% at slow, -20 C in the same kind of trial. The two currents' movements
now differ by at most 0.06% (slow, -20 C), against 0.16% before.

## What went wrong on the way

- **The first pcas diode left the cascodes in triode.** A 0.5u/20u diode at about I_P/6 sat 0.85 V below
  vdd at typical, 25 C, so the core's lower device took 0.35 V and its cascode 0.04 V. At 1u/10u the diode
  sits 0.55 V to 0.68 V below vdd over the corners, which gives the lower devices 0.13 V to 0.27 V and the
  cascodes at least 0.18 V at 1.08 V. A diode at lower density than the cascodes would have asked for a
  negative VSD and let the bias generator run down once the start-up released, so the narrow diode keeps a
  margin the other way too.
- **The converter lost its margin to OTA2's mirror pole.** With OTA2's loads widened to 10u/8u to match the
  new driver's density, their gates put a mirror pole near the loop's 1 MHz crossing and the converter kept
  59.7 degrees at slow, -20 C (stability bench, schematic). At 2.5u/2u, the same W/L at a quarter of the
  area, it keeps 70.6 degrees there and at least 71 degrees elsewhere, and the core keeps 88 degrees.
- **The buffers kicked the copies.** The buffers' loads hung off the PTAT copy gate line. With the copies
  four times wider that line sits at a VSG of only 0.35 V to 0.44 V, and when the buffers start switching
  their loads' gate charge moves it by about 0.4 mV, which the gate filter returns over microseconds. In a
  whole-circuit trial at slow, -20 C the copies' current fell by 0.8% over 5 us after the start and X by
  0.4%. The loads now take their gates from pcas, each through its own rhigh and cap, where a kick reaches
  no copy's current: the same trial settled the copy current within 0.01% by 2 us.
- **The buffer load sets the duty cycle.** On pcas the load's current follows I_P as before. At 4u/10u
  (about 1.9 uA) the input NMOS could not pull mid down at the hot corners and the clock stuck high; 2u/10u
  gave duty cycles up to 0.71 and 1.2u/10u down to 0.36 (whole-circuit trial, six corner points). The W/L
  of 1.4u/10u gave 0.42 to 0.60, but its gates hold enough channel charge that the buffers' first edges
  pulled pcas down by 8 mV, which moved the copies' current by about 0.2% for microseconds after every
  start. The load is now 0.7u/5u, the same W/L at a quarter of the gate area: pcas dips by 0.7 mV, and
  the ring bench reads duty cycles of 0.47 to 0.58 at the crossings (`make crossings`).
- **The slower rings needed 4% more current.** With the PTAT copy at 45u (0.7 I_P) the PTAT ring ran at
  32.7 MHz at slow, -20 C, 1.08 V, below the 33 MHz that keeps 10% over the resolution row. At 47u it runs
  at 33.7 MHz at 1.08 V and 1.32 V, and at 53.4 MHz (PTAT) and 51.9 MHz (flat) at typical, 25 C, where
  the analog circuit draws 16.4 uA (19.6 uW).

A smaller buffer input (0.15u/0.25u, half the overlap) halved the ring's f(2.5 uA)/f(1.5 uA) movement over
the supply at fast, 100 C (-0.064% to -0.039%, with the 1.4u/10u load) but sped the rings by 6% with the
lighter dummies and left the slow corner's duty cycle at 0.72, so it was not kept. With the 0.7u/5u load
the movement is at most 0.019% at the crossings.
