# Failure: tune DAC misses its 8 ns settling

## 1. What was seen

Steps that land on the middle positions of a tap group (low code bits 010 to 101) leave 2 to 6 mV on the tune lines 10 ns after the code edge, at the typical and slow corners (tune_dac_settle deck, schematic). The whole string is displaced by several mV and recovers with a time constant of 3 to 4 ns. The limit is 2 mV within 8 ns.

## 2. Cause

At 90 uA the string looks like up to about 2.8 kohm from its lower taps, and about 1 pF of switch capacitance hangs on the taps. Each code change dumps into the string the tune line's charge and the channel charge of the tap switches that turn on and off. For the end positions of a group the switches that turn on and off sit on neighbouring taps, so their charge mostly cancels. For the middle positions they are two or three taps apart.

## 3. Fix so far

Halving the tap switches brought the worst residue at tt from about 13 mV to 3 to 5 mV, and group switches at an eighth of the first sizing brought it to 3.4 mV. Smaller switches gave no further gain, because their resistance then dominated. The PMOS wells sit on VREF, which keeps the off switches' gate capacitance off the taps.

Moving the decoder into the SAR, which registers one-hot tap and group selects for kit inverters to drive, left the worst residue at tt at 3.2 mV (tune_dac_settle, tt, schematic, with the kit inverters in the bench).

The row stays unmet in signoff/pending. The fixes left are a larger string current (about 190 uA, which breaks the 100 uA budget from VREF), charge-cancelling dummy switches (about 128 more MOS, which fit the 300-device budget now that the cell holds 170), or a change of clock phase that gives the tune line more of the period.
