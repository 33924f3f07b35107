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
| i_flat | 1.72 µA | 1.90 µA | 2.33 µA |
| f_ptat | 50.8 MHz | 61.6 MHz | 85.2 MHz |
| f_flat | 54.4 MHz | 59.3 MHz | 70.5 MHz |
| X | 0.934 | 1.038 | 1.208 |

The typical trim over seven temperatures is a = 4.872, b = 393.42, g2 = 1.2642, g3 = 1.1592, with a fit
residual of 0.172 C. X changes by about 0.17% per kelvin near 100 C and 0.28% per kelvin near -20 C.

![X against temperature](plots/ratio_typical.png)

## Ring and buffer

One ring with its buffer on its fed rail (ring block bench, `signoff sim signoff/tsense.toml ring`,
schematic). The ratio f(2.5 µA)/f(1.5 µA) is what the reading sees of the ring, and its movement over
the supply range is the ring's share of the supply shift.

| Corner | f(2.5 µA)/f(1.5 µA) at 1.08 V | at 1.32 V | Movement | k | Duty cycle | f at 1.5 µA |
|---|---|---|---|---|---|---|
| typical, -20 C | 1.4541 | 1.4541 | +0.004% | 0.733 | 0.466 to 0.502 | 49.8 MHz |
| typical, 25 C | 1.4361 | 1.4361 | -0.002% | 0.709 | 0.473 to 0.511 | 50.8 MHz |
| typical, 100 C | 1.4024 | 1.4022 | -0.019% | 0.662 | 0.484 to 0.527 | 53.2 MHz |
| slow (ss, wcs), -20 C | 1.4659 | 1.4661 | +0.011% | 0.749 | 0.471 to 0.505 | 47.0 MHz |
| fast (ff, bcs), 100 C | 1.3859 | 1.3851 | -0.061% | 0.639 | 0.482 to 0.526 | 57.6 MHz |

The buffer draws 1.46 µA at 1.2 V with the ring at 1.9 µA (typical, 25 C), against 1.7 µA allowed. The
rail sits at 0.38 V (fast, 100 C, 1.5 µA) to 0.58 V (slow, -20 C, 2.5 µA).

## Results against the specification

From one `signoff run signoff/tsense.toml` (24 minutes on 8 cores, 152 core-minutes). The core,
converter and start-up are simulated from their extracted layouts, the mirror bank, rings and buffers
from their schematics with estimated wire loads. Each figure is the worst over the corner points that
its row names.

| Row | Worst figure | Where | Limit | Status |
|---|---|---|---|---|
| reading_typical | 0.65 C | typical, 100 C | at most 2.0 C | met |
| conversion_corners | 0.91 counts | fast, 100 C | at most 2 counts | met |
| supply_shift | 0.80 C | fast, 100 C | at most 1.0 C | met |
| supply_shift_mismatch | 0.83 C | typical, 100 C, sample 1 | at most 1.0 C | met |
| ripple_shift | 0.029 C | slow, 100 C | at most 0.5 C | met |
| psrr_ptat_dc | 31.5 dB | slow, -20 C | at least 40 dB | pending |
| psrr_flat_dc | 33.6 dB | fast, -20 C | at least 40 dB | pending |
| psrr_ptat_10mhz | 34.7 dB | fast, -20 C | at least 20 dB | met |
| psrr_flat_10mhz | 33.4 dB | fast, -20 C | at least 20 dB | met |
| startup | 16.1 µs | slow, -20 C | at most 20 µs | met |
| stability_core | 99.9 deg | fast, 100 C | at least 60 deg | met |
| stability_converter | 63.5 deg | slow, -20 C | at least 60 deg | met |
| power_analog | 21.0 µW | typical, 25 C | at most 60 µW | met |
| ptat_frequency_supply | 40.3 MHz | slow, -20 C | at least 30 MHz | met |

ptat_frequency_supply is the project's own row. It holds the PTAT ring at both ends of the supply, at
every corner and both temperature ends. The model, self-checking logic bench and flow rows are not
built yet, and the DC supply rejection misses at four of six corner points (note "DC rejection of the
bias currents with current-fed rings"). Both are listed in `signoff/pending`.

The DC rejection misses, yet the supply shift is met, because both currents move alike. The core's own
current moves with VDD, and both copies inherit that movement, so X keeps only their difference.

Supply shift per corner point (supply bench, same run):

| Corner | -20 C | 100 C |
|---|---|---|
| typical | 0.21 C | 0.66 C |
| slow | 0.36 C | 0.57 C |
| fast | 0.05 C | 0.80 C |
| typical, five mismatch samples | | 0.59 C to 0.83 C |

Start-up, time until both currents are within 1% of their running values (startup bench, same run):
10.5 µs (fast, 100 C) to 16.1 µs (slow, -20 C). At slow, -20 C the 1% times are 16.06 µs (i_ptat),
15.27 µs (i_flat), 15.80 µs (PTAT gate line) and 14.47 µs (CTAT gate line), and neither current falls
below 90% once it has reached it.

## Ring frequencies at the corners

From the conversion bench of the same run, whole circuit with the logic in d_cosim, 5 µs window.

| Corner | Temperature | f_ptat | f_flat | X | Reading, typical trim |
|---|---|---|---|---|---|
| typical, 1.2 V | -20 C | 50.7 MHz | 54.4 MHz | 0.9334 | -20.03 C |
| typical, 1.2 V | 25 C | 62.9 MHz | 59.8 MHz | 1.0503 | 25.43 C |
| typical, 1.2 V | 100 C | 85.1 MHz | 70.4 MHz | 1.2091 | 100.65 C |
| slow, 1.08 V | -20 C | 40.4 MHz | 43.4 MHz | 0.9320 | -20.54 C |
| slow, 1.08 V | 100 C | 69.3 MHz | 56.9 MHz | 1.2178 | 105.21 C |
| fast, 1.32 V | -20 C | 66.5 MHz | 71.3 MHz | 0.9331 | -20.12 C |
| fast, 1.32 V | 100 C | 108.0 MHz | 90.3 MHz | 1.1963 | 94.01 C |

The slow and fast readings use the typical trim, so their offsets are what a two-point trim removes.
The fastest ring is 108 MHz (9.3 ns), inside the 120 MHz allowed and the 7.5 ns at which the logic is to
be timed.

## Power

At 1.2 V, 25 C, typical, the analog part takes 17.5 µA, 21.0 µW (power bench, same run). Of that, the
two ring currents are about 3.9 µA (i_ptat 2.00 µA and i_flat 1.90 µA at 20 C, trim block benches) and
the two buffers about 2.9 µA (1.46 µA each, ring block bench), so the bias generator takes about
10.7 µA by difference. The counters' power comes from the routed power report, which is not built yet.

## Drawn blocks

The core, converter and start-up are drawn by KLayout scripts from the kit's PCells (`make layout`).
Each has its own sign-off configuration of kind analog with one row on the extracted block alone.

| Block | Area | DRC, LVS | Row | Worst figure | Sign-off |
|---|---|---|---|---|---|
| dvbe_core | 7070 µm² | clean, match | voltage across R1 over (kT/q)·ln 8, 1.00 to 1.08 | 1.014 (fast) | SIGNOFF PASS |
| vbe_converter | 2552 µm² | clean, match | r2_top minus vbe, within ±2 mV | -0.98 mV (fast) | SIGNOFF PASS |
| startup | 656 µm² | clean, match | released pull on pg_ptat, at most 1 nA | 7.42 nA (fast) | SIGNOFF OPEN, row pending |

Our own measurement of LU.b and the wide-metal spacing rules (`make layout-rules`) finds no violation on
the three blocks. The worst distance from N+ to a substrate tie is 18.98 µm, in the core.

![dvbe_core](plots/layout_dvbe_core.png)
![vbe_converter](plots/layout_vbe_converter.png)
![startup](plots/layout_startup.png)

## Corner crossings

Each block's shortest bench at the crossings that the ranges allow, outside CI (`make crossings`,
`signoff/crossings.toml`). The table is in [crossings.md](crossings.md), generated by that target.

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
| supply | 11 | 56.0 | 5.6 min (typical, -20 C) |
| startup | 6 | 32.6 | 7.4 min (fast, 100 C) |
| conversion | 7 | 23.9 | 4.2 min (fast, 100 C) |
| ripple | 6 | 19.2 | 3.4 min (fast, 100 C) |
| psrr | 6 | 8.9 | 2.0 min (fast, 100 C) |
| power, stability | 7 | 0.8 | |
| planted gate-filter fault (psrr at six points) | 6 | about 10, from 154 s of wall time with the six runs side by side | |
| total | 49 | 152 | |

The run took 24 minutes of wall time on 8 cores, inside the plan's 180 core-minutes, which also leaves
room for the model and the flow.
