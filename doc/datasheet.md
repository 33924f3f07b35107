# tsense datasheet

tsense reads the die temperature from the frequency ratio of two ring oscillators on the CPU's 1.2 V
rail. A ΔVBE core (npn13G2 at 1:8, rhigh R1) gives I_P = ΔVBE/R1, and a converter gives I_C = VBE/R2 from
the core's VBE. The mirror bank delivers i_ptat, a copy of I_P, to one ring and i_flat = w_P·I_P + w_C·I_C
to the other, weighted so that ΔVBE + γ·VBE is close to a bandgap voltage (γ = 0.14, from the kit's VBE
slope of -1.19 mV/K). Both resistors are rhigh in one array, so their sheet resistance and temperature
coefficient leave the ratio.

The core's PMOS pair, the converter's driver and every copy are cascoded alike. The lower devices run at
one density (64u/8u per I_P, weak to moderate inversion) and the cascodes at another (16u/2u per I_P),
with every cascode gate on one line pcas. pcas comes from a long, narrow PMOS diode (1u/10u) at about
I_P/6, filtered to vdd, so every lower device sits at the same VSD (0.13 V to 0.27 V over the corners)
whatever it drains into, and each copy follows its reference's VSG and VSD. The start-up pulls pg_ptat,
pg_ctat and pcas low until the core conducts, and its released injection devices sit with their sources
lifted by a small copy of I_P, 0.18 V to 0.31 V above their gates.

Each ring is current-fed. Its five plain inverters run between a local rail and vss, and the mirror copy
drives the ring's current into that rail through a π filter (2 pF, 10 µm of rhigh, 3 pF). The rail
settles where the charge that the ring moves each cycle equals the current, so f follows I as a power
law, f ∝ I^k with k near 0.7, and the swing does not follow VDD. A level-restoring buffer (NMOS input,
PMOS current-source load on a filtered copy of pcas, skewed inverter, output inverter) turns the 0.4 V
to 0.6 V ring swing into a full-swing clock. The conversion logic counts PTAT cycles over a window of
flat cycles, and the reading is

    T = a + b·g(X),   g(X) = u + g2·u² + g3·u³,   u = ln X,   X = code/window

where g is a design constant from the typical corner and a and b are trimmed per part at 0 C and 80 C.

```
            pg_ptat ─┬─ pg_core                       i_ptat (rail)
  dvbe_core ─────────┤         bias_mirror ── π ──> starved_ring ─> ring_buffer ─> clk_ptat ─┐
   (Q1:8, R1, R2)    │  gate filters, copies,                              ^ pbias_ptat      │
       vbe, r2_top   │  cascodes on pcas                                                  tsense_ctrl ─> code, done
  vbe_converter ─────┤ pg_ctat ─ pg_drive                                                    │
  startup ───────────┘ nb_tail, pcas          ── π ──> starved_ring ─> ring_buffer ─> clk_flat ─┘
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
| i_ptat | 1.17 µA | 1.53 µA | 1.86 µA | 2.30 µA |
| i_flat | 1.33 µA | 1.47 µA | 1.60 µA | 1.76 µA |
| f_ptat | 42.6 MHz | 53.4 MHz | 62.6 MHz | 73.8 MHz |
| f_flat | 46.9 MHz | 51.9 MHz | 56.2 MHz | 61.6 MHz |
| k (PTAT ring, flat ring) | 0.744, 0.740 | 0.730, 0.738 | 0.696, 0.715 | 0.652, 0.660 |
| X | 0.9067 | 1.0300 | 1.1130 | 1.1978 |

The typical trim fitted to the model's X(T) over -20 C to 100 C is a = 13.32, b = 380.55, g2 = 1.214,
g3 = 1.341, with a fit residual of 0.049 C. X changes by about 0.17% per kelvin near 100 C and 0.31% per
kelvin near -20 C.

![X and the ring frequencies against temperature, model at the three corners](plots/model_ratio.png)

## Key parameters

Minimum and maximum over the typical, slow (ss, 1.08 V, wcs passives) and fast (ff, 1.32 V, bcs
passives) corners and -20 C to 100 C, from the sign-off run described under Results.

| Parameter | Minimum | Typical | Maximum | Source |
|---|---|---|---|---|
| Supply | 1.08 V | 1.20 V | 1.32 V | specification |
| Temperature | -20 C | | 100 C | specification |
| f_ptat | 33.6 MHz (slow, -20 C, 1.32 V) | 53.4 MHz (25 C) | 94.5 MHz (fast, 100 C) | supply and conversion benches |
| f_flat | 37.4 MHz (slow, -20 C) | 51.9 MHz (25 C) | 79.6 MHz (fast, 100 C) | conversion bench |
| One count in a 250 µs conversion | | | 0.039 C (slow) | model |
| Error after two-point trim, 5 samples a corner | | 0.07 C (unseeded) | 1.49 C (slow, sample 3) | model |
| Error before trim, typical trim | | 0.05 C (unseeded) | 17.8 C (typical, sample 1) | model |
| DC supply rejection of i_ptat and i_flat | 47.2 dB and 54.1 dB (fast, 100 C) | | | psrr bench |
| Analog power | | 19.5 µW | | power bench |
| Logic power | | 37.7 µW | | routed power report |
| Area, drawn core, converter, start-up | | 15,515 µm² | | layouts |

The mirror bank, rings and buffers are not drawn yet. Their cap_cmim alone takes about 16,000 µm².

## Ring and buffer

One ring with its buffer on its fed rail (ring block bench, schematic) at the corner crossings of
`make crossings`: the ratio f(2.5 µA)/f(1.5 µA), which is what the reading sees of the ring, moves by
-0.019% to +0.010% from 1.08 V to 1.32 V, and the buffered clock's duty cycle stays within 0.47 to 0.58.
The buffer's load (0.7u/5u) takes its gate from pcas through its own filter, so its start does not kick
the copies (note "Cascoded references and copies on one line pcas").

The same ring with its buffer over a sweep of current at three temperatures (`python3 scripts/ring_sweep.py`,
schematic, typical corner) follows the power law within 0.45%, with k of 0.68 at 100 C.

![Ring frequency against current at three temperatures](plots/ring_f_against_i.png)

## Results against the specification

From one `signoff run signoff/tsense.toml` on commit 9dc2142 (26.9 minutes on 8 cores, 187.7 CPU minutes
for the four configurations, with two planted faults failing to apply, which commit 0557e49 mended; the
faults' own run is under CPU time). The core, converter and start-up are simulated from their extracted
layouts, the mirror bank, rings and buffers from their schematics with estimated wire loads. Each figure
is the worst over the corner points and samples that its row names.

| Row | Worst figure | Where | Limit | Source | Status |
|---|---|---|---|---|---|
| reading_typical | 0.41 C | typical, 25 C | at most 2.0 C | whole circuit with the logic | met |
| conversion_corners | 0.48 counts | typical, 100 C | at most 2 counts | whole circuit with the logic | met |
| supply_shift | 0.23 C | fast, 100 C | at most 1.0 C | whole circuit | met |
| supply_shift_mismatch | 0.21 C | typical, 100 C, sample 4 | at most 1.0 C | whole circuit | met |
| ripple_shift | 0.11 C | slow, -20 C | at most 0.5 C | whole circuit | met |
| psrr_ptat_dc | 47.2 dB | fast, 100 C | at least 40 dB | bias generator with running rings, two settled states | met |
| psrr_flat_dc | 54.1 dB | fast, 100 C | at least 40 dB | bias generator with running rings, two settled states | met |
| psrr_ptat_10mhz | 34.7 dB | fast, -20 C | at least 20 dB | bias generator, .ac | met |
| psrr_flat_10mhz | 35.3 dB | fast, -20 C | at least 20 dB | bias generator, .ac | met |
| startup | 18.1 µs | slow, -20 C | at most 20 µs | whole circuit | met |
| stability_core | 85.2 deg | fast, 100 C | at least 60 deg | bias generator, loop opened | met |
| stability_converter | 67.8 deg | slow, -20 C | at least 60 deg | bias generator, loop opened | met |
| power_analog | 19.5 µW | typical, 25 C | at most 60 µW | whole circuit | met |
| power_logic | 37.7 µW | typical library | at most 60 µW | routed power report | met |
| model_agreement | 0.39 C | typical | at most 1.0 C | model against the whole circuit | met |
| resolution_frequency | 33.6 MHz | slow | at least 30 MHz | model | met |
| resolution_lsb | 0.039 C | slow | at most 0.05 C | model | met |
| error_trimmed | 1.49 C | slow, sample 3 | at most 2.0 C | model | met |
| error_trimmed_stretch | 1.49 C | slow, sample 3 | at most 1.5 C | model | met (stretch) |
| error_untrimmed | 17.8 C | typical, sample 1 | reported | model | |
| logic_bench | 0 failed checks of 286 | | 0 | RTL in Icarus | met |
| logic_reset | 0 unknown bits | | 0 | RTL in Icarus | met |
| route_violations | 0 | | 0 | routed logic | met |
| setup_slack_slow | 4.504 ns | slow library | at least 0 | routed logic | met |
| hold_slack_slow | 0.286 ns | slow library | at least 0 | routed logic | met |
| setup_slack_fast | 6.258 ns | fast library | at least 0 | routed logic | met |
| hold_slack_fast | 0.120 ns | fast library | at least 0 | routed logic | met |
| ptat_frequency_supply (own row) | 33.7 MHz | slow, -20 C | at least 30 MHz | whole circuit | met |
| psrr_ptat_10mhz_ac (own row) | 34.7 dB | fast, -20 C | at least 20 dB | bias generator, .ac alone | met |
| cascode_vsd_spread (own row) | 22.3 mV | fast, 100 C | at most 40 mV | bias generator, operating point | met |
| goal power_total_uw | 57.2 µW | typical | at most 60 µW | power_analog plus power_logic | met |

The planted faults are the PTAT gate-filter capacitor returned to vss (caught by psrr_ptat_10mhz_ac),
the PTAT copy's cascode gate on the copy's own gate line (caught by cascode_vsd_spread, whose spread
rises to 123 mV to 233 mV in a schematic trial), the PTAT copy drawn at half its width (resolution_frequency
on the model) and the window end taken one count late (logic_bench). The drawn start-up's own layout
fault (a missing Via1) is caught by its configuration's LVS.

Supply shift per corner point (supply bench, same run). The seeded samples run at the two supply ends.

| Corner | -20 C | 100 C |
|---|---|---|
| typical | 0.11 C | 0.17 C |
| slow | 0.16 C | 0.13 C |
| fast | 0.07 C | 0.23 C |
| typical, five mismatch samples | | 0.11 C to 0.21 C |

![Reading against supply](plots/reading_against_supply.png)

Start-up, time until both currents are within 1% of their running values (startup bench, same run),
with the 1% times of each current and each filtered gate line (a gate line counts as settled within
0.6 mV of its final value).

| Corner | Temperature | Row figure | i_ptat | i_flat | PTAT gate line | CTAT gate line |
|---|---|---|---|---|---|---|
| typical | -20 C | 14.4 µs | 13.0 µs | 14.4 µs | 12.3 µs | 14.3 µs |
| typical | 100 C | 12.4 µs | 12.4 µs | 11.6 µs | 12.1 µs | 11.1 µs |
| slow | -20 C | 18.1 µs | 16.2 µs | 18.1 µs | 15.1 µs | 17.9 µs |
| slow | 100 C | 15.1 µs | 15.1 µs | 14.9 µs | 14.7 µs | 14.0 µs |
| fast | -20 C | 11.1 µs | 10.5 µs | 11.1 µs | 10.0 µs | 11.0 µs |
| fast | 100 C | 10.4 µs | 10.4 µs | 8.6 µs | 10.3 µs | 10.5 µs |

![Start-up of both currents at slow, -20 C](plots/startup_currents.png)

DC supply rejection from two settled states (psrr bench, same run). Each supply end runs from its own
running level, each current is taken as its copy's cascode channel current and as the ring's current over
whole periods, and a figure is printed only where two successive windows and the two meters agree
within 0.01%. The two currents' movements differ by at most 0.056% (slow, -20 C), a little over the
0.05% that the plan aims at.

| Corner | Temperature | i_ptat moves | i_flat moves | psrr_ptat_dc | psrr_flat_dc |
|---|---|---|---|---|---|
| typical | -20 C | -0.025% | 0.000% | 58.2 dB | 133 dB |
| typical | 100 C | +0.060% | +0.025% | 50.4 dB | 58.0 dB |
| slow | -20 C | -0.068% | -0.012% | 49.3 dB | 64.5 dB |
| slow | 100 C | +0.034% | +0.013% | 55.3 dB | 63.9 dB |
| fast | -20 C | +0.021% | +0.013% | 59.6 dB | 64.1 dB |
| fast | 100 C | +0.088% | +0.039% | 47.2 dB | 54.1 dB |

## Ring frequencies at the corners

From the conversion bench of the same run, whole circuit with the logic in d_cosim, 5 µs window, read
with the typical trim. The benches start every rail at its running level (note "The whole-circuit
benches start at their running level").

| Corner | Temperature | f_ptat | f_flat | X | Reading |
|---|---|---|---|---|---|
| typical, 1.2 V | -20 C | 42.5 MHz | 46.9 MHz | 0.9060 | -20.23 C |
| typical, 1.2 V | 25 C | 53.4 MHz | 51.9 MHz | 1.0290 | 24.59 C |
| typical, 1.2 V | 100 C | 73.8 MHz | 61.6 MHz | 1.1976 | 99.95 C |
| slow, 1.08 V | -20 C | 33.7 MHz | 37.4 MHz | 0.9011 | -21.87 C |
| slow, 1.08 V | 100 C | 59.7 MHz | 49.5 MHz | 1.2048 | 103.54 C |
| fast, 1.32 V | -20 C | 56.4 MHz | 62.0 MHz | 0.9097 | -18.99 C |
| fast, 1.32 V | 100 C | 94.5 MHz | 79.6 MHz | 1.1860 | 94.19 C |

The slow and fast readings use the typical trim, so their offsets are what a two-point trim removes.
The fastest ring is 94.5 MHz, inside the 120 MHz allowed and the 7.5 ns at which the logic is timed.

## Model

The model (`tsense/model.py`, the command bench `model`) characterises the blocks at the corner being
judged, through signoff's header and netlist, and composes them as the equations of the principle.

- The bias generator is loaded by both running rings at -20 C, 25 C, 60 C and 100 C, and gives i_ptat
  and i_flat as the mean channel currents of the copies' cascodes. I_P is carried as T_K·exp(p(T)) and
  I_F as exp(q(T)), with p and q the cubics through the four points. Each point starts from an operating
  point and a ring bench, so that the frame starts with its rails and copy drains at their running level.
- Both ring instances of tsense_rings, each with its buffer, are fed from the bench at each point's
  currents and a tenth above. That gives f and k of each ring at each temperature, and
  f(I, T) = f_ref(T)·(I/I_ref(T))^k(T) with cubics in T. In a seeded sample both instances carry their
  own mismatch, so ring mismatch stays in X.
- X = f_P(I_P)/f_F(I_F), counted as round(X·window) with a window of 12,500 flat cycles, and read as
  T = a + b·g(X) with the typical shape. The trimmed error takes a and b from the part's own codes at
  0 C and 80 C. The untrimmed error uses the typical a and b.
- The supply enters through the fractional change of each current per volt and of each ring at a fixed
  current, both taken at -20 C at the other ends of the supply range.
- The reading noise is an estimate from the .noise density of i_ptat/I_P - i_flat/I_F, weighted by sinc²
  of a 250 µs conversion. ngspice has no periodic noise analysis and its devices are silent in transient,
  so the rings' own phase noise is not in it.
- model_agreement compares the model's reading with the whole circuit's over a 5 µs window at -20 C,
  25 C and 100 C, both with the typical trim.

| Corner | Agreement | Error after trim, unseeded | Worst of 5 samples | Error before trim, unseeded |
|---|---|---|---|---|
| typical | 0.39 C | 0.07 C | 1.46 C (sample 4) | 0.05 C |
| slow | 0.31 C | 0.77 C | 1.49 C (sample 3) | 3.20 C |
| fast | 0.25 C | 1.15 C | 0.98 C (sample 3) | 6.02 C |

The first model run of this design took the currents from the ring meters over 0.3 µs to 0.8 µs, which
hold no whole number of ring periods, and read i_flat up to 0.16% off. That left 0.31 C of fit residual
in the typical trim, and with it an error after trim of 3.27 C at slow, sample 2. The copies' cascode
currents are smooth, and the residual fell to 0.05 C.

![Error after two-point trim at each corner, with mismatch samples](plots/model_error.png)

### Error budget after trim

The worst sample of each corner, with one source switched off at a time (`python3 -m tsense.budget`
on the model runs of the same sign-off run). The sources interact, so their shares do not add, and
switching one off can raise the error where it cancelled another.

| Switched off | typical (sample 4) | slow (sample 3) | fast (sample 3) |
|---|---|---|---|
| nothing | 1.46 C | 1.49 C | 0.98 C |
| quantisation (codes not rounded) | 1.49 C | 1.49 C | 1.01 C |
| ring mismatch (both rings from the corner's unseeded run) | 0.20 C | 0.77 C | 1.34 C |
| bias-generator mismatch (currents from the corner's unseeded run) | 0.93 C | 1.34 C | 0.89 C |

At typical and slow the rings' mismatch is the largest share, and at fast the bias generator's. The
released start-up's leakage is not switched off in the model: it is at most 0.012 nA (start-up
configuration, fast), about 0.4 µV of OTA1 offset, which is well under 0.01 C. The ring exponent's
spread could not be separated: reading each sample's X through the typical k(T) raised the error to
3.8 C to 7.1 C, because the rings' k follows their own current, so that row is left out.

## Power

At 1.2 V, 25 C, typical, the analog part takes 16.3 µA, 19.5 µW (power bench). Of that, the two ring
currents are about 3.0 µA (i_ptat 1.53 µA and i_flat 1.47 µA at 25 C, model block benches), and the
pcas branch about 0.34 µA.

The conversion logic takes 37.7 µW in the routed power report at typ_1p20V_25C, with the ring clocks at
53.4 MHz and 51.9 MHz (conversion bench of `make reading`, typical, 25 C, with the core, converter and
start-up extracted), clk at 10 MHz and the activity of one conversion of 12,500 flat cycles in the RTL
testbench, simulated on the routed netlist (flow bench of the same sign-off run).

| Group | Cells | Power |
|---|---|---|
| PTAT ring rate: ptat_gate and the PTAT counter's first stage | 4 | 7.58 µW |
| flat ring rate: flat_gate, the window counter's first stage, the request and the low window compare | 18 | 12.65 µW |
| later ripple stages of the window, PTAT and timer counters | 97 | 12.88 µW |
| ring domains off the ring rate: rolled, high_reached, flat_mark, ptat_mark and finished | 60 | 1.15 µW |
| clk domain: synchroniser, timer's first stage, control_gate, sequencer and stall watch | 234 | 3.41 µW |
| port buffers | 38 | 0.00 µW |

OpenSTA adds the default internal-power group of a flip-flop's clock pin to its conditional groups, so
the clock power of every sg13g2_dfrbpq_1 is counted twice. The row keeps the stock report's figure. The
total is 57.2 µW against the 60 µW goal, which is met with 2.8 µW of margin, less than the 4 µW that the
plan asked for (note "The counters take more than the power row allows").

## Drawn blocks

The core, converter and start-up are drawn by KLayout scripts from the kit's PCells (`make layout`).
Each has its own sign-off configuration of kind analog with one row on the extracted block alone
(`signoff run signoff/NAME.toml`, same run).

| Block | Area | DRC, LVS | Row | Worst figure | Sign-off |
|---|---|---|---|---|---|
| dvbe_core | 9,900 µm² | clean, match | voltage across R1 over (kT/q)·ln 8, 1.00 to 1.08 | 1.022 (fast) | SIGNOFF PASS |
| vbe_converter | 4,598 µm² | clean, match | r2_top minus vbe, within ±2 mV | -0.85 mV (fast) | SIGNOFF PASS |
| startup | 1,017 µm² | clean, match | largest released pull on pg_ptat, pg_ctat or pcas, at most 1 nA | 0.012 nA (fast) | SIGNOFF PASS |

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

Every row is met there except the 10 MHz rejection at ss with bcs passives (16.5 dB for i_ptat at 100 C
and 17.8 dB for i_flat at -20 C). That bench linearises about the operating point, where each ring sits
at its balanced midpoint and holds its rail at 0.81 V instead of about 0.5 V, which leaves the PTAT copy's
cascode 0.07 V. The running circuit keeps about 0.3 V there, and no transient at 10 MHz has judged it
yet, so it stays in `signoff/pending`. The DC rejection there is at least 46.7 dB.

## Solver settings

The whole-circuit benches run at reltol 1e-3 with a 100 ps maximum step. At the fast corner, 1.32 V,
100 C (`make tolerance`, schematic, running start), X against a run at reltol 1e-5 with a 20 ps step:

| reltol | Maximum step | X error | Run time |
|---|---|---|---|
| 1e-5 | 20 ps | reference | 351 s |
| 1e-4 | 100 ps | +0.0000% | 114 s |
| 1e-4 | 200 ps | -0.0566% | 99 s |
| 1e-3 | 100 ps | -0.0251% | 72 s |
| 1e-3 | 200 ps | -0.1009% | 50 s |
| 1e-3 | 500 ps | -0.468% | 44 s |

The setting used puts X 0.025% (about 0.15 C at 100 C) below the tight run. The start-up bench keeps
reltol 1e-4 (note "The start-up bench keeps reltol 1e-4").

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
activity run a window of 12,500 at 51.9 MHz takes about 2,410 cycles (241 µs) from the start pulse.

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
| Power, typical library, typical ring rates | 37.7 µW | flow bench |
| Area | 7,365 µm² of cells, 39% of an 18,812 µm² core | flow bench |

All from the sign-off run on commit 9dc2142. The testbench checks windows 0, 1, 2, 3, 17, 12,500 and
65,535 at seven ring-frequency pairs between the slowest and fastest corners (X from 0.93 to 1.22 and the
crossed extremes), 48 random conversions, start while busy, reset in the middle of a conversion, rings
that stop before the start, while counting or after 80% of the window, rings that start late, 2 µs stalls
of each ring and a 200 ns PTAT stall that goes unseen, windows 65,535 and 65,520 with the flat ring at
120 MHz, and the request's edges swept in 32 steps across one PTAT period at the slow and the fast rate
pairs. Its reference model counts the PTAT edges that the testbench generated between the request's
edges, and the code must match it within one count. Timing uses the flow's one nominal parasitic
extraction at both libraries. The flow's GDS was not checked with DRC or LVS.
## CPU time of the sign-off run

The sign-off run on commit 9dc2142 (`make signoff`, all four configurations, under `/usr/bin/time`) took
26.9 minutes on 8 cores and 187.7 CPU minutes. Two planted faults did not apply in that run. Their run
on commit 0557e49 shows each fault caught, and the half-width copy's fault, which reruns the model's
unseeded run at every corner, took 4.7 minutes of wall time beside the other three.

Measured cost of single runs, schematic, one thread, at fast, 100 C unless named:

| Bench | Runs in the sign-off | CPU a run | Source |
|---|---|---|---|
| supply | 11 | 212 s | frame start study, before and after its change |
| conversion | 7 | 141 s | same |
| ripple | 6 | 141 s | same |
| power | 1 | 35 s | same |
| psrr (DC from two settled states, and .ac) | 6 | 31 s to 33 s, every corner | psrr bench trials |
| psrr_ac | 6 | about 1 s | same |
| startup | 6 | 136 s to 274 s wall at slow, -20 C and fast, 100 C, on a shared machine | start-up tolerance trials |

The whole-circuit frame's running start costs about 2% of a 5.5 µs run (10% of the short power run). The
DC rejection bench takes 2.4 µs of simulated time a corner point, against 10 µs before. The conversion
bench's window was cut from 250 to 200 flat cycles, so its run is 7 µs.

`.ci/run` on a fresh clone of commit 9b31efd with an empty HOME (set-up, `make reading`, the tests, the
layout rule measurement and the four sign-off configurations with every planted fault) took 35.1 minutes
on 8 cores and 217.3 CPU minutes (`/usr/bin/time`), with all four configurations at SIGNOFF PASS. That
misses the 30 minutes and 200 CPU minutes aimed at, and it is listed in `signoff/pending`. The largest
shares are the whole-circuit benches (supply, conversion, ripple: 24 runs of 5.5 µs to 7 µs), the start-up
bench (six 26 µs runs at reltol 1e-4) and the model with its 15 seeded samples and the half-width fault's
three unseeded reruns.
