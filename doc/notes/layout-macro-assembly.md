# The macro assembled

`layout/tsense.py` reads each drawn leaf's GDS, places it and joins the leaves with straight routes that
it names one by one. The core and converter stand in a column with their ports facing a channel of
Metal4 columns, one a net. The ring pair and the start-up sit side by side below them, and the mirror bank,
mirrored so that its ports face the same channel, stands beyond it. A leaf's port reaches its net's
column by one Metal3 stub. The ring pair's ports sit on several edges, so they first step out onto lanes
of their own, below the pair for the rails and vss and above it for the buffers, and the lanes reach the
columns above and below the start-up. The supply pins are the ends of their columns on the bottom edge.
Each clock instead leaves its buffer outward, away from the other ring's clock, and drops beside the ring
pair to a pin of its own on the bottom edge (note "Clock wiring of the macro took the power past its
row").

## What went wrong on the way

- **The kit's DRC refused the npn13G2 in the macro.** The first assembly kept each leaf as a child cell
  and dropped every text of the leaf's tree, to keep the leaves' port labels from naming nets of two
  instances alike. DRC then reported CntB.h1 and nSDB.e at all 25 npn13G2, which pass in the core's own
  run. Only the leaf's port labels are now dropped, since the device cells' own texts are what the deck
  reads, and each leaf's own level is flattened into the macro so that the device cells sit one level
  down as in the leaf's GDS.
- **Leaf cells stayed behind as top cells.** Flattening a leaf's instance left its cell without an
  instance, and the GDS had several top cells. The assembly now deletes them before it writes.
- **The abstract view sat off the layout.** The first macro had its origin at the core's top-left corner,
  and the LEF, which starts at its own lower-left corner, put every pin off its metal. The assembly now
  moves the macro's lower-left corner to the origin.
- **A via pad met the buffer's Metal1.** The 0.4 µm Metal1 pad of a via stack on the buffer's pbias bar
  came 0.13 µm from the next shape (M1.b). The Metal1 pad of a stack is now 0.3 µm, the bar's own width.
- **Planted faults' builds collided.** Sign-off builds the three planted faults of the mirror bank in
  copies of the project at the same time, and the kit's PCell library writes its fixed-name files into
  the one temporary folder, so in the run on commit b76729e all three builds stopped on a missing
  file and no fault was judged. Each layout build now sets a temporary folder of its own.
