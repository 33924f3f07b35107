# Port pads on adjacent tracks broke the Metal2 and Metal3 spacing

The first drawn dvbe_core put each port label on a 0.6 um Via2 pad at the right end of its Metal3 track.
The channel tracks are on a 0.8 um pitch, so the pads of pg_ptat, pg_core and vbe, which end side by side,
left 0.2 um between them, under the 0.21 um of M2.b and M3.b. The kit's DRC deck flagged two pairs at
x = 80.4 um in the first `signoff run signoff/dvbe_core.toml`.

The port pads are now 0.5 um square (0.25 um2, still above the Metal2 minimum area), which leaves 0.3 um
between pads on neighbouring tracks. The three blocks pass DRC with them.
