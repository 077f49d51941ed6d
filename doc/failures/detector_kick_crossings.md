# Open finding: comparator error at the strobe at two crossings

## 1. What was seen

The det_kick figure of detector_block (the error that the clocked comparator leaves on the low-pass output at its strobe, schematic, commit 436532d) is 0.007 to 0.016 mV at tt, slow and fast and at five crossings, but 0.111 mV at ff, 85 C, 1.32 V with wcs passives and 0.547 mV at tt with AVDD 1.32 V and DVDD 1.08 V, against 0.03 mV. At those two the difference has not decayed below 0.03 mV by the next strobe.

## 2. Cause

Not found. The low-pass is the same at every crossing, and both misses have AVDD above the comparator's strobe supply or its largest supply at wcs, which points at the comparator's reset and strobe devices rather than at the low-pass.

## 3. Fix

None here; the comparator's input is being reworked against its kickback. The two crossings stay listed.
