# The window pin was read live

The fifth design review found that the timer's overrun compare and the ring-rate window compare read the
window pin live, so a value written while busy ended the running conversion with timeout. A
microcontroller writes its configuration registers whenever its software runs.

window[15:0] is now taken into clk-domain registers (window_taken) when a start is accepted, clocked once
a conversion through its own gate in window_register behind the control gate, and every compare reads
those registers. A value written while busy applies to the next conversion. window_taken changes only
while arm is low and the flat gate is closed, so the crossing into the flat domain is declared in the
constraints with that reason.

logic_bench changes the window pin to a smaller value, to a larger one and to 0 at a random time while
busy, at the slow, fast and typical rate pairs, and checks the code against the window of the start. It
then starts right after each smaller or larger change, with the changed value taken, and once with the pin written
in the clk cycle of the start. Against the logic as it stood before, all nine changes while busy ended
with timeout or ran on to the bench's wait limit, and the three starts after a larger value failed too.
