# The counters take more than the power row allows

The routed power report at the typical library gave the first conversion logic well above the 60 uW of
the power row, against 26 uW in the plan. Nearly all of it was clock power of registers at the ring
rate: each such register cost about 4.2 uW at 66 MHz in OpenSTA's report, each first counter stage
about 6.7 uW, and a register at the 10 MHz system clock about 0.6 uW. That logic needed the first
counter stage, a two-register synchroniser and the late-ring flag in the PTAT domain, and the first
counter stage, the request and two synchronisers in the flat domain.

| Attempt | Change | Power |
|---|---|---|
| 1 | first cut: a clock tree on each ring clock, eight registers at the ring rate | 78.8 uW |
| 2 | no tree on the ring clocks, which the flow now declares only after the tree is built, so the ports drive their few registers through one input buffer; ptat_alive, arm_flat and ack_flat stop their own clocks through latch-based gates; the window-end registers at half the flat rate (needed for setup) | 80.2 uW |
| 3 | as 2, without the window-end valid register | 76.9 uW |
| 4 | handshake off the ring rate: at the ring rate only the two latch-based gates, the two first stages and the request; the request's fall synchronised in clk; ring clock ports without input buffers; a tree on clk | 55.7 uW |
| 5 | as 4, with the kit's integrated clock gate (sg13g2_lgcp_1) in place of each latch and AND cell, and a third one on clk that stops the ten control registers while the rings count | 49.4 uW |
| 6 | as 5, with code held at zero until done, so the output buffers no longer follow the PTAT count | 46.4 uW |
| 7 | as 6, without a clock tree on clk, which now reaches only four cells | 45.1 uW |

Attempts 4 to 7 are `make flow` runs on the design of the time, at typ_1p20V_25C with the ring clocks at
66.3 MHz and 63.1 MHz and the activity of one conversion of 12,500 flat cycles. Attempt 7 is the design
as it stands, and the power row is met. A first try of attempt 2 gated the three clocks with plain AND
gates, which OpenSTA reports as a clock-gating hold miss of -1.57 ns at the fast library, so those
gates became latch-based. Between attempts 6 and 7 we also held the window compare's low count bits
behind a mask until their last 16 cycles came. Synthesis folded the mask back into the compare even with
keep on the wires, it saved about 0.6 uW of switching, and it was taken out again.

## What is left

In attempt 7 the cells that must see every ring edge take about 40 uW: each first counter stage 6.4 to
6.9 uW, the request 4.0 uW, each gate cell 2.3 to 2.8 uW and the later ripple stages of both counters
15.5 uW. The clk domain takes 3.4 uW and the ring domains' registers off the ring rate 1.4 uW. So at
these ring rates the logic cannot come below about 40 uW, while the total power goal leaves 38.9 uW
beside the analog part's 21.1 uW. That goal stays open. The ring-rate share scales with the ring
frequencies, and rings near 55 MHz at typical, as the architecture's budget assumes, would bring the
logic to about 38 uW.

OpenSTA adds the default internal-power group of a flip-flop's clock pin to its conditional groups, so
this clock power is counted twice. In a one-off check outside the flow, the routed netlist and activity
of attempt 7 with the default group taken out of the clock pins of the flip-flops in a copy of the
typical library read 33.1 uW against 45.1 uW. That figure is not the row's, which stays the stock
report's.

## Slower rings close the total

The cascoded bias generator slowed the rings to 53.4 MHz (PTAT) and 51.9 MHz (flat) at typical, 25 C
(conversion bench of `make reading`, with the core, converter and start-up extracted), as low as the
33 MHz floor of the PTAT ring at slow, -20 C allows. The flow's power pass at those rates reads
37.7 uW, with no change to the logic: 7.58 uW for the PTAT ring rate, 12.65 uW for the flat ring
rate, 12.88 uW for the later ripple stages, 1.15 uW for the ring domains off the ring rate and
3.41 uW for the clk domain (`make flow`). With the analog part that meets the total power goal of
60 uW, but with less than the 4 uW of margin that the plan asked for. The ring-rate groups still take
0.31 uW per MHz of both rings together, as before, and the 33 MHz floor at slow, -20 C holds the rings
near 53 MHz at typical rather than the plan's 51 MHz.

Those groups were sorted by a netlist reader of our own. The power pass now sorts the cells itself with
OpenSTA's queries (all_registers -clock, get_cells, get_fanout and report_power -instances). Run on the
same routed logic and activity, its groups read the same figures to 0.01 uW and the same cell counts.

## The end probe and the window registers

Holding the PTAT count at the window's end, the end probe and the window registers taken at the start
(notes "A PTAT ring that stopped near the window's end gave a short code flagged valid" and "The window
pin was read live") add 35 registers, two gate cells and their logic, all in the clk domain and clocked
once a conversion. The power pass read 37.91 uW: 8.05 uW for the PTAT ring rate, 12.65 uW for the flat
ring rate, 12.74 uW for the later ripple stages, 1.13 uW for the ring domains off the ring rate and
3.33 uW for the clk domain (flow bench of the sign-off run on commit 1711256). Gathering the window and
hold registers into one module changed no logic function, only the placement, and the pass then read
36.65 uW: 7.47 uW, 12.10 uW, 12.61 uW, 1.12 uW and 3.34 uW in the same order (flow bench on commit
9ff8825, twice with the same result). So placement alone moves the figure by about 1.3 uW, more than the
new registers cost. With the analog part's 19.5 uW the total is 56.2 uW.
