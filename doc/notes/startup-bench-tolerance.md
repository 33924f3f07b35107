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

## Trapezoidal integration

The sign-off's spice options set gear integration. With the core, converter and start-up extracted, the
start-up bench had become the longest bench of the sign-off run on commit 1711256: its six runs took
about 59 minutes of the 205 CPU minutes (from the run folders' file times, eight runs at a time). We
reran the bench's deck of that run by hand at its two slowest corner points, one thread each, three or
four runs at a time:

| Corner | Setting | Settling time | Reference drift, i_ptat and i_flat | CPU |
|---|---|---|---|---|
| fast, 100 C | gear, reltol 1e-4 (as signed off) | 10.440 us | -0.002% and +0.011% | 555 s |
| fast, 100 C | trap, reltol 1e-4 | 10.430 us | +0.003% and +0.004% | 380 s |
| fast, 100 C | gear, reltol 1e-4, trtol 14 | 10.435 us | +0.009% and -0.004% | 429 s |
| fast, 100 C | trap, reltol 1e-4, trtol 14 | 10.410 us | -0.003% and +0.011% | 306 s |
| slow, -20 C | gear, reltol 1e-4 (as signed off) | 18.110 us | +0.008% and +0.027% | 259 s |
| slow, -20 C | trap, reltol 1e-4 | 18.185 us | +0.007% and +0.011% | 183 s |
| slow, -20 C | trap, reltol 1e-4, trtol 14 | 18.355 us | -0.017% and +0.003% | 136 s |

The bench now sets trap and keeps reltol 1e-4 and the default trtol. At slow, -20 C the flat current
approaches its 1% band slowly, so a small change of its tail moves the settling time a lot; trtol 14
moved it by 0.25 us and was not taken. No run tighter than reltol 1e-4 was made, so which of 18.110 us
and 18.185 us is nearer the truth is not known; both are 1.8 us inside the row's 20 us.
