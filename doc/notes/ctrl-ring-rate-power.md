# The counters take more than the power row allows

The routed power report at the typical library gives the conversion logic well above the 60 uW of
the power row, against 26 uW in the plan. Nearly all of it is clock power of registers at the ring
rate: each such register costs about 4.2 uW at 66 MHz in OpenSTA's report, each first counter stage
about 6.7 uW, and a register at the 10 MHz system clock about 0.6 uW. The plan assumed one or two
registers a ring domain, while the logic needs the first counter stage, a two-register synchroniser
and the late-ring flag in the PTAT domain, and the first counter stage, the request, and two
synchronisers in the flat domain.

The power pass also notes that OpenSTA adds the default internal-power group of a flip-flop's clock
pin to its conditional groups, so this clock power is counted about twice. With the default groups
removed from a copy of the library the first cut read 53.3 uW. That figure is an estimate and is not
the row's figure.

| Attempt | Change | Power |
|---|---|---|
| 1 | first cut: a clock tree on each ring clock, eight registers at the ring rate | 78.8 uW |
| 2 | no tree on the ring clocks, which the flow now declares only after the tree is built, so the ports drive their few registers through one input buffer; ptat_alive, arm_flat and ack_flat stop their own clocks through latch-based gates; the window-end registers at half the flat rate (needed for setup) | 80.2 uW |
| 3 | as 2, without the window-end valid register | 76.9 uW |

A first try of attempt 2 gated the three clocks with plain AND gates. Their enable falls just after
the clock edge, which OpenSTA reports as a clock-gating hold miss of -1.57 ns at the fast library, and
the flow inserted eight delay cells trying to repair it, so the gates became latch-based.

The input buffers that replaced the trees take about 5.4 uW, most of it the clock net's own load, and
each latch-based gate about 2.8 uW against 4.2 uW for the register it stops. What is left is the
intrinsic cost of this handshake: the PTAT synchroniser and the request must see every ring edge. The
row stays open. A design that meets it needs the handshake off the ring clocks, for example a
synchroniser on a divided ring clock with the count's first stage gated by an integrated clock gate.
