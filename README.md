# tsense

tsense is an on-die temperature sensor for a microcontroller on IHP SG13G2. It reads -20 C to 100 C from
the 1.2 V core rail that the CPU beside it switches (1.08 V to 1.32 V). Two matched current-fed rings
share that rail. One runs on a PTAT current and one on a temperature-flat current, each fed into the
ring's own rail through a π filter, so the ring's swing does not follow VDD and the frequency ratio
X = f_ptat/f_flat follows the current ratio. The core's PMOS pair, the converter's driver and every
copy are cascoded alike on one line pcas, so each copy sits at its reference's VSG and VSD and the
currents hardly follow VDD. The conversion logic counts PTAT cycles over a window of flat cycles, and
the reading is T = a + b·g(X), with g a cubic in ln X from the typical corner.

```
            pg_ptat ─┬─ pg_core                 i_ptat
  dvbe_core ─────────┤         bias_mirror ─ π ─> starved_ring ─> ring_buffer ─> clk_ptat ─┐
   (Q1:8, R1, R2)    │                                                                    │
       vbe, r2_top   │                                                               tsense_ctrl ─> code, done
  vbe_converter ─────┤ pg_ctat ─ pg_drive                                                │
  startup ───────────┘ nb_tail                  ─ π ─> starved_ring ─> ring_buffer ─> clk_flat ─┘
                                                i_flat = w_P·I_P + w_C·I_C
```

## Results

Figures from one `.ci/run` on a fresh clone of commit 611da5a with an empty HOME (28.0 minutes and 164.8
CPU minutes on 8 cores, all eight configurations at SIGNOFF PASS, every planted fault run and caught).
Every analog block is simulated from its extracted layout. The whole-circuit benches join the leaves'
extractions by the top subcircuits, without the macro's own routing, and the power bench simulates the
assembled macro's own extraction. The model is built from block benches of the same extracted leaves at
each corner, the logic runs in Icarus and the routed logic comes from the stock OpenROAD flow. Each figure
is the worst over the corner points and samples of its row. The datasheet (doc/datasheet.md) has the key
parameters, the operating point, the model and its error budget, the layout and the macro's views, the
power split and the CPU time.

| Row | Worst figure | Limit | Source | Status |
|---|---|---|---|---|
| reading_typical | 0.32 C (typical, -20 C) | at most 2.0 C | whole circuit | met |
| conversion_corners | 0.80 counts (fast, -20 C) | at most 2 | whole circuit | met |
| supply_shift | 0.21 C (fast, 100 C) | at most 1.0 C | whole circuit | met |
| supply_shift_mismatch | 0.28 C (typical, 100 C, 5 samples) | at most 1.0 C | whole circuit | met |
| ripple_shift | 0.13 C (slow, -20 C) | at most 0.5 C | whole circuit | met |
| psrr_ptat_dc | 47.2 dB (fast, 100 C) | at least 40 dB | bias generator | met |
| psrr_flat_dc | 53.9 dB (fast, 100 C) | at least 40 dB | bias generator | met |
| psrr_ptat_10mhz | 27.7 dB (fast, -20 C) | at least 20 dB | bias generator | met |
| psrr_flat_10mhz | 27.9 dB (fast, -20 C) | at least 20 dB | bias generator | met |
| startup | 19.92 us (slow, -20 C) | at most 20 us | whole circuit | met |
| stability_core | 83.7 deg (fast, -20 C) | at least 60 deg | bias generator | met |
| stability_converter | 67.9 deg (slow, -20 C) | at least 60 deg | bias generator | met |
| power_analog | 21.5 uW (typical) | at most 60 uW | extracted macro on the logic's port nets | met |
| power_logic | 36.7 uW (typical library) | at most 60 uW | routed power report | met |
| model_agreement | 0.69 C (slow) | at most 1.0 C | model against whole circuit | met |
| resolution_frequency | 33.2 MHz (slow) | at least 30 MHz | model | met |
| resolution_lsb | 0.041 C (slow) | at most 0.05 C | model | met |
| error_trimmed | 1.41 C (slow, 5 samples) | at most 2.0 C | model | met |
| error_trimmed_stretch | 1.41 C (slow, 5 samples) | at most 1.5 C | model | met, stretch |
| error_untrimmed | 17.4 C (fast, 5 samples) | reported | model | |
| logic_bench | 0 checks failed | 0 | RTL | met |
| logic_reset | 0 unknown bits | 0 | RTL | met |
| route_violations | 0 | 0 | routed logic | met |
| setup and hold slack | 4.500 ns and 0.286 ns (slow), 6.259 ns and 0.120 ns (fast) | at least 0 | routed logic | met |
| ptat_frequency_supply (own row) | 33.3 MHz (slow, -20 C) | at least 30 MHz | whole circuit | met |
| psrr_ptat_10mhz_ac (own row) | 27.7 dB (fast, -20 C) | at least 20 dB | bias generator, .ac alone | met |
| cascode_vsd_spread (own row) | 22.4 mV (fast, 100 C) | at most 40 mV | bias generator | met |
| goal power_total_uw | 58.1 uW | at most 60 uW | analog plus logic | met |

The ripple_shift figures are read from 0.5 µs after the ripple starts, while its shift is still building
up, so they understate the settled shift. The start-up figures are without mismatch; with mismatch the
slow, -20 C start-up can take longer than 20 µs.

Every drawn leaf passes its own configuration (SIGNOFF PASS), and the assembled macro (59,082 µm²,
298.9 × 197.7 µm) passes DRC, LVS against the top subcircuit and its abstract view's check, and reads
0.12 C off at typical, 25 C from its extracted netlist. The power bench simulates that extracted macro
with each clock on the routed logic's port net (12.6 fF on clk_ptat and 16.1 fF on clk_flat, a gate
cell's clock pin and its wire), and the power figures hold at those loads.

## Release status

This is not a release. Every row of the specification and the power goal is met, and the whole analog
macro is drawn and extracted. The start-up row holds by 0.08 µs at slow, -20 C, without mismatch; with
mismatch the slow, -20 C start-up can take longer than 20 µs. One item stands in `signoff/pending`, and it
is no row of the specification: a corner-crossing miss outside the specification's corners. The 10 MHz
rejection at ss with bcs passives reads 16.0 dB against 20 dB with every leaf extracted (psrr bench of the
crossings alone, commit 2c263c6), from an .ac about an operating point where the rings sit at their
midpoint (datasheet, section Corner crossings).

`.ci/run` on a fresh clone of commit 611da5a, with an empty HOME, took 28.0 minutes and 164.8 CPU minutes
on 8 cores (`/usr/bin/time`), within the 30 minutes aimed at, with all eight configurations at SIGNOFF PASS
and every planted fault caught.

## Set-up and use

The project needs these tools on the machine: ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog
13, Yosys with read_slang, OpenROAD and OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout,
Python 3.11 with numpy, scipy, pytest and the klayout module (installed from PyPI by `make setup`), the
IHP SG13G2 kit under `$PDK_ROOT` with its KLayout PCells, Magic (through `signoff extract`), and `signoff`, the machine's sign-off command,
which judges every row of the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make reading     # installs the Python packages, builds the logic and the layouts, converts once at typical, 25 C
    make check       # installs the Python packages, builds the logic and the layouts, runs the tests,
                     # our own layout rule measurement and the sign-off of all eight configurations

`make check` signs off `signoff/tsense.toml` (the whole sensor from the extracted leaves, every row of the
specification), each drawn leaf's own configuration (`signoff/dvbe_core.toml`, `signoff/vbe_converter.toml`,
`signoff/startup.toml`, `signoff/bias_mirror.toml`, `signoff/starved_ring.toml`, `signoff/ring_buffer.toml`)
and the assembled macro's (`signoff/tsense_macro.toml`: DRC, LVS against the top subcircuit, the abstract
view and one reading on the extracted macro). CI runs `.ci/run`, which calls `make reading` and then
`make check`.

| Target | What it does |
|---|---|
| `make layout` | draws the six leaves, assembles the macro (`build/layout/tsense.gds`) and writes its abstract view (`build/layout/tsense.lef`) |
| `make trim` | regenerates the committed typical trim (`tsense/typical_trim.json`) from the model at the typical corner, with the drawn blocks extracted |
| `make model CORNER=slow` | the model at one corner with our own kit header, outside signoff |
| `make flow` | the conversion logic through the stock OpenROAD flow and its typical power pass, into build/flow |
| `make -f mk/rtl.mk rtl-check` | the self-checking logic testbench and the reset test |
| `make analog-view` | regenerates the macro's behavioural Verilog view for SoC simulation (`rtl/tsense_analog.v`) from the committed typical trim |
| `make gate-latch` | the clock-gate latch's metastability at typical and slow, into build/gate_latch, outside CI |
| `make tolerance` | the solver-setting study at the fast corner, 100 C, outside CI |
| `make frame-start` | X of the whole-circuit frame against a changed start, typical 100 C and slow -20 C, outside CI |
| `python3 -m tsense.budget` | the error budget after trim from the model runs of the last `signoff run signoff/tsense.toml` |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI; writes doc/crossings.md |
| `make ripple-sweep` | the reading shift under 50 mV square supply ripple from 100 kHz to 50 MHz at typical and slow, outside CI; writes doc/ripple_sweep.md and its plot (matplotlib, installed by hand) |
| `make layout-plots` | the layout pictures and the macro's floorplan in doc/plots/, and the area split (matplotlib, installed by hand) |
| `openroad -exit layout/read_abstract.tcl` | OpenROAD reads the abstract view and links one instance of the macro (also a test) |
| `python3 scripts/model_plots.py`, `python3 scripts/transistor_plots.py` | the datasheet's curves from a sign-off run (matplotlib, installed by hand) |

## Layout of the project

| Folder | Content |
|---|---|
| circuits | one SPICE subcircuit a leaf block, and the top level `tsense.spice` |
| benches | ngspice decks of the whole-circuit and block benches, and the self-checking logic testbench |
| rtl | the conversion logic in SystemVerilog, and the macro's generated behavioural view |
| tsense | Python: bench measurements, the model and its block benches, the typical trim, the logic bench runner, the flow's report reader, the layout rule measurement |
| flow | the OpenROAD-flow-scripts configuration, constraints and timing and power scripts of the conversion logic |
| layout | KLayout scripts of the drawn leaves, the macro's assembly, its abstract view generator and OpenROAD read script |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest tests, the Icarus smoke bench, test cases and planted faults |
| scripts | the datasheet's plot scripts and the ring sweep |
| doc | the design review, the datasheet and its plots, and notes on design failures |
