# Failure: Magic's merged extraction of the core misstates junction areas

## 1. What was seen

The extracted core holds 76 MOS fingers, 104 rppd segments and 1051 wiring capacitors, against 11 MOS and 18 rppd in its schematic. In 24 ns runs of the calibration deck at tt and 3.5 GHz (five at once, 2026-12-23), the deck with signoff's extraction took 33.9 s of CPU and the same deck with the schematic core 28.0 s. A deck in which the parallel fingers of signoff's extraction were merged by hand into devices with m took 28.7 s, so merging would have saved most of that difference.

Magic's own merge (`ext2spice merge conservative`, extracting the .mag cells that layout/core.tcl draws) gave 22 MOS devices, but the junction areas at the filter nodes did not match signoff's flat extraction. The drain and source area summed over the devices on OI_P was 2.2 um2 after the merge, 1.1 um2 from the same extraction without the merge, and 0.76 um2 in signoff's extraction, while OQ_N came out at 0.76 um2 in all three. The I and Q nodes of a mirrored layout would then carry different junction capacitance.

## 2. Cause

ext2spice puts the whole diffusion area of a node on the first device that touches it, and the merge then multiplies that device's area by m. The hierarchical extraction of the .mag cells also assigned more area to some filter nodes than the flat extraction of the GDS did.

## 3. Fix

None adopted. The whole-circuit benches keep signoff's extraction of the GDS, which carries the area of each finger once. The hand-merged deck was a measurement only and is not used. Fewer extracted devices would need a layout with fewer fingers or segments, and the bias resistors cannot be folded into one device (doc/failures/rppd_snake.md).
