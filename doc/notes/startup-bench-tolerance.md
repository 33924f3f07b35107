# The start-up bench keeps reltol 1e-4

The start-up bench is the longest run of a corner point (a 21 us ramp and a 5 us reference), so we tried
looser solver settings on it at slow, -20 C, where the settling time is closest to its row. Figures are
from the bench deck run at schematic level with our own kit header, with the new cascoded bias generator.

| Setting | Settling time | Reference drift, i_ptat and i_flat | Kept |
|---|---|---|---|
| reltol 1e-4, as committed | 18.01 us | +0.004% and +0.060% | yes |
| reltol 1e-3 for both runs | 18.52 us | +0.061% and +0.169% | no, the drift check fails |
| reltol 3e-4 for both runs | 17.91 us | -0.026% and +0.101% | no, the drift check fails |
| reltol 1e-3 for the ramp, 1e-4 for the reference | 19.72 us | +0.023% and +0.037% | no |
| reltol 1e-3 with a 200 ps maximum step | 18.03 us | -0.003% and +0.002% | no, 155 s against 136 s for 1e-4 |

At reltol 1e-3 the running means of the ramp run read about 0.5% away from a reference taken at 1e-4,
so the mixed setting moved the flat current's 1% time by 1.7 us. The drift check needs the reference's
means over 3 us to 4 us and 4 us to 5 us to agree within 0.1%, and only the tighter settings hold that.

The run times in the table were taken while other runs shared the machine, so they only show that the
maximum step gave no clear gain.
