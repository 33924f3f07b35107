# The mirror bank drawn

The copies run in one row at L = 8u, in units of the schematic's own finger widths, about one centroid:
X D A B A C C A B A D X, where A is the PTAT copy (4 × 11.75u), B the flat copy's PTAT half (2 × 7.95u),
C the tail bias copy (2 × 8u), D the flat copy's CTAT half (2 × 13.8u) and X a dummy tied to vdd. The
cascodes share a row of their own below them, X P F N F P X, centred on the same axis. The seven rhigh
filters stand in a column beside the rows. The caps with a vdd top plate sit above the device band and
those with a vss bottom plate below it, so that no signal route crosses a capacitor of another net. The
block is 182.9 × 180.2 µm, of which cap_cmim takes 16,123 µm² (49%); the top row of caps sets its width.

Its own row, ptat_copy_ratio, is the PTAT copy's current over a 64u/8u reference diode's at 2 µA, with both
rails held at 0.47 V (`signoff run signoff/bias_mirror.toml` in the sign-off run on commit 9e936f7). It
reads 0.7338 to 0.7407 over the three corners, within a band of 0.72 to 0.755, and the schematic reads the
same to within 0.0001. A copy drawn at half width reads 0.37
and one that lost a unit of four about 0.55.

## What went wrong on the way

- **Narrow units read 1.5% high.** The first cut split the PTAT copy into 6 × 7.83u and the flat copy's
  CTAT half into 4 × 6.9u. It passed, but read 0.744 to 0.753, close to the band's upper edge at fast.
  Fingers narrower than the schematic's shift the threshold (the narrow-width effect, as in the note "A wide
  reference diode mirrored wrongly into narrow starving devices"), so the copy no longer matched its
  reference. With every unit at the schematic's
  finger width the extracted block and the schematic agree to the fourth digit.
- **The configuration lost a corner.** The first configuration was copied from part of another and left the
  fast corner without its temperature, which signoff refused. The corner section is now whole.
- **The copies' current could no longer be probed.** The benches read each copy's channel current by its
  device name, which an extracted netlist renumbers. Each copy's drain and its π filter are now separate
  ports of bias_mirror that tsense_bias joins, and the benches meter the copy between them.
