# Failure: detector and comparator offsets above budget

## 1. What was seen

Mismatch runs of the first drafts gave a comparator offset sigma of 3.5 mV and a detector offset sigma of 4.4 mV at the typical corner (exploratory mismatch decks of the gilbert, lpf and comparator cells, schematic, 12 to 20 seeds). Against about 8.6 mV per degree that is 0.65 degree together, above the 0.6 degree budget.

## 2. Cause

In the comparator the 0.13 um latch devices dominated the offset, so a larger input pair did not help. In the detector the threshold mismatch of the 4 um switching quad dominated.

## 3. Fix

The latch devices are 4/0.26 um, and the Gilbert switches are 8 um wide with 2 um wide load resistors. The same decks gave 2.35 mV for the comparator and 2.65 mV for the detector, about 0.41 degree together. These seeds were exploratory runs and the offset row of signoff/ulliq.toml is the project's figure.
