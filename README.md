# tsense

tsense is an on-die temperature sensor for a microcontroller on IHP SG13G2. It reads -20 C to 100 C from
the 1.2 V core rail that the CPU beside it switches (1.08 V to 1.32 V). Two matched current-fed rings
share that rail. One runs on a PTAT current and one on a temperature-flat current, each fed into the
ring's own rail through a π filter, so the ring's swing does not follow VDD and the frequency ratio
X = f_ptat/f_flat follows the current ratio. The conversion logic counts PTAT cycles over a window of
flat cycles, and the reading is T = a + b·g(X), with g a cubic in ln X from the typical corner.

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

Figures from one `signoff run signoff/tsense.toml` (25 minutes on 8 cores, 156 core-minutes), with the core, converter and start-up simulated
from their extracted layouts and the mirror bank, rings and buffers from their schematics. Each is the
worst over the corner points of its row. The datasheet (doc/datasheet.md) has the operating point, the
ring block bench, the drawn blocks, the solver settings and the CPU time. Rows not met, and every part
not built yet (model, self-checking logic bench, flow), are listed in `signoff/pending`.

| Row | Worst figure | Limit | Status |
|---|---|---|---|
| reading_typical | 0.56 C (typical, 25 C) | at most 2.0 C | met |
| conversion_corners | 0.79 counts (typical, 100 C) | at most 2 | met |
| supply_shift | 0.73 C (fast, 100 C) | at most 1.0 C | met |
| supply_shift_mismatch | 0.75 C (typical, 100 C, 5 samples) | at most 1.0 C | met |
| ripple_shift | 0.029 C (slow, -20 C) | at most 0.5 C | met |
| psrr_ptat_dc | 33.2 dB (typical, -20 C) | at least 40 dB | pending |
| psrr_flat_dc | 34.5 dB (fast, -20 C) | at least 40 dB | pending |
| psrr_ptat_10mhz | 35.5 dB (fast, -20 C) | at least 20 dB | met |
| psrr_flat_10mhz | 33.9 dB (fast, -20 C) | at least 20 dB | met |
| startup | 16.0 us (slow, -20 C) | at most 20 us | met |
| stability_core | 99.9 deg (fast, 100 C) | at least 60 deg | met |
| stability_converter | 70.0 deg (slow, -20 C) | at least 60 deg | met |
| power_analog | 21.1 uW (typical) | at most 60 uW | met |
| ptat_frequency_supply (own row) | 42.5 MHz (slow, -20 C) | at least 30 MHz | met |

The drawn core and converter pass their own configurations (SIGNOFF PASS). The start-up is drawn, clean
and matched, but its own row on the released pull current misses at the fast corner (7.42 nA against
1 nA) and is pending. This is not a release: the model, logic bench and flow rows are still open.

## Set-up and use

The project needs these tools on the machine: ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog,
Python 3.11 with the klayout module (installed from PyPI by `make setup`), the IHP SG13G2 kit under
`$PDK_ROOT` with its KLayout PCells, and `signoff`, the machine's sign-off command, which
judges every row of the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

    make reading     # installs the Python packages, builds the logic, converts once at typical, 25 C
    make check       # installs the Python packages, builds the logic and the layouts, runs the tests,
                     # our own layout rule measurement and the sign-off of all four configurations

`make check` signs off `signoff/tsense.toml` (the whole sensor, every row of the specification) and the
drawn blocks' own configurations `signoff/dvbe_core.toml`, `signoff/vbe_converter.toml` and
`signoff/startup.toml`. CI runs `.ci/run`, which calls `make check`.

| Target | What it does |
|---|---|
| `make layout` | draws the core, converter and start-up into build/layout/ |
| `make trim` | regenerates the committed typical trim (`tsense/typical_trim.json`) from block benches at the typical corner |
| `make tolerance` | the solver-setting study at the fast corner, outside CI |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI; writes doc/crossings.md |
| `make layout-plots` | the layout pictures in doc/plots/ |

## Layout of the project

| Folder | Content |
|---|---|
| circuits | one SPICE subcircuit a leaf block, and the top level `tsense.spice` |
| benches | ngspice decks of the whole-circuit and block benches |
| rtl | the conversion logic in SystemVerilog |
| tsense | Python: bench measurements, block benches, the typical trim, the layout rule measurement |
| layout | KLayout scripts of the drawn blocks |
| signoff | the sign-off configurations, the locked limits and the pending list |
| tests | pytest tests, the Icarus smoke bench, test cases |
| doc | the design review, the datasheet and notes on design failures |
