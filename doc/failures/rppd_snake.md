# Failure: the kit's folded rppd extracts as a shorted device

## 1. What was seen

The long bias resistors of the Gilbert cell (up to 163 um of 0.5 um rppd) must be folded. The kit's Magic generator for rppd offers a folded form (snake 1 with nx fingers). Drawn with 2 to 5 fingers of 10 or 20 um, every one extracted as a single rppd with both ends on the same net (for example R1 R1, l = 205.6 um and w = 4.5 um for five fingers of 20 um), so the layout could not match its schematic.

## 2. Cause

The generator leaves the end of the last finger short of its contact head, so the second terminal is not joined to the resistor body, and Magic then measures the whole meander from one terminal.

## 3. Fix

Each long resistor is drawn as straight rppd segments from the kit's generator, joined head to head on Metal1. netgen merges resistors in series by adding their lengths, so the segments match the schematic's single device exactly. Each extra segment adds the two head resistances of the kit's model, 140 ohm for a 0.5 um segment. A DC run of the model at the typical corner gives 20.87 kohm for four 10 um segments against 20.45 kohm for one 40 um resistor (2.1 percent more), and 2.5 percent more for RDB in 16 segments and 2.8 percent for RDT in four. The divider RDT and RDB that sets VB_GM moves by less than 0.1 percent.
