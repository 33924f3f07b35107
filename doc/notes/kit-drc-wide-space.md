# The kit's DRC deck misses two of the checks that our layout script makes

The IHP SG13G2 KLayout DRC deck (section 5.16 Metal1, rule M1.e) was run in flat and in deep mode on a
small cell with a 0.4 um wide Metal1 line 0.21 um from a second 0.4 um line and a 0.31 um line 0.21 um
from a 0.16 um line, both over a 1.5 um run. It reported the second gap only. The deck checks the metal
against its own wide part with shielding on, and between two wide lines the wide part's edges coincide
with the metal's and shield the gap. The same construction is used for M1.f, Mn.e, Mn.f and TM2.bR.

In the same cell, an N+ strip reaching from 10 um to 30 um from a contacted substrate tie passed LU.b
(section 7.2 Latch-up). The deck passes every N+ shape that touches the tie region grown by 20 um,
however far its other end lies.

The project's own measurement (`python3 -m tsense.layout_rules`) checks without shielding, counts each
gap once, and measures every part of an N+ shape. It reported both gaps and the strip (lu_b_worst_um =
30). A clean run of the kit's deck is therefore no proof that these rules are met, so the script's
figures are the ones we sign off.
