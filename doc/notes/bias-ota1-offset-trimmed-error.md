# OTA1's offset took one mismatch sample past the trimmed error row

With the mirror bank, rings and buffers drawn, the sign-off run on commit ce10eed read error_trimmed at
2.61 C for sample 5 at typical, against 2.0 C, while the other 14 samples stayed within 1.75 C. The
samples are new draws whenever the extracted netlists change, because each device takes its draw in the
order of the netlist, so the landed design's 1.49 C had been one set of 15 draws.

That sample's PTAT current stood 3.89% above the unseeded run at -20 C and 2.61% above it at 100 C, which
times the absolute temperature is constant within 1%. So its error was an offset of about 1.8 mV on
delta-VBE, which bends the reading as 1/T and which a two-point trim leaves. Its flat current moved by
only 0.8% over the range. OTA1's 4u/8u input pair holds 32 um² a side, far less than its 40u/8u loads,
so it carries most of that offset.

## Trials

Each trial is the model bench at typical with its five samples and the start-up bench at slow, -20 C,
with the core drawn and extracted at that size. Every size is a new set of draws.

| OTA1 inputs | Largest trimmed error at typical | Start-up at slow, -20 C |
|---|---|---|
| 4u/8u (landed) | 2.61 C (sample 5) | 18.4 us |
| 8u/8u | 1.12 C (sample 3) | 19.7 us |
| 12u/8u | 2.34 C (sample 5) | flat current 1.2% off at 21 us |
| 16u/8u | 1.69 C (sample 5) | flat current 1.9% off at 21 us |

The wider inputs do what they should to the PTAT current. At 16u/8u the largest sample keeps 0.57% of
1/T-shaped deviation in its PTAT current over the range, against 1.28% for the failing sample of the
landed size. What is left in the larger figures is the flat current rising
against the PTAT current over the range, which comes from the flat copy's two halves (XMFLAT_P and
XMFLAT_C) mismatched against each other, so a wider OTA1 alone cannot bring every draw within 1 C.

The wider pairs also changed the start. The CTAT gate line now dips further below its final level after
the start-up releases (0.53 V against 0.57 V at 11 us for a final 0.62 V at slow, -20 C), and the
converter loop takes it back with its own time constant of about 1.7 us. At 12u/8u and 16u/8u that tail
passed the 20 us of the start-up row. The design keeps 8u/8u, twice the landed area, which halves the
offset's share and keeps the start within the row.

The flat copy's halves would need about four times their area to halve their share, which changes the
mirror bank's copies and their density against the references. That is left for a later change, with
this row's margin recorded in the datasheet.
