# Plain averages of a ring's rail current alias its switching

The metered currents i_ptat and i_flat flow straight into the rings, so they carry the rings' switching
current, five pulses per ring period at 30 MHz to 120 MHz. A plain `meas avg` over a fixed window keeps
whatever fraction of a period the window cuts. On a test deck with a steady 30 ns pulse train in place of
the ring, two successive 1 us averages differed by 1.2%, which is as large as the start-up tolerance.

The bench now averages each current with two 100 ns running means in cascade, a 200 ns triangle centred
on the time it is plotted at. It integrates the current twice on the simulator's own time points and
interpolates only that double integral onto a 5 ns grid, because the grid is coarser than the ring's
edges. On the same test deck the two means then differed by 0.001%, and on the real rings at slow, -20 C the
mean keeps about 0.05% of ripple. The same means give the reference values, averaged over its last
microsecond. We chose this over the current on the copy's side of the pi filter because the bench cannot
read that current without knowing the filter's rhigh and cap_cmim at each corner.

A second trap sits in the same step. `linearize` takes its grid from the most recent transient, not from
the plot it is given, so the ramp run must be linearized before the reference run starts. Done after it,
the ramp's means covered only the first 5 us and every settling time read 4.9 us.

Seen in `signoff sim signoff/tsense.toml startup --corner slow --at temp=-20` and `--corner typical --at
temp=-20` (schematic) before the fix.
