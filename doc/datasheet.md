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
| timeout | out | a ring clock stopped or started late; done rises with it and code is not valid |
| code[16:0] | out | PTAT cycles counted in the window |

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
| Logic power | | 76.9 µW | | routed power report |
| Energy per 250 µs conversion | | 24.5 nJ | | analog plus logic power |
| Area, drawn core, converter, start-up | | 11,545 µm² | | layouts |
| Area, routed logic | | 8,060 µm² of cells in 21,936 µm² of core | | flow |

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

From one `signoff run signoff/tsense.toml` on commit 4f054c4 (27.5 minutes on 8 cores, 194.5 CPU
minutes). The core, converter and start-up are simulated from their extracted layouts, the mirror bank,
rings and buffers from their schematics with estimated wire loads. Each figure is the worst over the
corner points and samples that its row names.

| Row | Worst figure | Where | Limit | Source | Status |
|---|---|---|---|---|---|
| reading_typical | 1.54 C | typical, 100 C | at most 2.0 C | whole circuit with the logic | met |
| conversion_corners | 0.79 counts | typical, 100 C | at most 2 counts | whole circuit with the logic | met |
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
| power_logic | 76.9 µW | typical library | at most 60 µW | routed power report | pending |
| model_agreement | 0.92 C | fast | at most 1.0 C | model against the whole circuit | met |
| resolution_frequency | 42.8 MHz | slow | at least 30 MHz | model | met |
| resolution_lsb | 0.035 C | slow | at most 0.05 C | model | met |
| error_trimmed | 1.60 C | slow, sample 4 | at most 2.0 C | model | met |
| error_trimmed_stretch | 1.60 C | slow, sample 4 | at most 1.5 C | model | missed (stretch) |
| error_untrimmed | 24.7 C | fast, sample 3 | reported | model | |
| logic_bench | 0 failed checks of 212 | | 0 | RTL in Icarus | met |
| logic_reset | 0 unknown bits | | 0 | RTL in Icarus | met |
| route_violations | 0 | | 0 | routed logic | met |
| setup_slack_slow | 0.992 ns | slow library | at least 0 | routed logic | met |
| hold_slack_slow | 0.279 ns | slow library | at least 0 | routed logic | met |
| setup_slack_fast | 0.413 ns | fast library | at least 0 | routed logic | met |
| hold_slack_fast | 0.114 ns | fast library | at least 0 | routed logic | met |
| ptat_frequency_supply (own row) | 42.5 MHz | slow, -20 C | at least 30 MHz | whole circuit | met |
| goal power_total_uw | 98.0 µW | typical | at most 60 µW | power_analog plus power_logic | open |

The three planted faults were caught: the PTAT gate-filter capacitor returned to vss
(psrr_ptat_10mhz, 4.1 dB), the PTAT copy drawn at half its width (resolution_frequency, 25.1 MHz at the
slow corner) and the window end taken one count late (logic_bench, 70 failed checks). The drawn
start-up's own layout fault (a missing Via1) is caught by its configuration's LVS.

Every row that misses is in `signoff/pending` with its best figure. The DC supply rejection misses at
every corner point (note "DC rejection of the bias currents with current-fed rings"), yet the supply
shift is met, because both currents move alike: the core's own current moves with VDD, both copies
inherit that movement, and X keeps only their difference. The counters' power misses by 17 µW (note
"The counters take more than the power row allows"), and the total power goal with it.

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

Resolution figure of merit, at typical: 24.5 nJ per 250 µs conversion, and a resolution of 0.077 C rms
from the quantisation (0.030 C/√12) and the noise estimate together, give 24.5 nJ × (0.077 K)² =
0.14 nJ·K². The noise part is an estimate of the bias currents only.

## Power

At 1.2 V, 25 C, typical, the analog part takes 17.6 µA, 21.1 µW (power bench). Of that, the two ring
currents are about 4.0 µA (i_ptat 2.06 µA and i_flat 1.92 µA at 25 C, model block benches) and the two
buffers about 3.0 µA (1.48 µA each, ring block bench), so the bias generator takes about 10.6 µA by
difference.

The conversion logic takes 76.9 µW in the routed power report at typ_1p20V_25C, with the ring clocks at
66.3 MHz and 63.1 MHz (conversion bench of the sign-off run at typical, 25 C), clk at 10 MHz and the
activity of one conversion of 12,500 flat cycles in the RTL testbench, simulated on the routed netlist.
Registers take 60.2 µW, gates 9.7 µW and the clock network 7.0 µW. The power pass also notes that
OpenSTA counts a flip-flop's clock-pin power about twice (a copy of the library without the default
groups read 53 µW on the first cut), and that figure is not the row's. The total is 98.0 µW against the
60 µW goal, and 24.5 nJ a 250 µs conversion, of which 5.3 nJ is analog.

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

The window counter runs on the flat ring and the PTAT counter on the PTAT ring, both as ripple counters,
so only their first stages, the PTAT synchroniser and the request see every ring edge. An accepted start
clears both ring domains. The flat domain raises a request for window flat cycles (at least 2) and holds
it until the PTAT domain acknowledges, and the PTAT domain counts while its synchronised request is
high. Both edges of the request pass the same synchroniser, so the count is exact to one cycle. The end
of the PTAT count returns to clk as done. A PTAT ring that had no edge between the clear and the request
(ptat_alive, ptat_late), or that acknowledges only after flat count 16, ends the conversion with timeout,
as does a clk-domain timer when a ring stops. The upper window-count bits are sampled on the falling edge
of window_count[0], two flat cycles after they last moved, which keeps the 16-stage ripple off the ring
rate. ptat_alive, arm_flat and ack_flat stop their own clocks through latch-based gates once they have
settled.

A conversion takes about window·T_flat/100 ns + 5 clk cycles. A window of 12,500 at 50 MHz takes about
2,505 cycles (250 µs).

| Check | Result | Run |
|---|---|---|
| Self-checking testbench (benches/rtl/tsense_ctrl_check.sv, fixed seed 7) | 212 checks, 0 failed | rtl bench, same run |
| Reset test, output bits unknown after reset | 0 of 20 | rtl bench, same run |
| Route violations | 0 | flow bench, same run |
| Setup slack, slow library (1.08 V, 125 C), 5% derate | 0.992 ns | flow bench, same run |
| Hold slack, slow library | 0.279 ns | flow bench, same run |
| Setup slack, fast library (1.32 V, -40 C), 5% derate | 0.413 ns | flow bench, same run |
| Hold slack, fast library | 0.114 ns | flow bench, same run |
| Power, typical library, typical ring rates | 76.9 µW | flow bench, same run |
| Area | 8,060 µm² of cells, 37% of a 21,936 µm² core | flow bench, same run |

The testbench checks windows 0, 1, 2, 3, 17, 12,500 and 65,535 at seven ring-frequency pairs between
the slowest and fastest corners (X from 0.93 to 1.22 and the crossed extremes), 48 random conversions,
start while busy, reset in the middle of a conversion, stopped rings and late rings. Its reference model
counts the PTAT edges that the testbench generated. Timing uses the flow's one nominal parasitic
extraction at both libraries. The flow's GDS was not checked with DRC or LVS.

## CPU time of the sign-off run

Wall time of each run summed per bench, from the file times of the run folders of the same run (for
the model, the sum of its decks, which run four side by side). Up to 12 processes shared the 8 cores, so
these sums include waiting. The whole run took 27.5 minutes and 194.5 CPU minutes.

| Bench | Runs | Minutes, summed | Longest run |
|---|---|---|---|
| model | 18 | 80.3 | 4.2 min (fast, unseeded) |
| supply | 11 | 45.2 | 5.1 min (fast, 100 C) |
| startup | 6 | 42.8 | 10.3 min (fast, 100 C) |
| ripple | 6 | 18.8 | 3.4 min (fast, 100 C) |
| conversion | 7 | 18.7 | 3.4 min (fast, 100 C) |
| psrr | 6 | 8.7 | 2.0 min (fast, 100 C) |
| flow | 1 | 7.9 | 7.9 min |
| power, rtl, stability | 8 | 1.1 | |
| planted faults (three, after the rows) | | 5.5 min of wall time | |

The faults run after the rows, two runs at a time each, so the gate-filter fault's six psrr runs set
their 5.5 minutes.
