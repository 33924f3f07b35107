# The whole-circuit benches start at their running level

The conversion, supply, ripple and power benches share one frame, which instantiates tsense_bias and
tsense_rings at the top level, so that the ring rails i_ptat and i_flat and the buffer bias lines
pbias_ptat and pbias_flat are bench nodes. Each rail carries a zero-volt meter into its ring
(i(vmeter_ptat), i(vmeter_flat)), and each rail and bias line has a hold, a 1 S element that
hold_gate switches. Before every transient that a bench judges, its control section finds the level
at which each rail runs, and the transient then starts there.

## Finding the running rails

The rails are held at a guess (0.47 V at first) in a 120 ns run. The mean of i(vhold_ptat) is the
copy's current less the ring's, and the mean of i(vmeter_ptat) is the ring's own current. Both are
taken between the first rising clock edge after 20 ns and the last one, on the integral of the
current read at the two edge times. A plain `meas avg` over the same edges took the current at the
nearest time points and scattered by about 0.05% from run to run, which is 30 uV to 60 uV of rail.

Each step moves the hold level to where the ring would take the copy's current, with the ring's
current taken as the rail to a power. That power is the one last measured between two runs 1 mV
apart or more, and 4 before any such pair. The runs stop when no step moves a rail by 2 mV, and a
seventh run is refused with an `Error:` line, so a start that does not settle fails the bench. The
law is far from the cube near the running rails: about 3.8 at fast, 100 C and about 8 at slow,
-20 C, where the rails sit near the devices' threshold. A fixed two runs left the slow, -20 C rails
6 mV and 8 mV high.

| Point | Held runs (first transient) | Held runs (later supply levels) |
|---|---|---|
| fast, 1.32 V, 100 C | 2 | 1 |
| typical, 1.2 V, 100 C | 3 | |
| slow, 1.08 V, -20 C | 4 | 1 |

## The main run

The main run's operating point has the holds closed, so the rails sit at their found levels, and the
copies' drains (one pi resistor drop above) and the gate lines settle with them. The holds open
between 100 ns and 110 ns, and the window stays at 0.5 us to 5.5 us.

The buffer bias lines are held by a 10 nF store on vdd, which charges to the line's operating-point
level. Without it, the buffers' first edges pulled pbias and pcas down by 3 mV at fast, 100 C (15 mV
with the earlier 1.4u/10u buffer loads), and pcas took about 2 us to recover through its diode. A
store on vss held the lines against the ripple bench's supply steps and left a dip of the same kind
in the rippled run.

The ripple bench now builds its square ripple from two pulse trains that both sit at 0 before the
run. A single train from -25 mV put the operating point, and every gate line with it, 25 mV below
the mean supply. The rippled run starts from the quiet run's rails, because held runs cannot
average over whole ring periods and whole ripple periods at once. At fast, 100 C the rippled rails
settled within 0.02 mV of the quiet ones.

Icarus runs only once in an ngspice process, and a second transient with d_cosim in the circuit
found no ports. The conversion bench therefore holds its logic under `.if`, runs the held runs
without it, and adds it with `alterparam` and `reset` for the conversion itself. The reset drops
the control section's options, saves and alters, so the bench sets them again.

## Study

`make frame-start` runs the frame from the schematic with our own kit header (reltol 1e-3, 100 ps
maximum step, gear, the benches' setting when these figures were made; it now takes the benches' trap
integration with a 200 ps step, and was not rerun) and takes X over 0.5 us to 5.5 us. The judged start converges the held runs until no
step moves a rail by 20 uV. The other two starts show the sensitivity and the former start.

| Point | Start | PTAT rail | Flat rail | X | Change |
|---|---|---|---|---|---|
| typical, 100 C | running rails | 0.47635 V | 0.44934 V | 1.197474 | reference |
| typical, 100 C | held to 20 uV | 0.47635 V | 0.44934 V | 1.197474 | +0.0000% |
| typical, 100 C | PTAT +0.5 mV, flat -0.5 mV | 0.47685 V | 0.44884 V | 1.197576 | +0.0085% |
| typical, 100 C | both at 0.5 V, let go at once | 0.5 V | 0.5 V | 1.194621 | -0.2382% |
| slow, -20 C | running rails | 0.51143 V | 0.51940 V | 0.901198 | reference |
| slow, -20 C | held to 20 uV | 0.51143 V | 0.51937 V | 0.901202 | +0.0005% |
| slow, -20 C | PTAT +0.5 mV, flat -0.5 mV | 0.51194 V | 0.51890 V | 0.901463 | +0.0294% |
| slow, -20 C | both at 0.5 V, let go at once | 0.5 V | 0.5 V | 0.902240 | +0.1156% |

The largest judged change is +0.0005%, against 0.01%. Each rail must start within about 0.15 mV of
its running level at slow, -20 C to hold 0.01%, because half a millivolt in opposite directions
already moves X by 0.03%. An earlier run of the same study with 5 mV in opposite
directions (and the 1.4u/10u buffer loads) moved X by 0.085% at typical, 100 C and by 0.29% to 0.32%
at slow, -20 C. From the running start, X over 0.5 us windows stays within 0.003% of its settled
value from 0.5 us on at both points.

## Run time and figures at the fast corner

CPU time of each bench at fast, 1.32 V, 100 C, schematic, one thread, with our own kit header. Before
is the former frame and decks on the same circuits, run beside the new ones.

| Bench | Transients | Before | After | Change |
|---|---|---|---|---|
| power | 1 | 32.0 s | 35.1 s | +9.7% |
| conversion | 1 | 140.1 s | 140.9 s | +0.6% |
| ripple | 2 | 135.2 s | 141.4 s | +4.6% |
| supply | 3 | 204.3 s | 211.8 s | +3.7% |
| all four | | 511.6 s | 529.2 s | +3.4% |

A held run costs about 1.5 s there, about 2% of a 5.5 us transient. The main runs cost about the same
as before, since nothing settles in them. Power's own run is only 2.5 us long, so its two held runs
are about a tenth of it.

| Figure at fast, 100 C | Before | After |
|---|---|---|
| X of the conversion run | 1.184456 | 1.185850 |
| PTAT code (window 250) | 296 | 297 |
| X spread of the supply runs, 1.08 V to 1.32 V | 0.041% | 0.041% |
| X of the rippled run against the quiet one | -0.0012% | -0.0024% |
| analog power | 40.33 uW | 40.31 uW |

The readings rise by 0.12% of X, which is the settling that the former start left in the window.
The supply and ripple shifts compare runs that started alike, so they barely move.
