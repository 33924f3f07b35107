# A PTAT ring that stopped near the window's end gave a short code flagged valid

The fifth design review found that a PTAT ring that stops for good in about the last 1.6 µs of the
window ends the conversion with done, no timeout and a legal code, up to about 0.8% low (about 2.5 C at
the hot end) in the 12,500-cycle window of a 250 µs conversion. The stall watch ticks every 0.8 µs and
ends with the window, so a stop after its last tick is never seen.

After the request's fall has come through the synchroniser, the clk domain now takes the PTAT count into
registers of its own (code_held in hold_register, clocked once a conversion through its own gate behind
the control gate), then opens the PTAT gate for one clk cycle, as the start's probe does, and after one
more cycle alive takes whether the counter moved. A running ring moves it by at least three edges at 33
MHz; a dead one ends the conversion with timeout and code 0. code reads the held registers. No second
gate cell is used: the kit's gate cell costs about 2.5 µW at the ring rate whether it is open or not.
done now rises three clk cycles later than before.

The first cut of this fix wired the PTAT count straight to the hold registers' D pins. Their internal
power followed the count at the ring rate, and the flow's power pass read 39.11 µW, 1.4 µW above the
landed 37.7 µW, against the 1 µW that the change may add. The count now reaches the hold registers and
the probe compare through AND gates that are open only while the clk domain listens (arm low, or the
window ended), and the pass read 37.91 µW (sign-off run on commit 1711256, typical library, rings at
53.4 MHz and 51.9 MHz). With the window and hold registers gathered into one module, which changed only
the placement, it reads 36.65 µW (flow bench on commit 9ff8825).

logic_bench stops the PTAT ring for good at 90%, 95%, 97% and 99% of a 2,000-cycle window at the slow
and the fast rate pairs, and at 99% of a 12,500-cycle window at both. Every such conversion must end
with timeout and code 0. Against the logic as it stood before, the 99% stops in a 2,000-cycle window, at
the slow and the fast rate pair, ended with done and no timeout (codes 1,779 and 2,350). The stops at 90%
to 97%, and at 99% of a 12,500-cycle window, where 1% is more than 1.6 us, were already seen by the stall
watch.

A stall that ends before the window does may still go unseen below the length that the datasheet
states.
