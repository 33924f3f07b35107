# A PTAT ring that started just after the request gave a short count flagged valid

The self-checking logic bench starts the PTAT ring at stepped delays after an accepted start. When the
ring's first edge came after the flat domain had raised its count request, but early enough to
acknowledge it before flat count 16, the PTAT count missed every edge the ring would have had between
the request and its first edge, and the conversion still ended with timeout low. With the PTAT ring at
114.1 MHz, the flat ring at 45.7 MHz and a window of 40, the bench saw codes from 97 down to 63 where 100
was right, for ring starts from about 260 ns to 560 ns after the accepted start. A 42.6 MHz PTAT ring
against a 95.4 MHz flat ring gave 13 to 16 where 17 or 18 was right. The ack_late flag only catches a
ring that starts after flat count 16. No deadline on the acknowledge can close the gap, because a fast
ring that started two flat cycles late acknowledges as early as a slow ring that ran all along.

The PTAT domain now has ptat_alive, set by the ring's first edge after the clear. The flat domain copies
its inverse into ptat_late as the request rises, and a conversion with ptat_late ends with done and
timeout, as one with ack_late does. The clear ends one clk cycle (100 ns) before arm rises, so a running
ring has at least four edges before the request even at 42.6 MHz. If the ring happens to start just as
the request rises, ptat_late may take either value, and the count is then short by at most one.

| Register | Clock | Meaning |
|---|---|---|
| ptat_alive | clk_ptat | the PTAT ring has had an edge since the last clear |
| ptat_late | rising request | ptat_alive was low when the request rose |

The fix costs one more register on the PTAT ring clock. Its data input stays high once set, so it now
stops its own clock through a latch-based gate, whose latch still sees every ring edge (2.9 µW in the
routed power report at 66 MHz, against 4.2 µW for the register clocked alone). The path from ptat_alive
to ptat_late crosses from clk_ptat to the request and is asynchronous, like the one from ptat_enable to
ack_flat.

The handshake moved off the ring rate later, and ptat_alive and ptat_late went with it. Now the clk
domain opens the PTAT gate for one clk cycle before it arms the flat gate, and a probe count of zero ends
the conversion with timeout. The PTAT count starts on the request's rise at the gate cell itself, so a
ring that pauses between the probe and the request gives a short count only when the pause is too short
for the stall watch, which the datasheet bounds.
