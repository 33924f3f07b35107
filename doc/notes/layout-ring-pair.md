# The ring pair drawn

Each starved_ring is a column of seven rows on a 1.9 µm pitch: a dummy row, stages 1 to 5 and another
dummy row. A row holds the vring n-tap, the PMOS, the NMOS, the 0.3u/0.5u buffer-input dummy and the
substrate tie. The assembly places the flat ring as the PTAT ring mirrored about a vertical axis, so the
twins' substrate tie columns merge and stage k of one ring sits 4 µm from stage k of the other, and each
ring_buffer sits above its ring in the ring's orientation. The ring's NWell is on vring and the buffer's on
vdd, as two separate wells.

Extracted, a ring carries 7.9 fF of wiring (about 1.4 fF on each of n1 to n4, 2.8 fF on out and 3.2 fF on
vring) and a buffer 5.0 fF. That is close to the 0.6 fF a node and 2 fF on vring that the schematic had
estimated, so the whole circuit's rates moved by less than 0.5% at typical (make trim, committed as ce10eed:
42.36 MHz against 42.56 MHz for the PTAT ring at -20 C, model at the typical corner).

## What went wrong on the way

- **Gate contacts did not fit.** The kit helper's two contacts 0.6 µm apart fall outside a 0.5 µm or
  0.13 µm gate. The ring and buffer use one contact on a poly head instead.
- **Dummies were not shorted.** The first ring's dummy strips missed their gate pads, so LVS saw extra
  devices. A bar now ties both strips to the pad.
- **pSD and Metal1 notches.** The PMOS column's own pSD shapes left 0.30 µm gaps between rows (pSD.b), and
  thin node bars left Metal1 notches beside the gate pads (M1.b). One pSD covers the whole column, and
  those stretches are drawn at full width.
- **The buffer's load cost duty cycle above its n-tap.** With the 0.7u/5u load above the n-tap the duty
  cycle fell by 0.06. At the left end of the PMOS row it costs about 0.03. Its pSD then overlapped the
  n-tap, which made a parasitic pnp, so the n-tap moved up by 0.1 µm.
- **Labels off their metal.** The buffer's vss and vdd labels sat where a long tap's Metal1 does not reach,
  which left the substrate untied in LVS. The labels now sit on the metal.

The planted layout fault of the ring pair draws stage 3's NMOS at 0.7u instead of 1u. A 2u device does not
fit the 1.9 µm row pitch, so the narrower width keeps the fault a pure width error. LVS of starved_ring
catches it ("XMn3 is sg13_lv_nmos W=1 L=0.5 in the schematic and W=0.7 L=0.5 in the layout").
