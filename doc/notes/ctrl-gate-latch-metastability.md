# Metastability of the clock-gate latches

Each ring clock reaches its counter through a gate cell, the kit's sg13g2_lgcp_1. Its latch is
transparent while the ring clock is low, and its NAND and output inverter pass the clock while the
latched enable (int_gate) is high. The enables are asynchronous to the ring clocks. The flat gate takes
arm from the clk domain, and the PTAT gate takes request from the flat domain or probe from the clk
domain, so every conversion has three rising and three falling enable edges, and any of them can land
on the rising ring edge that closes a latch.

The gate_latch testbench sweeps the enable edge against that closing edge with the kit's cell netlists
(the gate cell driving one sg13g2_dfrbpq_1 clock pin, wired as the counter's first stage with its
toggle inverter, and sg13g2_buf_1 drivers on clock and enable). It finds the balance point by bisection
and times the decision from the clock crossing VDD/2 to the latch's storage pair (int_gate and net1)
being VDD/2 apart. Between 1e-19 s and 1e-13 s from the balance point the delay follows
t = tau ln(T/dt) on both sides. One enable edge, uniform over the clock period T_clk, then leaves the
latch undecided later than t with probability (T0/T_clk) exp(-t/tau), where T0 is the sum of the two
sides' T.

| Corner | tau | T0, rising enable | T0, falling enable |
|---|---|---|---|
| typical (tt, 25 C, 1.2 V) | 54 ps | 60 ps | 140 ps |
| slow (ss, 125 C, 1.08 V) | 101 ps | 75 ps | 156 ps |

These figures come from `make gate-latch`, on the schematic (kit cell netlists, no extraction), at tt
25 C 1.2 V and ss 125 C 1.08 V. The slow corner is the slow library's corner, 10% under the 1.2 V rail.
The latch keeps its state through a clocked inverter of 0.42 um devices in series, which we take to be
why tau is long for a 130 nm cell.

## Late decisions

A decision that comes late but inside the clock's high half moves the gated count by at most one ring
cycle, because the edge is either counted or not, and the reading tolerates one count. At the fastest
ring rate (120 MHz, T_clk 8.3 ns), which bounds the slower rates, the probability that one of the six
enable edges of a conversion leaves its latch undecided 1 ns after the closing edge is 6.5e-10 at typical
and 4.2e-6 at slow.

A late decision for 1 does not shorten the gated pulse, because an undecided int_gate already opens the
NAND part way and the gated clock rises with the ring clock. So the case we first feared, a decision for
1 close to the clock's fall that leaves a runt, does not arise here.

## Clipped and split pulses

A decision for 0 after the gated clock has risen cuts the pulse short. A pulse counts as a runt when
it crosses VDD/2 at the gate's output but is narrower there than the min_pulse_width (high) of the
sg13g2_dfrbpq_1 CLK pin, 0.105 ns in the typical library and 0.175 ns in the slow one. On a rising enable
the decision for 0 keeps the old level, and no pulse reached VDD/2 at any offset. On a falling enable an
edge 1.0 ps to 4.5 ps (typical) or 1.8 ps to 6.3 ps (slow) before the balance point leaves a runt. This is
the cell's ordinary setup window rather than deep metastability.

On a falling enable the latch can also decide late for 1, the old level. Within 1e-17 s of the balance
point at both corners, the gated clock rose, fell after about 0.37 ns (0.8 ns at slow) and rose again,
and the first stage toggled twice, so one ring edge was counted twice. At 1e-16 s it toggled once.

| Event, per conversion at 120 MHz | Typical | Slow |
|---|---|---|
| latch undecided 1 ns after the edge, all six edges | 6.5e-10 | 4.2e-6 |
| runt on a rising enable, three edges | 0 | 0 |
| runt on the request's fall | 4.1e-4 | 5.4e-4 |
| split pulse on the request's fall | 1.2e-9 to 1.2e-8 | 1.2e-9 to 1.2e-8 |

The request's fall is the falling edge that matters. arm falls only after the request has fallen, when
the window count is no longer used, and the probe count only has to be nonzero. When the request falls,
the PTAT counter's first stage gets a runt in about 4 conversions in 10,000 at 120 MHz, and 2 in 10,000
at the 66 MHz of the PTAT ring at typical, 25 C. The split pulse's range is set by the decade steps of
the sweep. At every sampled offset the first stage either kept its state, toggled once or, for the split
pulse, toggled twice without a glitch on its output, so each case moves the code by at most one count
beyond the window's own quantisation.

## What was not run

The bench has no extracted parasitics, no wire load and no mismatch, and it covers only the two
corners above. The first stage's response was sampled only at the decade offsets of the sweep, which put
one point inside the typical runt window (a 0.105 ns pulse, no toggle) and none inside the slow one, so
a runt that leaves the stage itself undecided, or one that glitches count[0] and clocks the second stage,
is not excluded. Pulses whose peak stays below VDD/2 were counted as no pulse. The runt limit is the
Liberty min_pulse_width at the gated clock's slew measured in an earlier version of the bench with a
separate latch and AND cell (27 ps typical, 40 ps slow). The sweep uses one clock and enable slew (50 ps
source edges through sg13g2_buf_1), a 1 ps maximum time step and reltol 1e-5, and takes about 17 minutes
in one ngspice process.
