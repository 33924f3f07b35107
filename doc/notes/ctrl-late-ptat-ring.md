# A PTAT ring that started during a conversion gave a short count flagged valid

When the PTAT ring started only after the flat domain had raised its count request, the request was
already high when the PTAT domain woke, so the PTAT count began late. The smoke bench saw code 176 with
timeout low, where about 211 was right.

The flat domain now sets ack_late when no acknowledge has come by flat count 16, and such a conversion
ends with timeout. A running PTAT ring acknowledges within about 7 flat cycles. Every accepted start also
clears both ring domains, so no stale count or handshake carries into the next conversion.

The handshake moved off the ring rate later, and ack_late went with it. A PTAT ring that is not running
at the start is now found by the clk domain's one-cycle probe count, and one that stops inside the
window by the stall watch.
