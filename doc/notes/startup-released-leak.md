# The released start-up leaks 7.4 nA from pg_ptat at the fast corner

Once the core runs, the start-up's kick node sits near 17 mV and the injection devices (0.5u/4u lv
NMOS) should be off. At ff, 1.32 V, 100 C they still take 7.4 nA from each gate line
(`signoff sim signoff/startup.toml startup_alone --corner fast`, extracted and schematic alike). OTA1
balances that with about 0.25 mV of input offset, which is 0.35% of the PTAT current at 100 C. It is 0.11 nA at typical, 25 C and 0.001 nA at slow,
-20 C (the same row's other corners), so it bends the reading at the hot end, where a two-point trim at
0 C and 80 C does not reach it. The row released_pull of
the start-up's own configuration holds it to 1 nA.

The leak is subthreshold channel current, not junction or gate current. A lone 0.5u/4u device at
0.7 V drain and 0 V gate carries 4.26 nA from drain to source at the fast corner, with 70 fA to the
bulk and 0.6 pA to the gate. Narrow devices do not help, because the lv NMOS's threshold falls at
small widths (0.15u/4u leaks 4.36 nA).

| Attempt (both injection devices) | Released pull at fast |
|---|---|
| 0.5u/4u, gate on kick (drawn) | 7.42 nA |
| 0.5u/4u, gate tied to vss (diagnostic only) | 4.25 nA |
| two 0.5u/4u in series, both gates on kick | 3.16 nA |
| 0.3u/8u | 3.86 nA |

None reaches 1 nA, and each longer or stacked device also weakens the injection that the start-up
timing needs. The remedies left are a device with a higher threshold for the injection, or a matched
off device on OTA1's diode side so that the mirror cancels the leak, which changes the drawn core. The
row stays in the pending list with the drawn design's 7.42 nA.

## The fix: injection sources lifted once released

The injection devices (now three, on pg_ptat, pg_ctat and pcas) keep their 0.5u/4u size, but their
sources sit on a node of their own. While kick is high, a 2u/1u NMOS on kick ties that node to vss, so the
injection is as strong as before. Once released, a 1u/8u PMOS on pg_ptat (about I_P/64) lifts it into a
0.3u/8u NMOS diode, which holds it at 0.18 V (fast, 100 C) to 0.31 V (slow, -20 C). The injection gates
then sit that far below their sources, and the leak falls by about a decade per 0.1 V. The node is not
nb_tail, because injection current would lift nb_tail and release the start-up before the core conducts.

| Corner | Released pull, largest of the three lines |
|---|---|
| typical | 0.0020 nA |
| slow | 0.00027 nA |
| fast | 0.0118 nA |

These figures are from `signoff run signoff/startup.toml` on the drawn start-up, extracted, where the
row now takes the largest of the three lines' pulls. The schematic gave the same figures to two digits.
