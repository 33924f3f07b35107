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

## Operating point

Typical corner, 1.2 V, from the block benches of the typical trim (`make trim`, schematic): the bias
generator loaded by both running rings, and one ring with its buffer fed at each current.

| Quantity | -20 C | 20 C | 100 C |
|---|---|---|---|
| i_ptat | 1.57 µA | 2.00 µA | 3.09 µA |
| i_flat | 1.72 µA | 1.90 µA | 2.32 µA |
| f_ptat | 53.7 MHz | 65.0 MHz | 90.0 MHz |
| f_flat | 57.5 MHz | 62.7 MHz | 74.4 MHz |
| X | 0.935 | 1.037 | 1.209 |

The typical trim over seven temperatures is a = 5.039, b = 396.03, g2 = 1.0768, g3 = 1.7276, with a fit
residual of 0.150 C. X changes by about 0.17% per kelvin near 100 C and 0.27% per kelvin near -20 C.

![X against temperature](plots/ratio_typical.png)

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

## Results against the specification

From one `signoff run signoff/tsense.toml` (25 minutes on 8 cores, 156 core-minutes). The core,
converter and start-up are simulated from their extracted layouts, the mirror bank, rings and buffers
from their schematics with estimated wire loads. Each figure is the worst over the corner points that
its row names.

| Row | Worst figure | Where | Limit | Status |
|---|---|---|---|---|
| reading_typical | 0.56 C | typical, 25 C | at most 2.0 C | met |
| conversion_corners | 0.79 counts | typical, 100 C | at most 2 counts | met |
| supply_shift | 0.73 C | fast, 100 C | at most 1.0 C | met |
| supply_shift_mismatch | 0.75 C | typical, 100 C, sample 1 | at most 1.0 C | met |
| ripple_shift | 0.029 C | slow, -20 C | at most 0.5 C | met |
| psrr_ptat_dc | 33.2 dB | typical, -20 C | at least 40 dB | pending |
| psrr_flat_dc | 34.5 dB | fast, -20 C | at least 40 dB | pending |
| psrr_ptat_10mhz | 35.5 dB | fast, -20 C | at least 20 dB | met |
| psrr_flat_10mhz | 33.9 dB | fast, -20 C | at least 20 dB | met |
| startup | 16.0 µs | slow, -20 C | at most 20 µs | met |
| stability_core | 99.9 deg | fast, 100 C | at least 60 deg | met |
| stability_converter | 70.0 deg | slow, -20 C | at least 60 deg | met |
| power_analog | 21.1 µW | typical, 25 C | at most 60 µW | met |
| ptat_frequency_supply | 42.5 MHz | slow, -20 C | at least 30 MHz | met |

ptat_frequency_supply is the project's own row. It holds the PTAT ring at both ends of the supply, at
every corner and both temperature ends. The model, self-checking logic bench and flow rows are not
built yet, and the DC supply rejection misses at every corner point (note "DC rejection of the
bias currents with current-fed rings"). Both are listed in `signoff/pending`.

The DC rejection misses, yet the supply shift is met, because both currents move alike. The core's own
current moves with VDD, and both copies inherit that movement, so X keeps only their difference.

Supply shift per corner point (supply bench, same run):

| Corner | -20 C | 100 C |
|---|---|---|
| typical | 0.18 C | 0.60 C |
| slow | 0.33 C | 0.53 C |
| fast | 0.04 C | 0.73 C |
| typical, five mismatch samples | | 0.51 C to 0.75 C |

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

Movement of each current from 1.08 V to 1.32 V (psrr bench, same run). The two move alike to within
0.22%, which is what the supply shift needs, while each alone moves 0.23% to 0.44%.

| Corner | Temperature | i_ptat | i_flat |
|---|---|---|---|
| typical | -20 C | -0.44% | -0.38% |
| typical | 100 C | +0.28% | +0.32% |
| slow | -20 C | -0.23% | -0.29% |
| slow | 100 C | +0.35% | +0.36% |
| fast | -20 C | -0.33% | -0.38% |
| fast | 100 C | +0.43% | +0.21% |

## Ring frequencies at the corners

From the conversion bench of the same run, whole circuit with the logic in d_cosim, 5 µs window.

| Corner | Temperature | f_ptat | f_flat | X | Reading, typical trim |
|---|---|---|---|---|---|
| typical, 1.2 V | -20 C | 53.5 MHz | 57.3 MHz | 0.9335 | -20.43 C |
| typical, 1.2 V | 25 C | 66.3 MHz | 63.1 MHz | 1.0503 | 25.56 C |
| typical, 1.2 V | 100 C | 89.8 MHz | 74.3 MHz | 1.2088 | 100.16 C |
| slow, 1.08 V | -20 C | 42.6 MHz | 45.7 MHz | 0.9321 | -20.95 C |
| slow, 1.08 V | 100 C | 73.1 MHz | 60.0 MHz | 1.2177 | 104.81 C |
| fast, 1.32 V | -20 C | 70.2 MHz | 75.2 MHz | 0.9331 | -20.55 C |
| fast, 1.32 V | 100 C | 114.1 MHz | 95.4 MHz | 1.1960 | 93.49 C |

The slow and fast readings use the typical trim, so their offsets are what a two-point trim removes.
The fastest ring is 114 MHz (8.8 ns), inside the 120 MHz allowed and the 7.5 ns at which the logic is to
be timed.

## Power

At 1.2 V, 25 C, typical, the analog part takes 17.6 µA, 21.1 µW (power bench, same run). Of that, the
two ring currents are about 3.9 µA (i_ptat 2.00 µA and i_flat 1.90 µA at 20 C, trim block benches) and
the two buffers about 3.0 µA (1.48 µA each, ring block bench), so the bias generator takes about
10.7 µA by difference. The counters' power comes from the routed power report, which is not built yet.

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

A conversion takes about window·T_flat/100 ns + 5 clk cycles. A window of 12,500 at 50 MHz takes
about 2,505 cycles (250 us). Every accepted start clears both ring domains, so a conversion after a
timeout always counts afresh. The whole-circuit conversion bench runs this RTL in ngspice through
d_cosim and Icarus, and the Icarus smoke bench in the tests checks windows 0, 1 and 2, stopped and
restarted ring clocks and a late PTAT ring.

## CPU time of the sign-off run

Core-minutes per bench over all its corner points and samples, from the run folders of the same run.

| Bench | Runs | Core-minutes | Longest run |
|---|---|---|---|
| supply | 11 | 54.6 | 5.7 min (typical, 100 C, sample 5) |
| startup | 6 | 35.9 | 8.1 min (fast, 100 C) |
| ripple | 6 | 22.1 | 4.1 min (fast, 100 C) |
| conversion | 7 | 21.3 | 3.8 min (fast, 100 C) |
| psrr | 6 | 11.1 | 2.5 min (fast, 100 C) |
| power, stability | 7 | 0.9 | |
| planted gate-filter fault (psrr at six points) | 6 | about 10, from 153 s of wall time with the six runs side by side | |
| total | 49 | 156 | |

The run took 25 minutes of wall time on 8 cores, inside the plan's 180 core-minutes, which also leaves
room for the model and the flow.
