# The model's bias frame must start with the rails at their running level

The model takes i_ptat and i_flat from the bias generator loaded by both running rings, with the
currents metered where they leave the pi filters. The first version started that frame as the
whole-circuit benches do, with both rails at 0.5 V, and took the means over 0.5 us to 1.5 us. At
typical, 100 C, the flat rail runs near 0.47 V, so the rail capacitor and the copy's drain capacitor
emptied into the ring for about 2 us. Over that window i_flat read 0.7% above its settled value, and
X from the frame's own clock edges moved from 1.2047 (0.5 us to 1.5 us) to 1.2102 (4.5 us to 5.5 us).
The model then read 2.3 C below the transistors at 100 C.

A 20 us run of the same frame (typical, 100 C, 500 ps maximum step) showed that nothing else moves:
both gate lines held within 0.3 mV from 1.5 us on, and i_flat was constant from 3 us on. The slow part
is only the pi filter's charge.

Each temperature point of the model now runs three decks. An operating point with the rails held at
0.45 V gives each copy's current to within about 1% and the drop across each pi resistor. The ring
bench runs both ring instances at those currents and gives each ring's rail level. The frame then
starts with every rail and every copy drain at its running level and takes its means from 0.3 us (to
1.0 us in this run, to 0.8 us now). At typical the model's reading then agreed with the transistors'
(0.5 us to 5.5 us, same start) within 0.66 C at 100 C, against 2.3 C before.

The PTAT gate line still drifts after that start, because the buffers' kick on it settles through the
gate filter in a few microseconds. Over the 5 us window the whole circuit's X falls by about 0.1% at
slow, -20 C, which is part of what model_agreement reports.

The whole-circuit benches (conversion, supply, ripple, power) used to start their rails at 0.5 V,
which left part of the rail settling in their 5 us window (0.24% of X at typical, 100 C in the study of
the note "The whole-circuit benches start at their running level"). They now start at their running
level too.

These figures come from the schematic at typical, in `python3 -m tsense.model --corner typical` runs
with our own kit header.
