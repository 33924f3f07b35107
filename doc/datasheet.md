# tsense datasheet

tsense reads the die temperature from the frequency ratio of two ring oscillators on the CPU's 1.2 V
rail. A ΔVBE core (npn13G2 at 1:8, rhigh R1) gives I_P = ΔVBE/R1, and a converter gives I_C = VBE/R2 from
the core's VBE. The mirror bank delivers i_ptat, a copy of I_P, to one ring and i_flat = w_P·I_P + w_C·I_C
to the other, weighted so that ΔVBE + γ·VBE is close to a bandgap voltage (γ = 0.14, from the kit's VBE
slope of -1.19 mV/K). Both resistors are rhigh in one array, so their sheet resistance and temperature
coefficient leave the ratio.

Each ring is current-fed. Its five plain inverters run between a local rail and vss, and the mirror copy
drives the ring's current into that rail through a π filter (2 pF, 10 µm of rhigh, 3 pF). The rail
settles where the charge that the ring moves each cycle equals the current, so f follows I as a power
law, f ∝ I^k with k near 0.7, and the swing does not follow VDD. A level-restoring buffer (NMOS input,
PMOS current-source load, skewed inverter, output inverter) turns the 0.4 V to 0.6 V ring swing into a
full-swing clock. The conversion logic counts PTAT cycles over a window of flat cycles, and the reading is

    T = a + b·g(X),   g(X) = u + g2·u² + g3·u³,   u = ln X,   X = code/window

where g is a design constant from the typical corner and a and b are trimmed per part at 0 C and 80 C.

```
            pg_ptat ─┬─ pg_core                       i_ptat (rail)
  dvbe_core ─────────┤         bias_mirror ── π ──> starved_ring ─> ring_buffer ─> clk_ptat ─┐
   (Q1:8, R1, R2)    │  gate filters, copies,                              ^ pbias_ptat      │
       vbe, r2_top   │  buffer bias lines                                                 tsense_ctrl ─> code, done
  vbe_converter ─────┤ pg_ctat ─ pg_drive                                                    │
  startup ───────────┘ nb_tail                ── π ──> starved_ring ─> ring_buffer ─> clk_flat ─┘
                                              i_flat (rail)                        ^ pbias_flat
```

## Ports of the IP

| Port | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V, the CPU's core rail |
| vss | ground | |
| clk_ptat | out | buffered PTAT ring clock, full swing |
| clk_flat | out | buffered flat ring clock, full swing |

## Ports of the conversion logic

| Pin | Direction | Meaning |
|---|---|---|
| clk | in | system clock, 10 MHz |
| rst_n | in | asynchronous reset, synchronous release |
| start | in | starts one conversion, ignored while busy |
| window[15:0] | in | conversion length in flat-ring cycles, values below 2 count as 2 |
| clk_ptat, clk_flat | in | buffered ring clocks |
| busy, done | out | conversion running, result valid |
| timeout | out | the PTAT ring was not running at the start, a ring stalled inside the window, or the conversion overran; done rises with it and code reads 0 |
| code[16:0] | out | PTAT cycles counted in the window while done is high, 0 otherwise |

## Operating point

Typical corner, 1.2 V, from the model's block benches (`make trim`, with the core, converter and
start-up extracted): the bias generator loaded by both running rings, and both ring instances fed from
the bench. k is each ring's exponent, f ∝ I^k, at its own current.

| Quantity | -20 C | 25 C | 60 C | 100 C |
|---|---|---|---|---|
| i_ptat | 1.58 µA | 2.06 µA | 2.51 µA | 3.10 µA |
| i_flat | 1.72 µA | 1.92 µA | 2.10 µA | 2.32 µA |
| f_ptat | 53.5 MHz | 66.5 MHz | 77.1 MHz | 89.9 MHz |
| f_flat | 57.2 MHz | 63.2 MHz | 68.1 MHz | 74.2 MHz |
| k (PTAT ring, flat ring) | 0.745, 0.753 | 0.718, 0.724 | 0.691, 0.693 | 0.654, 0.673 |
| X | 0.9346 | 1.0518 | 1.1315 | 1.2117 |

The typical trim fitted to the model's X(T) over -20 C to 100 C is a = 4.376, b = 384.22,
g2 = 1.1228, g3 = 2.1746, with a fit residual of 0.061 C. X changes by about 0.17% per kelvin near
100 C and 0.31% per kelvin near -20 C.

![X and the ring frequencies against temperature, model at the three corners](plots/model_ratio.png)

## Key parameters

Minimum and maximum over the typical, slow (ss, 1.08 V, wcs passives) and fast (ff, 1.32 V, bcs
passives) corners and -20 C to 100 C, from the sign-off run described under Results.

| Parameter | Minimum | Typical | Maximum | Source |
|---|---|---|---|---|
| Supply | 1.08 V | 1.20 V | 1.32 V | specification |
| Temperature | -20 C | | 100 C | specification |
| i_ptat | 1.27 µA (slow, -20 C) | 2.06 µA (25 C) | 4.10 µA (fast, 100 C) | model block benches |
| i_flat | 1.39 µA (slow, -20 C) | 1.92 µA (25 C) | 3.08 µA (fast, 100 C) | model block benches |
| Analog supply current | | 17.6 µA (25 C) | | power bench, typical only |
| f_ptat | 42.5 MHz (slow, -20 C, 1.32 V) | 66.3 MHz (25 C) | 114.1 MHz (fast, 100 C) | supply and conversion benches |
| f_flat | 45.7 MHz (slow, -20 C) | 63.1 MHz (25 C) | 95.4 MHz (fast, 100 C) | conversion bench |
| One count in a 250 µs conversion | 0.024 C (fast) | 0.030 C | 0.035 C (slow) | model |
| Reading noise, bias currents only, 250 µs | 0.058 C rms | 0.065 C rms | 0.081 C rms | model, .noise estimate |
| Error after two-point trim, 5 samples a corner | | 0.41 C (unseeded) | 1.60 C (slow, sample 4) | model |
| Error before trim, typical trim | | 0.24 C (unseeded) | 24.7 C (fast, sample 3) | model |
| Analog power | | 21.1 µW | | power bench |
| Logic power | | 45.1 µW | | routed power report |
| Energy per 250 µs conversion | | 16.5 nJ | | analog plus logic power |
| Area, drawn core, converter, start-up | | 11,545 µm² | | layouts |
| Area, routed logic | | 7,365 µm² of cells in 18,812 µm² of core | | flow |

The mirror bank, rings and buffers are not drawn. Their cap_cmim alone takes about 15,700 µm².

## Ring and buffer

One ring with its buffer on its fed rail (ring block bench, `signoff sim signoff/tsense.toml ring`,
schematic). The ratio f(2.5 µA)/f(1.5 µA) is what the reading sees of the ring, and its movement over
the supply range is the ring's share of the supply shift.

| Corner | f(2.5 µA)/f(1.5 µA) at 1.08 V | at 1.32 V | Movement | k | Duty cycle | f at 1.5 µA |
|---|---|---|---|---|---|---|
| typical, -20 C | 1.4543 | 1.4544 | +0.005% | 0.733 | 0.508 to 0.549 | 52.5 MHz |
| typical, 25 C | 1.4364 | 1.4364 | +0.002% | 0.709 | 0.518 to 0.560 | 53.6 MHz |
| typical, 100 C | 1.4029 | 1.4028 | -0.007% | 0.663 | 0.538 to 0.584 | 56.2 MHz |
| slow (ss, wcs), -20 C | 1.4662 | 1.4663 | +0.009% | 0.749 | 0.525 to 0.565 | 49.6 MHz |
| fast (ff, bcs), 100 C | 1.3864 | 1.3860 | -0.033% | 0.640 | 0.528 to 0.575 | 60.8 MHz |

The buffer draws 1.48 µA at 1.2 V with the ring at 1.9 µA (typical, 25 C), against 1.7 µA allowed. The
rail sits at 0.38 V (fast, 100 C, 1.5 µA) to 0.58 V (slow, -20 C, 2.5 µA). The remaining movement at
the fast corner comes from the buffer's input, whose gate-drain overlap kicks the ring's last stage
(note "The level-restoring buffer's duty cycle fell to 0.31").

The same ring with its buffer over a sweep of current at three temperatures (`python3 scripts/ring_sweep.py`,
schematic, typical corner) follows the power law within 0.6%, with k of 0.749, 0.725 and 0.678 at -20 C,
25 C and 100 C.

![Ring frequency against current at three temperatures](plots/ring_f_against_i.png)

## Results against the specification

From one `signoff run signoff/tsense.toml` on commit da91564 (26.3 minutes on 8 cores, 166.6 CPU
minutes). The core, converter and start-up are simulated from their extracted layouts, the mirror bank,
rings and buffers from their schematics with estimated wire loads. Each figure is the worst over the
corner points and samples that its row names.

| Row | Worst figure | Where | Limit | Source | Status |
|---|---|---|---|---|---|
| reading_typical | 1.54 C | typical, 100 C | at most 2.0 C | whole circuit with the logic | met |
| conversion_corners | 0.64 counts | typical, -20 C | at most 2 counts | whole circuit with the logic | met |
| supply_shift | 0.73 C | fast, 100 C | at most 1.0 C | whole circuit | met |
| supply_shift_mismatch | 0.76 C | typical, 100 C, sample 1 | at most 1.0 C | whole circuit | met |
| ripple_shift | 0.028 C | slow, -20 C | at most 0.5 C | whole circuit | met |
| psrr_ptat_dc | 33.2 dB | typical, -20 C | at least 40 dB | bias generator with running rings | pending |
| psrr_flat_dc | 34.5 dB | fast, -20 C | at least 40 dB | bias generator with running rings | pending |
| psrr_ptat_10mhz | 35.5 dB | fast, -20 C | at least 20 dB | bias generator, .ac | met |
| psrr_flat_10mhz | 33.9 dB | fast, -20 C | at least 20 dB | bias generator, .ac | met |
| startup | 16.0 µs | slow, -20 C | at most 20 µs | whole circuit | met |
| stability_core | 99.9 deg | fast, 100 C | at least 60 deg | bias generator, loop opened | met |
| stability_converter | 70.0 deg | slow, -20 C | at least 60 deg | bias generator, loop opened | met |
| power_analog | 21.1 µW | typical, 25 C | at most 60 µW | whole circuit | met |
| power_logic | 45.1 µW | typical library | at most 60 µW | routed power report | met |
| model_agreement | 0.92 C | fast | at most 1.0 C | model against the whole circuit | met |
| resolution_frequency | 42.8 MHz | slow | at least 30 MHz | model | met |
| resolution_lsb | 0.035 C | slow | at most 0.05 C | model | met |
| error_trimmed | 1.60 C | slow, sample 4 | at most 2.0 C | model | met |
| error_trimmed_stretch | 1.60 C | slow, sample 4 | at most 1.5 C | model | missed (stretch) |
| error_untrimmed | 24.7 C | fast, sample 3 | reported | model | |
| logic_bench | 0 failed checks of 286 | | 0 | RTL in Icarus | met |
| logic_reset | 0 unknown bits | | 0 | RTL in Icarus | met |
| route_violations | 0 | | 0 | routed logic | met |
| setup_slack_slow | 4.504 ns | slow library | at least 0 | routed logic | met |
| hold_slack_slow | 0.286 ns | slow library | at least 0 | routed logic | met |
| setup_slack_fast | 6.258 ns | fast library | at least 0 | routed logic | met |
| hold_slack_fast | 0.120 ns | fast library | at least 0 | routed logic | met |
| ptat_frequency_supply (own row) | 42.5 MHz | slow, -20 C | at least 30 MHz | whole circuit | met |
| goal power_total_uw | 66.1 µW | typical | at most 60 µW | power_analog plus power_logic | open |

The three planted faults were caught: the PTAT gate-filter capacitor returned to vss
(psrr_ptat_10mhz, 4.1 dB), the PTAT copy drawn at half its width (resolution_frequency, 25.1 MHz at the
slow corner) and the window end taken one count late (logic_bench, 155 failed checks). The drawn
start-up's own layout fault (a missing Via1) is caught by its configuration's LVS.

Every row that misses is in `signoff/pending` with its best figure. The DC supply rejection misses at
every corner point (note "DC rejection of the bias currents with current-fed rings"), yet the supply
shift is met, because both currents move alike: the core's own current moves with VDD, both copies
inherit that movement, and X keeps only their difference. The counters now meet their power row, but
with the analog part the total misses its 60 µW goal by 6 µW (note "The counters take more than the
power row allows").

Supply shift per corner point (supply bench, same run). The seeded samples run at the two supply ends
only, because every unseeded point moves monotonically with the supply.

| Corner | -20 C | 100 C |
|---|---|---|
| typical | 0.17 C | 0.61 C |
| slow | 0.32 C | 0.54 C |
| fast | 0.04 C | 0.73 C |
| typical, five mismatch samples | | 0.52 C to 0.76 C |

![Reading against supply](plots/reading_against_supply.png)

Start-up, time until both currents are within 1% of their running values (startup bench, same run),
with the 1% times of each current and each filtered gate line (a gate line counts as settled within
0.6 mV of its final value, 1% of a copy's current). No current falls below 90% once it has reached it.

| Corner | Temperature | Row figure | i_ptat | i_flat | PTAT gate line | CTAT gate line |
|---|---|---|---|---|---|---|
| typical | -20 C | 13.2 µs | 13.2 µs | 12.0 µs | 13.1 µs | 10.0 µs |
| typical | 100 C | 12.5 µs | 10.7 µs | 12.5 µs | 11.2 µs | 13.5 µs |
| slow | -20 C | 16.0 µs | 16.0 µs | 14.9 µs | 15.8 µs | 13.5 µs |
| slow | 100 C | 14.5 µs | 12.7 µs | 14.5 µs | 13.2 µs | 16.0 µs |
| fast | -20 C | 10.9 µs | 10.9 µs | 7.7 µs | 11.0 µs | 10.0 µs |
| fast | 100 C | 10.9 µs | 10.3 µs | 10.9 µs | 10.9 µs | 11.4 µs |

![Start-up of both currents at slow, -20 C](plots/startup_currents.png)

Movement of each current from 1.08 V to 1.32 V (psrr bench of the previous run, whose psrr figures this
run repeats to every printed digit). The two move alike to within 0.22%, which is what the supply shift
needs, while each alone moves 0.23% to 0.44%.

| Corner | Temperature | i_ptat | i_flat |
|---|---|---|---|
| typical | -20 C | -0.44% | -0.38% |
| typical | 100 C | +0.28% | +0.32% |
| slow | -20 C | -0.23% | -0.29% |
| slow | 100 C | +0.35% | +0.36% |
| fast | -20 C | -0.33% | -0.38% |
| fast | 100 C | +0.43% | +0.21% |

## Ring frequencies at the corners

From the conversion bench of the same run, whole circuit with the logic in d_cosim, 5 µs window, read
with the typical trim.

| Corner | Temperature | f_ptat | f_flat | X | Reading |
|---|---|---|---|---|---|
| typical, 1.2 V | -20 C | 53.5 MHz | 57.3 MHz | 0.9335 | -20.31 C |
| typical, 1.2 V | 25 C | 66.3 MHz | 63.1 MHz | 1.0503 | 24.35 C |
| typical, 1.2 V | 100 C | 89.8 MHz | 74.3 MHz | 1.2088 | 98.46 C |
| slow, 1.08 V | -20 C | 42.6 MHz | 45.7 MHz | 0.9321 | -20.81 C |
| slow, 1.08 V | 100 C | 73.1 MHz | 60.0 MHz | 1.2177 | 103.17 C |
| fast, 1.32 V | -20 C | 70.2 MHz | 75.2 MHz | 0.9331 | -20.42 C |
| fast, 1.32 V | 100 C | 114.1 MHz | 95.4 MHz | 1.1960 | 91.74 C |

The slow and fast readings use the typical trim, so their offsets are what a two-point trim removes.
The fastest ring is 114 MHz (8.8 ns), inside the 120 MHz allowed and the 7.5 ns at which the logic is
timed. The whole-circuit benches start both ring rails at 0.5 V, so at 100 C part of their 5 µs window
still holds the flat rail settling, about 0.1% of X at typical (note "The model's bias frame must start
with the rails at their running level"). reading_typical at 100 C carries that, and the model's own
difference from the whole circuit.

## Model

The model (`tsense/model.py`, the command bench `model`) characterises the blocks at the corner being
judged, through signoff's header and netlist, and composes them as the equations of the principle.

- The bias generator is loaded by both running rings at -20 C, 25 C, 60 C and 100 C, and gives i_ptat
  and i_flat. I_P is carried as T_K·exp(p(T)) and I_F as exp(q(T)), with p and q the cubics through
  the four points. Each point starts from an operating point and a ring bench, so that the frame starts
  with its rails and copy drains at their running level.
- Both ring instances of tsense_rings, each with its buffer, are fed from the bench at each point's
  currents and a tenth above. That gives f and k of each ring at each temperature, and
  f(I, T) = f_ref(T)·(I/I_ref(T))^k(T) with cubics in T. In a seeded sample both instances carry their
  own mismatch, so ring mismatch stays in X.
- X = f_P(I_P)/f_F(I_F), counted as round(X·window) with a window of 12,500 flat cycles, and read as
  T = a + b·g(X) with the typical shape. The trimmed error takes a and b from the part's own codes at
  0 C and 80 C. The untrimmed error uses the typical a and b.
- The supply enters through the fractional change of each current per volt and of each ring at a fixed
  current, both taken at -20 C at the other ends of the supply range.
- The reading noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in
  transient, so it is the .noise density of i_ptat/I_P - i_flat/I_F (rails held at their running
  level), weighted by sinc² of a 250 µs conversion from 1 Hz to 100 MHz and multiplied by k. The rings'
  own phase noise is not in it.
- model_agreement compares the model's reading with the whole circuit's over a 5 µs window at -20 C,
  25 C and 100 C, both with the typical trim.

| Corner | Agreement | Lowest f_ptat | One count | Error after trim, unseeded | Worst of 5 samples | Error before trim, unseeded | Noise estimate |
|---|---|---|---|---|---|---|---|
| typical | 0.64 C | 53.6 MHz | 0.030 C | 0.41 C | 0.90 C | 0.24 C | 0.076 C rms |
| slow | 0.71 C | 42.8 MHz | 0.035 C | 0.79 C | 1.60 C | 4.28 C | 0.081 C rms |
| fast | 0.92 C | 70.2 MHz | 0.024 C | 0.54 C | 0.95 C | 7.00 C | 0.070 C rms |

The model reads 0.1% to 0.2% of X above the whole circuit at every point. About half of that is the
PTAT gate line's slow recovery from the buffers' kick, which lowers the whole circuit's X over its 5 µs
window, and the rest is the difference between a ring fed from the bench and one fed through the π
filter. The untrimmed error with mismatch reaches 24.7 C, mostly OTA1's offset, which ΔVBE (54 mV) turns
into several percent of I_P. Two-point trim removes it.

![Error after two-point trim at each corner, with mismatch samples](plots/model_error.png)

Resolution figure of merit, at typical: 16.5 nJ per 250 µs conversion, and a resolution of 0.077 C rms
from the quantisation (0.030 C/√12) and the noise estimate together, give 16.5 nJ × (0.077 K)² =
0.098 nJ·K². The noise part is an estimate of the bias currents only.

## Power

At 1.2 V, 25 C, typical, the analog part takes 17.6 µA, 21.1 µW (power bench). Of that, the two ring
currents are about 4.0 µA (i_ptat 2.06 µA and i_flat 1.92 µA at 25 C, model block benches) and the two
buffers about 3.0 µA (1.48 µA each, ring block bench), so the bias generator takes about 10.6 µA by
difference.

The conversion logic takes 45.1 µW in the routed power report at typ_1p20V_25C, with the ring clocks at
66.3 MHz and 63.1 MHz (conversion bench of the sign-off run at typical, 25 C), clk at 10 MHz and the
activity of one conversion of 12,500 flat cycles in the RTL testbench, simulated on the routed netlist
(flow bench of the sign-off run on commit da91564). The flow bench also gives the power by group.

| Group | Cells | Power |
|---|---|---|
| PTAT ring rate: ptat_gate and the PTAT counter's first stage | 4 | 9.40 µW |
| flat ring rate: flat_gate, the window counter's first stage, the request and the low window compare | 18 | 15.36 µW |
| later ripple stages of the window, PTAT and timer counters | 97 | 15.50 µW |
| ring domains off the ring rate: rolled, high_reached, flat_mark, ptat_mark and finished | 60 | 1.38 µW |
| clk domain: synchroniser, timer's first stage, control_gate, sequencer and stall watch | 234 | 3.43 µW |
| port buffers | 38 | 0.01 µW |

The clock ports drive their gate cells and clk's four cells directly, so the load of those three nets is
driven from outside the block and is not in this report. OpenSTA adds the default internal-power group
of a flip-flop's clock pin to its conditional groups, so the clock power of every sg13g2_dfrbpq_1 is
counted twice. In a one-off check outside the flow, the same routed netlist and activity with that group
taken out of a copy of the typical library read 33.1 µW. The row keeps the stock report's 45.1 µW. The
total is 66.1 µW against the 60 µW goal, and 16.5 nJ a 250 µs conversion, of which 5.3 nJ is analog. The
cells that must see every ring edge take about 40 µW of the 45.1 µW, so the goal waits for rings near
55 MHz at typical (note "The counters take more than the power row allows").

## Drawn blocks

The core, converter and start-up are drawn by KLayout scripts from the kit's PCells (`make layout`).
Each has its own sign-off configuration of kind analog with one row on the extracted block alone.

| Block | Area | DRC, LVS | Row | Worst figure | Sign-off |
|---|---|---|---|---|---|
| dvbe_core | 7070 µm² | clean, match | voltage across R1 over (kT/q)·ln 8, 1.00 to 1.08 | 1.014 (fast) | SIGNOFF PASS |
| vbe_converter | 3819 µm² | clean, match | r2_top minus vbe, within ±2 mV | -0.98 mV (fast) | SIGNOFF PASS |
| startup | 656 µm² | clean, match | released pull on pg_ptat, at most 1 nA | 7.42 nA (fast) | SIGNOFF OPEN, row pending |

Our own measurement of LU.b and the wide-metal spacing rules (`make layout-rules`) finds no violation on
the three blocks. The worst distance from N+ to a substrate tie is 18.98 µm, in the core.

![dvbe_core](plots/layout_dvbe_core.png)
![vbe_converter](plots/layout_vbe_converter.png)
![startup](plots/layout_startup.png)

## Corner crossings

Each block's shortest bench at the crossings that the ranges allow, outside CI (`make crossings`,
`signoff/crossings.toml`, with the drawn core, converter and start-up extracted). The table is in
[crossings.md](crossings.md), generated by that target. The crossings are ss with wcs passives at
-20 C and 1.08 V (the slow corner), ff with bcs passives at 100 C and 1.08 V, ss with bcs passives, and
ff with wcs passives, each at both temperature ends where the row runs there.

The first crossing run found two misses, both mended and kept as rows of that configuration. The
converter loop kept only 58.9 deg with ff transistors and wcs passives at -20 C, and its compensation
capacitor went from 0.9 pF to 1.8 pF (65.6 deg, extracted). The ring's f(2.5 µA)/f(1.5 µA) moved
0.062% over the supply range with ff transistors and wcs passives at 100 C, and the smaller buffer input
halved that. The misses left are the released start-up pull and the DC supply rejection, the same as at
the specification's corners and listed in `signoff/pending`.

## Solver settings

The whole-circuit benches run at reltol 1e-3 with a 100 ps maximum step. At the fast corner, 1.32 V,
100 C (`make tolerance`, schematic), X against a run at reltol 1e-5 with a 20 ps step:

| reltol | Maximum step | X error | Run time |
|---|---|---|---|
| 1e-5 | 20 ps | reference | 397 s |
| 1e-4 | 100 ps | +0.0057% | 155 s |
| 1e-4 | 200 ps | -0.0093% | 135 s |
| 1e-3 | 100 ps | +0.0091% | 102 s |
| 1e-3 | 200 ps | +0.0115% | 73 s |
| 1e-3 | 500 ps | -0.188% | 55 s |

## Conversion logic

The window counter runs on the flat ring and the PTAT counter on the PTAT ring, both as 17-bit ripple
counters. At the ring rate only each ring's clock gate (the kit's integrated gate cell, sg13g2_lgcp_1),
each counter's first stage and the flat domain's request register switch. The clk domain sequences a
conversion from a rippling 17-bit timer that counts clk cycles from the accepted start.

| clk cycle after the accepted start | Step |
|---|---|
| 0 | both ring domains leave clear, and the PTAT gate opens for a one-cycle probe |
| 1 | the probe ends |
| 2 | alive takes the probe count (nonzero when the PTAT ring runs), and the PTAT count is cleared |
| 3 | the PTAT count leaves clear |
| 4 | arm rises if alive is set, otherwise the conversion ends with timeout |

arm opens the flat gate. The request rises on the first gated flat edge and falls on the edge at which
the window count reaches window, so it is high for exactly window flat cycles (at least 2), and the PTAT
gate passes PTAT edges while it is high. Only the low four count bits are compared at the ring rate. The
upper bits are compared on the fall of window_count[3], just before they ripple. The request's fall sets
finished, which reaches clk through finished_meta and finished_sync. arm then falls, and done rises one
cycle later. The flat count runs on until arm falls, up to about 36 flat cycles at 120 MHz, and the 17-bit window
counter never wraps, so even window 65,535 cannot raise the request a second time.

| Register | Clock | Role |
|---|---|---|
| ptat_gate, flat_gate | clk_ptat, clk_flat | gate cells, enabled by request or probe, and by arm |
| ptat_counter.count[0], window_counter.count[0] | gated ring clocks | first counter stages, plain toggles |
| request | gated flat clock | count request, high for window flat cycles |
| count[1] to count[16] of both counters | fall of the stage before | later ripple stages |
| rolled, high_reached, flat_mark | fall of window_count[3] | window end of the upper bits, stall mark |
| ptat_mark | fall of ptat_count[3] | stall mark |
| finished | fall of request | end of the window |
| finished_meta, finished_sync | clk | synchroniser of finished |
| timer_counter (17 stages) | clk and ripple | set-up steps, stall tick, overrun |
| phase, stalled | fall of timer[2] | stall watch |
| reset_meta, reset_done, busy, done, timeout, arm, probe, alive, flat_clear, ptat_clear | clk through control_gate | sequencer |

While the rings count, control_gate stops the sequencer's clock until finished_sync, the stall watch or
the overrun ends the conversion, so only the synchroniser and the timer take every clk edge. code reads
0 until done, so its output buffers stay still while the PTAT count runs.

done rises about 5 + window·T_flat/100 ns + 4 clk cycles after the accepted start. In the flow bench's
activity run a window of 12,500 at 63.1 MHz took 2,000 cycles (200 µs) from the start pulse.

A conversion ends with timeout when the probe finds no PTAT edge, when a ring stalls inside the window,
or when the timer reaches window + 36 cycles, which only a flat ring below 10 MHz can reach first. For
the stall watch, the clk domain flips phase every 8 cycles (0.8 µs), and each ring copies phase into its
mark on every 16th counted edge. A tick that finds a mark unlike phase raises timeout. So a stall of
1.6 µs or more inside the window is always seen, and a stall shorter than 0.8 µs less 32 ring periods
(0.53 µs at 120 MHz, 0.32 µs at 66 MHz) never is. Stalls in between may be seen, and a stall that starts
in the last 1.6 µs of the window may go unseen. The watch needs each ring above about 23 MHz, or a
running ring could end a conversion with timeout, against the 30 MHz of the resolution row.

Each gate cell's latch takes an asynchronous enable, so an enable edge that meets the ring's rising edge
can leave the latch undecided. In `make gate-latch` (the kit's cell netlists, no extraction) the latch
resolves with tau = 54 ps at typical and 101 ps at slow, 125 C, 1.08 V. The edge that matters is the
request's fall, once per conversion. It leaves the PTAT counter's first stage a pulse shorter than its
minimum width in about 4 of 10,000 conversions at 120 MHz, and one that splits into two pulses and counts
an edge twice in 1 of 10⁹ to 1 of 10⁸. At the sampled offsets the stage kept its state, toggled once or
toggled twice, so each case moves the code by at most one count (note "Metastability of the clock-gate
latches"). A runt comes from the cell's ordinary setup window, not from a late decision.

| Check | Result | Run |
|---|---|---|
| Self-checking testbench (benches/rtl/tsense_ctrl_check.sv, fixed seed 7) | 286 checks, 0 failed | rtl bench |
| Reset test, output bits unknown after reset | 0 of 20 | rtl bench |
| Route violations | 0 | flow bench |
| Setup slack, slow library (1.08 V, 125 C), 5% derate | 4.504 ns | flow bench |
| Hold slack, slow library | 0.286 ns | flow bench |
| Setup slack, fast library (1.32 V, -40 C), 5% derate | 6.258 ns | flow bench |
| Hold slack, fast library | 0.120 ns | flow bench |
| Timed paths between the clk, PTAT and flat domains after the declared crossings | 0 at both libraries | flow bench |
| Power, typical library, typical ring rates | 45.1 µW | flow bench |
| Area | 7,365 µm² of cells, 39% of an 18,812 µm² core | flow bench |

All from the sign-off run on commit da91564. The testbench checks windows 0, 1, 2, 3, 17, 12,500 and
65,535 at seven ring-frequency pairs between the slowest and fastest corners (X from 0.93 to 1.22 and the
crossed extremes), 48 random conversions, start while busy, reset in the middle of a conversion, rings
that stop before the start, while counting or after 80% of the window, rings that start late, 2 µs stalls
of each ring and a 200 ns PTAT stall that goes unseen, windows 65,535 and 65,520 with the flat ring at
120 MHz, and the request's edges swept in 32 steps across one PTAT period at the slow and the fast rate
pairs. Its reference model counts the PTAT edges that the testbench generated between the request's
edges, and the code must match it within one count. Timing uses the flow's one nominal parasitic
extraction at both libraries. The flow's GDS was not checked with DRC or LVS.
## CPU time of the sign-off run

Wall time of each run summed per bench, from the file times of each run folder of the sign-off run on
commit da91564 (the model runs its decks four side by side inside each folder). Up to 12 processes shared
the 8 cores, so these sums include waiting. The whole run took 26.3 minutes and 166.6 CPU minutes.

| Bench | Runs | Minutes, summed | Longest run |
|---|---|---|---|
| supply | 11 | 43.1 | 4.9 min (fast, 100 C) |
| startup | 6 | 42.0 | 9.9 min (fast, 100 C) |
| model | 18 | 25.6 | 5.1 min (fast, unseeded) |
| conversion | 7 | 21.0 | 3.6 min (fast, 100 C) |
| ripple | 6 | 18.9 | 3.3 min (typical, 100 C) |
| psrr | 6 | 8.8 | 1.9 min (fast, 100 C) |
| flow | 1 | 2.5 | 2.5 min |
| power, rtl, stability | 8 | 1.2 | |
| planted faults (three, after the rows) | | 4.8 min of wall time | |
