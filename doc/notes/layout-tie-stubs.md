# Tie stubs placed beside a device's own stub merged their vias

The substrate and n-tap strips reach their vss or vdd track through their own Metal2 stub. In the first
drawings that stub sat at the end of the strip, next to the tail or driver device's stub to the same
track. In dvbe_core the two stubs were 0.07 um apart, so their Via2 cuts merged into one shape that V2.a
refused (at x = 43.4 um). In vbe_converter the stubs were 0.45 um apart, and their 0.4 um pads left
notches that M2.b and M3.b flagged.

Both nets were the same, so the channel router's own check, which only compares stubs of different nets,
let them through. Each tie stub now sits over a gap where no other stub of the channel passes (x = 41.5 um
in dvbe_core, x = 3.0 um in vbe_converter and startup), and all three blocks pass DRC.
