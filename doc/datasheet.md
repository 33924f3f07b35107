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

The pins sit on the macro's bottom edge, each the end of a 0.3 µm Metal4 column, 1 µm long (abstract view,
positions from the lower-left corner). The two clock pins lie below the ring pair, one on each side of it,
and the supply pins beside the routing channel.

| Pin | Direction | Layer | x | Meaning |
|---|---|---|---|---|
| clk_ptat | out | Metal4 | 0.05 µm to 0.35 µm | buffered PTAT ring clock, full swing |
| clk_flat | out | Metal4 | 29.43 µm to 29.73 µm | buffered flat ring clock, full swing |
| vss | ground | Metal4 | 101.92 µm to 102.22 µm | |
| vdd | supply | Metal4 | 102.92 µm to 103.22 µm | 1.08 V to 1.32 V, the CPU's core rail |

Each clock pin drives the conversion logic's port net. The analog power figure holds with the routed
logic's own nets on them, a gate cell's clock pin plus wire, 12.6 fF on clk_ptat and 16.1 fF on clk_flat
(section Conversion logic), and rises by about 0.075 µW for every further femtofarad on a clock. The
other whole-circuit figures are taken with 5 fF on each clock. The load moves the buffer's own supply
current, not the ring's rate: with 17 fF more on clk_ptat, the power bench read the PTAT ring at 53.265 MHz
instead of 53.259 MHz (commits db87e3b and f15a136).

## Ports of the conversion logic

| Pin | Direction | Meaning |
|---|---|---|
| clk | in | system clock, 10 MHz |
| rst_n | in | asynchronous reset, synchronous release |
| start | in | starts one conversion, ignored while busy |
| window[15:0] | in | conversion length in flat-ring cycles, values below 2 count as 2; taken at the accepted start, so a value written while busy applies to the next conversion |
| clk_ptat, clk_flat | in | buffered ring clocks |
| busy, done | out | conversion running, result valid |
| timeout | out | the PTAT ring was not running at the start or at the window's end, a ring stalled inside the window, or the conversion overran; done rises with it and code reads 0 |
| code[16:0] | out | PTAT cycles counted in the window, held, while done is high and timeout low; 0 otherwise |

## Operating point

Typical corner, 1.2 V, from the model's block benches (`make trim` on commit 5ae2e5e, every leaf
extracted): the bias generator loaded by both running rings, and both ring instances fed from the bench.
k is each ring's exponent, f ∝ I^k, at its own current.

| Quantity | -20 C | 25 C | 60 C | 100 C |
|---|---|---|---|---|
| i_ptat | 1.17 µA | 1.53 µA | 1.86 µA | 2.30 µA |
| i_flat | 1.33 µA | 1.47 µA | 1.60 µA | 1.76 µA |
| f_ptat | 42.4 MHz | 53.3 MHz | 62.5 MHz | 73.9 MHz |
| f_flat | 46.8 MHz | 51.7 MHz | 56.1 MHz | 61.6 MHz |
| k (PTAT ring, flat ring) | 0.774, 0.757 | 0.731, 0.737 | 0.700, 0.708 | 0.666, 0.679 |
| X | 0.9061 | 1.0299 | 1.1142 | 1.1997 |

The typical trim fitted to the model's X(T) over -20 C to 100 C is a = 13.52, b = 376.30, g2 = 1.133,
g3 = 1.675, with a fit residual of 0.047 C. X changes by about 0.17% per kelvin near 100 C and 0.31% per
kelvin near -20 C.

![X and the ring frequencies against temperature, model at the three corners](plots/model_ratio.png)

## Key parameters

Minimum and maximum over the typical, slow (ss, 1.08 V, wcs passives) and fast (ff, 1.32 V, bcs
passives) corners and -20 C to 100 C, from the CI run described under Results.

| Parameter | Minimum | Typical | Maximum | Source |
|---|---|---|---|---|
| Supply | 1.08 V | 1.20 V | 1.32 V | specification |
| Temperature | -20 C | | 100 C | specification |
| f_ptat | 33.3 MHz (slow, -20 C, 1.32 V) | 53.3 MHz (25 C) | 95.3 MHz (fast, 100 C) | supply and conversion benches |
| f_flat | 37.0 MHz (slow, -20 C) | 51.7 MHz (25 C) | 80.2 MHz (fast, 100 C) | conversion bench |
| One count in a 250 µs conversion | | | 0.041 C (slow) | model |
| Error after two-point trim, 5 samples a corner | | | 1.41 C (slow, sample 1) | model |
| Error before trim, typical trim | | | 17.4 C (fast, sample 4) | model |
| DC supply rejection of i_ptat and i_flat | 47.2 dB and 53.9 dB (fast, 100 C) | | | psrr bench |
| Analog power | | 21.5 µW | | power bench, extracted macro on the logic's port nets |
| Logic power | | 36.7 µW | | routed power report |
| Area of the macro | | 59,082 µm² (298.9 × 197.7 µm) | | layout |

Every figure comes from the extracted layout of every analog block, joined by the top subcircuits,
without the macro's own routing, except two. The analog power comes from the assembled macro's own
extraction, and the model's figures are built from block benches of the leaves' extracted netlists.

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

From one `.ci/run` on a fresh clone of commit 611da5a with an empty HOME (all eight configurations at
SIGNOFF PASS, 28.0 minutes on 8 cores and 164.8 CPU minutes, with every planted fault applied and
caught). Every analog block is simulated from its extracted layout, less the shorted dummy devices that
carry no current. The whole-circuit benches join the leaves' extractions by the top subcircuits, without
the macro's own routing, and the power bench simulates the assembled macro's own extraction. The routed
logic is that of commit 9ff8825, on which the flow bench gave the same figures twice. Each figure is the
worst over the corner points and samples that its row names.

| Row | Worst figure | Where | Limit | Source | Status |
|---|---|---|---|---|---|
| reading_typical | 0.32 C | typical, -20 C | at most 2.0 C | whole circuit with the logic | met |
| conversion_corners | 0.80 counts | fast, -20 C | at most 2 counts | whole circuit with the logic | met |
| supply_shift | 0.21 C | fast, 100 C | at most 1.0 C | whole circuit | met |
| supply_shift_mismatch | 0.28 C | typical, 100 C, sample 4 | at most 1.0 C | whole circuit | met |
| ripple_shift | 0.13 C | slow, -20 C | at most 0.5 C | whole circuit | met |
| psrr_ptat_dc | 47.2 dB | fast, 100 C | at least 40 dB | bias generator with running rings, two settled states | met |
| psrr_flat_dc | 53.9 dB | fast, 100 C | at least 40 dB | bias generator with running rings, two settled states | met |
| psrr_ptat_10mhz | 27.7 dB | fast, -20 C | at least 20 dB | bias generator, .ac | met |
| psrr_flat_10mhz | 27.9 dB | fast, -20 C | at least 20 dB | bias generator, .ac | met |
| startup | 19.92 µs | slow, -20 C | at most 20 µs | whole circuit | met |
| stability_core | 83.7 deg | fast, -20 C | at least 60 deg | bias generator, loop opened | met |
| stability_converter | 67.9 deg | slow, -20 C | at least 60 deg | bias generator, loop opened | met |
| power_analog | 21.5 µW | typical, 25 C | at most 60 µW | extracted macro on the logic's port nets | met |
| power_logic | 36.7 µW | typical library | at most 60 µW | routed power report | met |
| model_agreement | 0.69 C | slow | at most 1.0 C | model against the whole circuit | met |
| resolution_frequency | 33.2 MHz | slow | at least 30 MHz | model | met |
| resolution_lsb | 0.041 C | slow | at most 0.05 C | model | met |
| error_trimmed | 1.41 C | slow, sample 1 | at most 2.0 C | model | met |
| error_trimmed_stretch | 1.41 C | slow, sample 1 | at most 1.5 C | model | met (stretch) |
| error_untrimmed | 17.4 C | fast, sample 4 | reported | model |  |
| logic_bench | 0 failed checks | | 0 | RTL in Icarus | met |
| logic_reset | 0 unknown bits | | 0 | RTL in Icarus | met |
| route_violations | 0 | | 0 | routed logic | met |
| setup_slack_slow | 4.500 ns | slow library | at least 0 | routed logic | met |
| hold_slack_slow | 0.286 ns | slow library | at least 0 | routed logic | met |
| setup_slack_fast | 6.259 ns | fast library | at least 0 | routed logic | met |
| hold_slack_fast | 0.120 ns | fast library | at least 0 | routed logic | met |
| ptat_frequency_supply (own row) | 33.3 MHz | slow, -20 C | at least 30 MHz | whole circuit | met |
| psrr_ptat_10mhz_ac (own row) | 27.7 dB | fast, -20 C | at least 20 dB | bias generator, .ac alone | met |
| cascode_vsd_spread (own row) | 22.4 mV | fast, 100 C | at most 40 mV | bias generator, operating point | met |
| goal power_total_uw | 58.1 µW | typical | at most 60 µW | power_analog plus power_logic | met |

The planted faults are the gate filters' joined top plate returned to vss (caught by
psrr_ptat_10mhz_ac), the PTAT copy's cascode gates on the copies' own gate line (caught by
cascode_vsd_spread, whose spread rises to 123 mV to 233 mV in a schematic trial), the PTAT copy at half its
width (resolution_frequency on the model) and the window end taken one count late (logic_bench). The three
circuit faults are made in the schematic and in the drawn mirror bank alike, so the extracted bank that the
benches simulate carries them and LVS still matches. The layout faults, a missing Via1 in the start-up and
one ring stage's NMOS drawn at 0.7u, are caught by their own configurations' LVS.

The ripple_shift figures are read from 0.5 µs after the ripple starts, while its shift is still building
up, so they understate the settled shift. The start-up figures are without mismatch; with mismatch the
slow, -20 C start-up can take longer than 20 µs.

Supply shift per corner point (supply bench, same run). The seeded samples run at the two supply ends.

| Corner | -20 C | 100 C |
|---|---|---|
| typical | 0.16 C | 0.20 C |
| slow | 0.20 C | 0.16 C |
| fast | 0.14 C | 0.21 C |
| typical, five mismatch samples | | 0.16 C to 0.28 C |

![Reading against supply](plots/reading_against_supply.png)

Start-up, time until both currents are within 1% of their running values (startup bench, same run),
with the 1% times of each current and each filtered gate line (a gate line counts as settled within
0.6 mV of its final value). These figures are without mismatch; with mismatch the slow, -20 C start-up
can take longer than 20 µs.

| Corner | Temperature | Row figure | i_ptat | i_flat | PTAT gate line | CTAT gate line |
|---|---|---|---|---|---|---|
| typical | -20 C | 15.44 µs | 12.45 µs | 15.44 µs | 11.80 µs | 15.36 µs |
| typical | 100 C | 11.99 µs | 11.99 µs | 11.54 µs | 11.65 µs | 9.99 µs |
| slow | -20 C | 19.92 µs | 15.56 µs | 19.92 µs | 14.64 µs | 19.43 µs |
| slow | 100 C | 14.87 µs | 14.54 µs | 14.87 µs | 14.11 µs | 14.73 µs |
| fast | -20 C | 11.84 µs | 10.46 µs | 11.84 µs | 10.02 µs | 11.81 µs |
| fast | 100 C | 10.34 µs | 10.34 µs | 8.71 µs | 10.21 µs | 9.99 µs |

At slow, -20 C the flat current approaches its 1% band on the converter loop's own time constant of about
1.7 µs, after the CTAT gate line dips below its final level when the start-up releases. The wider OTA1
inputs of commit 9e936f7 deepened that dip and moved the row figure from 18.4 µs to 19.7 µs (note "OTA1's
offset took one mismatch sample past the trimmed error row"), and simulating the leaves less their shorted
dummies moved it to 19.92 µs, so the row holds by 0.08 µs.

![Start-up of both currents at slow, -20 C](plots/startup_currents.png)

DC supply rejection from two settled states (psrr bench, same run). Each supply end runs from its own
running level, each current is taken as its copy's drain current and as the ring's current over
whole periods, and a figure is printed only where two successive windows and the two meters agree
within 0.01%. The two currents' movements differ by at most 0.065% (slow, -20 C), a little over the
0.05% that the plan aims at.

| Corner | Temperature | i_ptat moves | i_flat moves | psrr_ptat_dc | psrr_flat_dc |
|---|---|---|---|---|---|
| typical | -20 C | -0.035% | -0.003% | 55.2 dB | 76.3 dB |
| typical | 100 C | +0.058% | +0.026% | 50.8 dB | 57.9 dB |
| slow | -20 C | -0.081% | -0.016% | 47.9 dB | 62.1 dB |
| slow | 100 C | +0.029% | +0.012% | 56.8 dB | 64.4 dB |
| fast | -20 C | +0.013% | +0.010% | 63.8 dB | 65.9 dB |
| fast | 100 C | +0.087% | +0.040% | 47.2 dB | 53.9 dB |

The 10 MHz rejection fell from at least 34.7 dB with the mirror bank's schematic to at least 27.6 dB with
its extracted layout (fast, -20 C). Which of the drawn bank's parasitics takes it has not been traced.

## Supply ripple against frequency

Reading shift under 50 mV peak-to-peak square ripple on VDD from 100 kHz to 50 MHz, whole circuit from the
extracted leaves, 10 µs windows that hold a whole number of ripple periods, typical trim (`make
ripple-sweep` on commit 95230b5, outside CI; the table is in [ripple_sweep.md](ripple_sweep.md), generated
by that target). The specification's row holds 0.5 C at 10 MHz only. These are read from 0.5 µs after
the ripple starts, while its shift is still building up, so they understate the settled shift.

| Ripple frequency | typical, 25 C | slow, -20 C |
|---|---|---|
| 100 kHz | 0.016 C | 0.011 C |
| 300 kHz | 0.004 C | 0.015 C |
| 1 MHz | 0.011 C | 0.028 C |
| 3 MHz | 0.019 C | 0.038 C |
| 10 MHz | 0.074 C | 0.146 C |
| 30 MHz | 0.238 C | 0.458 C |
| 50 MHz | 0.404 C | 0.724 C |

![Reading shift against ripple frequency](plots/ripple_sweep.png)

Up to 3 MHz the reading moves by hundredths of a degree. Above 10 MHz the shift grows about as the ripple frequency, and at 50 MHz at the slow corner
it reaches 0.72 C, above the 0.5 C that the row allows at 10 MHz. There the ripple comes near the rings'
own 33 MHz to 37 MHz; what carries it into X (the π filters, the buffers' supply or the rings' coupling)
has not been traced. An SoC that puts tsense on a rail with strong ripple above 30 MHz should filter it or
hold conversions off it.

## Ring frequencies at the corners

From the conversion bench of the same run, whole circuit with the logic in d_cosim, 5 µs window, read
with the typical trim. The benches start every rail at its running level (note "The whole-circuit
benches start at their running level").

| Corner | Temperature | f_ptat | f_flat | X | Reading |
|---|---|---|---|---|---|
| typical, 1.2 V | -20 C | 42.3 MHz | 46.8 MHz | 0.9053 | -20.32 C |
| typical, 1.2 V | 25 C | 53.3 MHz | 51.7 MHz | 1.0296 | 24.87 C |
| typical, 1.2 V | 100 C | 73.9 MHz | 61.6 MHz | 1.1997 | 99.96 C |
| slow, 1.08 V | -20 C | 33.3 MHz | 37.0 MHz | 0.9006 | -21.92 C |
| slow, 1.08 V | 100 C | 59.3 MHz | 49.2 MHz | 1.2071 | 103.66 C |
| fast, 1.32 V | -20 C | 56.6 MHz | 62.3 MHz | 0.9090 | -19.05 C |
| fast, 1.32 V | 100 C | 95.3 MHz | 80.2 MHz | 1.1877 | 94.09 C |

The slow and fast readings use the typical trim, so their offsets are what a two-point trim removes.
The fastest ring is 95.3 MHz, inside the 120 MHz allowed and the 7.5 ns at which the logic is timed.

## Model

The model (`tsense/model.py`, the command bench `model`) characterises the blocks at the corner being
judged, through signoff's header and netlist, and composes them as the equations of the principle.

- The bias generator is loaded by both running rings at -20 C, 25 C, 60 C and 100 C, and gives i_ptat
  and i_flat as the mean drain currents of the copies. I_P is carried as T_K·exp(p(T)) and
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
| typical | 0.25 C | 0.06 C | 1.24 C (sample 3) | 0.05 C |
| slow | 0.69 C | 0.98 C | 1.41 C (sample 1) | 3.12 C |
| fast | 0.18 C | 0.93 C | 0.72 C (sample 2) | 5.66 C |

The first model run of this design took the currents from the ring meters over 0.3 µs to 0.8 µs, which
hold no whole number of ring periods, and read i_flat up to 0.16% off. That left 0.31 C of fit residual
in the typical trim, and with it an error after trim of 3.27 C at slow, sample 2. The copies' cascode
currents are smooth, and the residual fell to 0.05 C.

![Error after two-point trim at each corner, with mismatch samples](plots/model_error.png)

### Error budget after trim

The worst sample of each corner, with one source switched off at a time (`python3 -m tsense.budget`
on the model runs of the same CI run). The sources interact, so their shares do not add, and
switching one off can raise the error where it cancelled another.

| Switched off | typical (sample 3) | slow (sample 1) | fast (sample 2) |
|---|---|---|---|
| nothing | 1.24 C | 1.41 C | 0.72 C |
| quantisation (codes not rounded) | 1.22 C | 1.42 C | 0.71 C |
| ring mismatch (both rings from the corner's unseeded run) | 0.31 C | 0.24 C | 1.14 C |
| bias-generator mismatch (currents from the corner's unseeded run) | 0.64 C | 1.19 C | 0.72 C |

At typical and slow the rings' mismatch is the largest share. At fast every sample lies below the
corner's own unseeded error (0.93 C), and taking the worst sample's rings from the unseeded run raises
it to 1.14 C, so there the rings' mismatch partly cancels the corner's own error. The
released start-up's leakage is not switched off in the model: it is at most 0.012 nA (start-up
configuration, fast), about 0.4 µV of OTA1 offset, which is well under 0.01 C. The ring exponent's
spread could not be separated: reading each sample's X through the typical corner's k(T) gives 1.56 C,
0.88 C and 1.58 C, but the rings' k follows their own current, so that mixes the exponent with the
currents, and the row is left out.

## Power

At 1.2 V, 25 C, typical, the analog part takes 17.9 µA, 21.5 µW (power bench of the CI run described
under Results). The bench simulates the assembled macro from its own extraction, so the routing between
the leaves is included, with each clock output on the routed logic's port net: a sg13g2_lgcp_1 clock pin
(the kit's layout, extracted), enabled and fed from a supply of its own so that its power stays in the
logic's figure, plus the routed wire of 6.8 fF (clk_ptat) and 10.3 fF (clk_flat). The supply current is averaged over whole flat-ring
periods from 2.5 µs to 7.5 µs after the rings start, with the rings at 53.3 MHz and 51.7 MHz. Of that
current the two ring currents are about 3.0 µA (i_ptat 1.53 µA and i_flat 1.47 µA at 25 C, model block
benches), and the pcas branch about 0.34 µA.

Each clock output runs from its buffer outward, away from the other ring's clock, and straight down to
its own pin, so each carries about 3.9 fF of the macro's wiring and 0.1 fF between the two (macro
extraction on commit f15a136, note "Clock wiring of the macro took the power past its row").

The conversion logic takes 36.7 µW in the routed power report at typ_1p20V_25C, with the ring clocks at
53.4 MHz and 51.9 MHz (conversion bench of `make reading`, typical, 25 C, with the core, converter and
start-up extracted), clk at 10 MHz and the activity of one conversion of 12,500 flat cycles in the RTL
testbench, simulated on the routed netlist (flow bench on commit 9ff8825 and in the sign-off runs on commits
b3344fa and 9e936f7, with the same figures). The drawn rings run at 53.3 MHz and 51.7 MHz there, and the
flow bench's activity was not rerun at those rates.

The power pass sorts the cells into groups with OpenSTA's own queries (flow/typical_power.tcl): the
buffers on a data port's net, the registers by the clock that reaches them (`all_registers -clock`), the
clock gates by name, each inverter or buffer chain with the register at its head, and every other cell
with the group whose data pins it reaches (`get_fanout`), or other. Each group's power is the sum of its
cells in `report_power -instances`, and the groups cover every cell once and add up to the total.

| Group | Cells | Power |
|---|---|---|
| PTAT ring rate: ptat_gate and the PTAT counter's first stage | 4 | 7.47 µW |
| flat ring rate: flat_gate, the window counter's first stage, the request and the low window compare | 19 | 12.10 µW |
| later ripple stages of the window, PTAT and timer counters | 98 | 12.61 µW |
| ring domains off the ring rate: rolled, high_reached, flat_mark, ptat_mark and finished | 56 | 1.12 µW |
| clk domain: synchroniser, timer's first stage, the three clk gates, sequencer, stall watch, window_taken and code_held | 389 | 3.34 µW |
| port buffers | 38 | 0.01 µW |
| other: fill and tap cells, and any cell that reaches no group or more than one | 1,541 | 0.00 µW |

The same logic read 37.91 µW before its window and hold registers were gathered into one module (sign-off
run on commit 1711256), with 8.05 µW in the PTAT group and 12.65 µW in the flat one, so placement alone
moves the figure by about 1.3 µW.

OpenSTA adds the default internal-power group of a flip-flop's clock pin to its conditional groups, so
the clock power of every sg13g2_dfrbpq_1 is counted twice. The row keeps the stock report's figure. The
total is 58.1 µW against the 60 µW goal, which is met with 1.9 µW of margin, less than the 4 µW that the
plan asked for (notes "The counters take more than the power row allows" and "Clock wiring of the macro
took the power past its row").

## Layout

Every analog block is drawn by a KLayout script from the kit's PCells (`make layout`), and each drawn leaf
has its own sign-off configuration of kind analog with one short row on the extracted leaf alone. The
whole-circuit benches of `signoff/tsense.toml` simulate every leaf from its extracted netlist, less the
shorted dummy devices that carry no current (`tsense.netlist`, 18 in the core, 4 in the mirror bank and 7
in each ring), which LVS drops as well.

| Block | Size | Area | Wiring | Row | Figures (typical, slow, fast) | Sign-off |
|---|---|---|---|---|---|---|
| dvbe_core | 96.1 × 103.2 µm | 9,919 µm² | 361 fF | voltage across R1 over (kT/q)·ln 8, 1.00 to 1.08 | 1.028, 1.037, 1.021 | SIGNOFF PASS |
| vbe_converter | 86.4 × 53.2 µm | 4,598 µm² | 172 fF | r2_top minus vbe, within ±2 mV | -0.24, 0.07, -0.85 mV | SIGNOFF PASS |
| startup | 57.7 × 17.6 µm | 1,017 µm² | 52 fF | largest released pull, at most 1 nA | 0.002, 0.0003, 0.012 nA | SIGNOFF PASS |
| bias_mirror | 182.9 × 180.2 µm | 32,947 µm² | 587 fF | PTAT copy over a 64u/8u reference at 2 µA, 0.72 to 0.755 | 0.7370, 0.7338, 0.7407 | SIGNOFF PASS |
| starved_ring | 7.6 × 14.6 µm | 111 µm² | 7.9 fF | frequency at 1.5 µA, a band a corner | 54.19, 49.75, 61.87 MHz | SIGNOFF PASS |
| ring_buffer | 10.5 × 5.9 µm | 62 µm² | 5.0 fF | clock duty cycle, 0.34 to 0.59 | 0.418, 0.513, 0.376 | SIGNOFF PASS |
| tsense (macro) | 298.9 × 197.7 µm | 59,082 µm² | 1,376 fF | reading at typical, 25 C, typical trim, at most 2 C | 0.12 C (typical only) | SIGNOFF PASS |

The figures are from the CI run described under Results, and every leaf is DRC clean and matched by
LVS. Our own measurement of LU.b and the wide-metal spacing rules (`make layout-rules`) finds no
violation on the six leaves.

### Matching

The mirror bank's copies are interleaved about one centroid in units of the schematic's own finger width
(X D A B A C C A B A D X, X a dummy), with their cascodes in a row of their own beside them, and its
cap_cmim filters are placed so that no signal route runs over a capacitor of another net (note "The mirror
bank drawn"). The two rings are one matched pair: the flat ring is the PTAT ring mirrored about a
vertical axis, so stage k of each sits 4 µm from its twin with dummy rows at both ends, and each buffer
sits above its ring in the ring's orientation (note "The ring pair drawn"). A planted layout fault draws
one ring stage's NMOS at 0.7u, and the ring's LVS catches it, as the start-up's LVS catches its missing
Via1.

![bias_mirror](plots/layout_bias_mirror.png)
![starved_ring](plots/layout_starved_ring.png)
![ring_buffer](plots/layout_ring_buffer.png)
![dvbe_core](plots/layout_dvbe_core.png)
![vbe_converter](plots/layout_vbe_converter.png)
![startup](plots/layout_startup.png)

### The macro

`layout/tsense.py` places the drawn leaves about one channel of Metal4 columns, one a net, and joins them
with straight routes that it names one by one (note "The macro assembled"). The supply pins are the ends
of their columns on the bottom edge. Each clock leaves its buffer on a lane of its own, outward from the
ring pair, and drops on Metal4 beside the pair to its pin, so the two clocks never run side by side. `signoff/tsense_macro.toml` checks DRC and LVS of the whole macro
against the top subcircuit `tsense`, the abstract view, and the reading on the extracted macro.

![Floorplan of the macro](plots/floorplan.png)

Area split (`python3 scripts/floorplan.py`, on the macro of commit f15a136):

| Part | Size | Area | Share |
|---|---|---|---|
| core | 96.1 × 103.2 µm | 9,919 µm² | 16.8% |
| converter | 86.4 × 53.2 µm | 4,598 µm² | 7.8% |
| start-up | 57.7 × 17.6 µm | 1,017 µm² | 1.7% |
| mirror bank | 182.9 × 180.2 µm | 32,947 µm² | 55.8% |
| ring pair (two rings, two buffers) | | 346 µm² | 0.6% |
| channel, lanes, gaps and pins | | 10,254 µm² | 17.4% |
| macro | 298.9 × 197.7 µm | 59,082 µm² | 100% |

The aspect ratio is 1.51, and cap_cmim takes 17,672 µm², 29.9% of the macro (16,123 µm² of it in the mirror
bank).

![The macro](plots/layout_tsense.png)

### Views for integration

The abstract view `build/layout/tsense.lef` (`layout/abstract.py`, written by `make layout`) gives the
outline, the pins and a blockage over every metal layer that the macro uses, less the pins. OpenROAD reads
it with the kit's technology LEF and links one instance (`openroad -exit layout/read_abstract.tcl`, run by
the tests). The behavioural view `rtl/tsense_analog.v` (generated by `make analog-view` from the committed
typical trim) turns a temperature input in hundredths of a degree into the two ring clocks at the model's
typical frequencies. Its test converts at 0 C and 80 C through the conversion logic in Icarus, with a window of 12,500
flat cycles, and reads codes 12,041 and 14,478, which the typical trim turns into 0.011 C and 80.001 C,
against 0.5 C allowed (view and trim of commit 5ae2e5e).

## Corner crossings

Each block's shortest bench at the crossings that the ranges allow, outside CI (`make crossings`,
`signoff/crossings.toml`, run with the drawn core, converter and start-up extracted and the mirror bank,
rings and buffers from their schematics; it has not been rerun since they were drawn, although its
configuration now lists their layouts). The table is in
[crossings.md](crossings.md), generated by that target. The crossings are ss with wcs passives at
-20 C and 1.08 V (the slow corner), ff with bcs passives at 100 C and 1.08 V, ss with bcs passives, and
ff with wcs passives, each at both temperature ends where the row runs there.

Every row is met there except the 10 MHz rejection at ss with bcs passives (16.5 dB for i_ptat at 100 C
and 17.8 dB for i_flat at -20 C). That bench linearises about the operating point, where each ring sits
at its balanced midpoint and holds its rail at 0.81 V instead of about 0.5 V, which leaves the PTAT copy's
cascode 0.07 V. The running circuit keeps about 0.3 V there, and no transient at 10 MHz has judged it
yet, so it stays in `signoff/pending`. The DC rejection there is at least 46.7 dB.

The psrr bench alone was rerun at ss with bcs passives with every leaf extracted (`signoff sim
signoff/crossings.toml psrr --corner ss_bcs` on commit 2c263c6). The 10 MHz rejection reads 16.0 dB for
i_ptat at 100 C and 17.4 dB for i_flat at -20 C, and the DC rejection at least 49.0 dB. The other
benches of the crossings were not rerun.

## Solver settings

The whole-circuit benches and the model's block benches run trapezoidal integration at reltol 1e-3 with
a 200 ps maximum step. At the
fast corner, 1.32 V, 100 C (`make tolerance` on commit b3344fa, schematic, running start, three runs at a
time), X against a run on gear at reltol 1e-5 with a 20 ps step:

| Method | reltol | Maximum step | X error | Run time |
|---|---|---|---|---|
| gear | 1e-5 | 20 ps | reference | 367 s |
| gear | 1e-4 | 100 ps | +0.0000% | 117 s |
| gear | 1e-4 | 200 ps | -0.0566% | 100 s |
| gear | 1e-3 | 100 ps | -0.0251% | 77 s |
| gear | 1e-3 | 200 ps | -0.1009% | 56 s |
| gear | 1e-3 | 500 ps | -0.468% | 47 s |
| trap | 1e-3 | 100 ps | -0.0061% | 71 s |
| trap | 1e-3 | 200 ps | -0.0262% | 43 s |

The setting used puts X 0.026% (about 0.15 C at 100 C) below the tight run, as gear with a 100 ps step
did, in 56% of its time. At slow, 1.08 V, -20 C, in a one-off run of the same study's deck outside the
target, X was 0.0048% below the tight run on trap with a 200 ps step and 0.0016% below on gear with a
100 ps step (38 s against 67 s). The start-up bench keeps reltol 1e-4 and takes trap as well (note "The
start-up bench keeps reltol 1e-4").

## Conversion logic

The window counter runs on the flat ring and the PTAT counter on the PTAT ring, both as 17-bit ripple
counters. At the ring rate only each ring's clock gate (the kit's integrated gate cell, sg13g2_lgcp_1),
each counter's first stage and the flat domain's request register switch. The clk domain sequences a
conversion from a rippling 17-bit timer that counts clk cycles from the accepted start.

| clk cycle after the accepted start | Step |
|---|---|
| accepting edge | window_taken takes the window pin, and both ring domains are cleared |
| 0 | both ring domains leave clear, and the PTAT gate opens for a one-cycle probe |
| 1 | the probe ends |
| 2 | alive takes the probe count (nonzero when the PTAT ring runs), and the PTAT count is cleared |
| 3 | the PTAT count leaves clear |
| 4 | arm rises if alive is set, otherwise the conversion ends with timeout |

arm opens the flat gate. The request rises on the first gated flat edge and falls on the edge at which
the window count reaches window, so it is high for exactly window flat cycles (at least 2), and the PTAT
gate passes PTAT edges while it is high. Only the low four count bits are compared at the ring rate. The
upper bits are compared on the fall of window_count[3], just before they ripple. The request's fall sets
finished, which reaches clk through finished_meta and finished_sync. Then the end probe:

| clk cycle after finished_sync | Step |
|---|---|
| 0 | arm falls, and code_held takes the PTAT count, which has stood still since the request fell |
| 1 | the PTAT gate opens for a one-cycle probe |
| 2 | the probe ends |
| 3 | alive takes whether the PTAT count moved against code_held |
| 4 | done rises, with timeout and code 0 if the count did not move |

The flat count runs on until arm falls, up to about 36 flat cycles at 120 MHz, and the 17-bit window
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
| reset_meta, reset_done, busy, done, timeout, arm, probe, alive, flat_clear, ptat_clear, end_step | clk through control_gate | sequencer |
| window_taken (window_register, 16 bits) | clk through control_gate and the register's own gate, once a conversion | window of the accepted start |
| code_held (hold_register, 17 bits) | clk through control_gate and the register's own gate, once a conversion | PTAT count at the window's end |

While the rings count, control_gate stops the sequencer's clock until finished_sync, the stall watch or
the overrun ends the conversion, so only the synchroniser and the timer take every clk edge. The PTAT
count reaches code_held and the probe compare through AND gates that open only while the clk domain
listens (arm low, or the window ended), so their inputs stay still while the PTAT ring counts. code reads
0 until done, so its output buffers stay still too.

done rises about 5 + window·T_flat/100 ns + 7 clk cycles after the accepted start. In the flow bench's
activity run a window of 12,500 at 51.9 MHz takes about 2,420 cycles (242 µs) from the start pulse: the
run reports done 2,430 clk cycles after its time zero, about ten of them before the start pulse (sign-off
runs on commits 1711256 and b3344fa).

A conversion ends with timeout when the start's probe or the end probe finds no PTAT edge, when a ring
stalls inside the window, or when the timer reaches window + 36 cycles, which only a flat ring below 10 MHz can reach first. For
the stall watch, the clk domain flips phase every 8 cycles (0.8 µs), and each ring copies phase into its
mark on every 16th counted edge. A tick that finds a mark unlike phase raises timeout. So a stall of
1.6 µs or more inside the window is always seen, and a stall shorter than 0.8 µs less 32 ring periods
(0.53 µs at 120 MHz, 0.32 µs at 66 MHz) never is. Stalls in between may be seen, and a stall that starts
in the last 1.6 µs of the window and ends before the window does may go unseen. A PTAT ring that stops
for good there is found by the end probe (note "A PTAT ring that stopped near the window's end gave a
short code flagged valid"). The watch needs each ring above about 23 MHz, or a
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
| Self-checking testbench (benches/rtl/tsense_ctrl_check.sv, fixed seed 7) | 325 checks, 0 failed | rtl bench |
| Reset test, output bits unknown after reset | 0 of 20 | rtl bench |
| Route violations | 0 | flow bench |
| Setup slack, slow library (1.08 V, 125 C), 5% derate | 4.500 ns | flow bench |
| Hold slack, slow library | 0.286 ns | flow bench |
| Setup slack, fast library (1.32 V, -40 C), 5% derate | 6.259 ns | flow bench |
| Hold slack, fast library | 0.120 ns | flow bench |
| Timed paths between the clk, PTAT and flat domains after the declared crossings | 0 at both libraries | flow bench |
| Power, typical library, typical ring rates | 36.7 µW | flow bench |
| Area | 10,166 µm² of cells, 38% of a 26,761 µm² core | flow bench |
| Ring clock port nets | clk_ptat 6.8 fF of wire, 12.6 fF in all; clk_flat 10.3 fF and 16.1 fF, each on its gate cell's clock pin alone | flow bench, from the parasitics |

The testbench and reset test are from the sign-off runs on commits 1711256 and b3344fa, the rest from
the flow bench on commit 9ff8825 and the sign-off run on commit b3344fa, which gave the same figures. The testbench checks windows 0, 1, 2, 3, 17, 12,500 and
65,535 at seven ring-frequency pairs between the slowest and fastest corners (X from 0.93 to 1.22 and the
crossed extremes), 48 random conversions, start while busy, reset in the middle of a conversion, rings
that stop before the start, while counting or after 80% of the window, PTAT rings that stop for good at
90%, 95%, 97% and 99% of a 2,000-cycle window and at 99% of a 12,500-cycle window at the slow and the fast
rate pairs, the window pin changed to a smaller value, a larger one and 0 at a random time while busy and
a start right after each smaller or larger change, the window pin written in the clk cycle of the start, rings
that start late, 2 µs stalls of each ring and a 200 ns PTAT stall that goes unseen, windows 65,535 and
65,520 with the flat ring at 120 MHz, and the request's edges swept in 32 steps across one PTAT period at
the slow and the fast rate pairs. The ring rates of the corner pairs are those of the whole circuit on
transistors (33.6 MHz to 94.5 MHz PTAT, 37.4 MHz to 79.6 MHz flat, 53.4 MHz and 51.9 MHz at typical,
25 C, in the sign-off run on commit 9dc2142; section "Ring frequencies at the corners" has the
latest). Its reference model counts the PTAT edges that the testbench generated between the request's
edges, and the code must match it within one count. Timing uses the flow's one nominal parasitic
extraction at both libraries. The flow's GDS was not checked with DRC or LVS.
## CPU time of the sign-off run

`make signoff` (every configuration, every planted fault, under `/usr/bin/time`, 8 cores):

| Commit | Change | Wall time | CPU time |
|---|---|---|---|
| 1711256 | logic with the end probe and the window registers, benches on gear | 30.3 min | 205.2 min |
| b3344fa | whole-circuit benches on trap with a 200 ps step, start-up bench on trap | 24.1 min | 166.5 min |
| 9e936f7 | every leaf drawn and extracted, the macro and its configuration, eight configurations one after another | 32.3 min | 212.2 min |
| b76729e | each leaf's extraction less its shorted dummies, the drawn blocks' configurations beside the whole sensor's | 22.9 min | 165.8 min |

The run on b76729e is short by about six minutes of planted faults: its three mirror-bank faults failed to
build, because the kit's PCell library wrote its fixed-name files into one temporary folder for three
builds at once. Each layout build now has a temporary folder of its own.

Each whole-circuit bench was first timed alone at the fast corner, 100 C, one run each and one thread
(`signoff sim`, mirror bank extracted, rings from their schematics, while other work shared the machine):
startup 544 s, supply 255 s, conversion 190 s, ripple 177 s and the model 146 s. On the same load the
conversion took 192 s with every leaf extracted and 170 s with the mirror bank from its schematic, so the
drawn bank's 22 units and coupling capacitors cost about 12%, while the drawn rings cost nothing that the
load did not hide. The extracted core also holds 16 dummy npn13G2 and two dummy rhigh, the mirror bank
four dummy PMOS and each ring seven dummy MOS, all with every terminal on one net. Run by hand on the
deck of that conversion, one conversion at fast, 100 C took 189 s with them and 136 s without, at the same
code, which is why the whole-circuit benches simulate each leaf's extraction less those devices.

Time of each bench's runs in the run on 9e936f7, from the run folders' file times (first file written to
last), eight runs at a time on the 8 cores, so each run's wall time stands for its CPU time:

| Bench | Runs | 1711256 | b3344fa | 9e936f7 |
|---|---|---|---|---|
| startup | 6 | 59.0 min | 48.3 min | 58.4 min |
| supply | 11 | 50.7 min | 29.3 min | 38.6 min |
| model (with its seeded samples) | 18 | 25.3 min | 31.5 min | 39.1 min |
| ripple | 6 | 20.6 min | 12.7 min | 16.1 min |
| conversion | 7 | 20.3 min | 13.6 min | not read |
| psrr | 6 | 4.9 min | 5.6 min | 6.4 min |
| flow, power, rtl, psrr_ac, stability | 15 | 3.7 min | 3.9 min | 4.4 min |
| planted faults (wall time of the check) | 4 | 4.6 min | 4.7 min | 6.3 min |

The conversion folders of the run on 9e936f7 hold a file copied in with an older time, so their span was
not read. Run alone, one thread each, the start-up bench took 555 s on gear and 380 s on trap at fast,
100 C, and 259 s and 183 s at slow, -20 C, on commit 1711256 (note "The start-up bench keeps reltol
1e-4"); the whole-circuit frame took 72 s on gear with a 100 ps step and 42 s on trap with a 200 ps step
at fast, 100 C, and 67 s and 38 s at slow, -20 C (section Solver settings).

Earlier `.ci/run` runs on a fresh clone with an empty HOME took 27.3 minutes and 167.9 CPU minutes
(commit 0e66b1d) and 29.8 minutes and 187.8 CPU minutes (commit d1231e0), with the mirror bank, rings and
buffers still schematics.

`.ci/run` on a fresh clone of commit 32567cf with an empty HOME (set-up, `make reading`, the tests, the
layout rule measurement and the eight configurations) took 31.3 minutes on 8 cores and 190 CPU minutes
(`/usr/bin/time`), over the 30 minutes aimed at. The whole sensor's configuration passed there with every
row met and all four planted faults caught (its rows took 22.0 minutes and its faults 5.9 minutes).

The same CI on a fresh clone of commit 113b483, where each leaf's extraction is a target of its own so
that the start-up's and the ring's layout faults can be built, took 30.9 minutes and 184.6 CPU minutes,
with all eight configurations at SIGNOFF PASS and every planted fault caught (the whole sensor's rows
21.6 minutes, its faults 5.4 minutes).

With the power bench on the assembled macro's extraction, the same CI on commit 174a2af took 33.6 minutes
and 208.5 CPU minutes. The model's frame and ring benches then still ran gear with a 100 ps step, the
setting that the whole-circuit benches had left after `make tolerance`. Run beside each other with
`signoff sim`, the model at typical took 439 s of CPU on gear and 257 s on trap with a 200 ps step, and a
seeded sample about 129 s on gear. With the model's benches on trap, `.ci/run` on commit 611da5a took
28.0 minutes and 164.8 CPU minutes (the whole sensor's rows 21.0 minutes, its faults 3.5 minutes), within
the 30 minutes aimed at.
