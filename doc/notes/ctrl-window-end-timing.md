# The window comparison missed setup at the slow library

The first routed conversion logic compared the whole 16-bit ripple window count with window - 1 on
every flat edge. At the slow library (1.08 V, 125 C) with the 7.5 ns ring clock and the 5% derate, the
ripple reached window_count[15] at 7.25 ns, including 0.28 ns of clock tree, and the comparison added
0.94 ns. The request register's setup slack was -0.586 ns. The path is real: a window of 32769 ends on
the transition from 0x7fff to 0x8000, where every stage toggles.

Only window_count[0] is now read at the ring rate. Two registers on the falling edge of
window_count[0] (the clock of the second ripple stage) sample the upper bits [15:1] just before they
move, two flat cycles after they last moved, and store whether the count's next even and next odd
values reach window - 1. The request then takes one of the two by window_count[0]. The request still
ends on exactly the same flat edge, and the self-checking bench passes all of its 212 checks. The flow
declares the window-end registers' clock like the second ripple stage's (window_end).

At the slow library the worst setup slack is now about 1 ns, on the flow run described in the datasheet.

The handshake moved off the ring rate later. Now the low four count bits are compared at the ring rate,
and rolled and high_reached take the upper bits on the fall of window_count[3], just before they
ripple. The slow library's worst setup slack is 4.5 ns in the sign-off run described in the datasheet.
