# Failure: tune DAC missed its 8 ns settling

## 1. What was seen

Steps that land on the middle positions of a tap group (low code bits 010 to 101) leave 2 to 6 mV on the tune lines 10 ns after the code edge, at the typical and slow corners (tune_dac_settle deck, schematic). The whole string is displaced by several mV and recovers with a time constant of 3 to 4 ns. The limit is 2 mV within 8 ns.

## 2. Cause

At 90 uA the string looks like up to about 2.8 kohm from its lower taps, and about 1 pF of switch capacitance hangs on the taps. Each code change dumps into the string the tune line's charge and the channel charge of the tap switches that turn on and off. For the end positions of a group the switches that turn on and off sit on neighbouring taps, so their charge mostly cancels. For the middle positions they are two or three taps apart.

## 3. Fix so far

Halving the tap switches brought the worst residue at tt from about 13 mV to 3 to 5 mV, and group switches at an eighth of the first sizing brought it to 3.4 mV. Smaller switches gave no further gain, because their resistance then dominated. The PMOS wells sit on VREF, which keeps the off switches' gate capacitance off the taps.

Moving the decoder into the SAR, which registers one-hot tap and group selects for kit inverters to drive, left the worst residue at tt at 3.2 mV (tune_dac_settle, tt, schematic, with the kit inverters in the bench).

Before the fix below, the row stood unmet in signoff/pending. The fixes then left were a larger string current (about 190 uA, which breaks the 100 uA budget from VREF), charge-cancelling dummy switches (about 128 more MOS, which fit the 300-device budget now that the cell holds 170), or a change of clock phase that gives the tune line more of the period.

## 4. Fix

The plan's budget from VREF was raised to 250 uA, so the string now draws about 200 uA: its 63 segments are 0.95 um long instead of 2.44 um, and the four narrow bottom resistors 0.975 um instead of 2.506 um, which keeps tap 0 at VREF/2 within 0.19 mV at tt, wcs and bcs (tune_dac_settle and tune_dac_op decks, schematic; 198.6 uA at tt, 216.2 uA at fast). The worst residue 10 ns after a step fell from 3.2 to 0.25 mV at tt and from 5.9 to 0.74 mV at slow. The slowest steps then ended on taps 5 to 7 and 12 to 13, reached through NMOS switches with about 0.1 V of overdrive at slow, so the NMOS group switch of those taps (MIG0 and MQG7) was made twice as wide, 3 um. The worst time to 2 mV is now 6.86 ns at tt and 7.86 ns at slow against 8 ns, and the residue at 10 ns 0.25 and 0.42 mV (tune_dac_settle, signoff sim at tt and slow, schematic).

The slower string had also cost a calibration step at fast: at 3.5 GHz the SAR's trial of code 28 read -0.40 mV at the strobe, 10 ns after the code change, where the settled error is +0.36 mV, so it ended at code 27 with both neighbours on one side (trim_check, fast, done_bracket 0). With the 200 uA string, before the group switches were widened, the same trial read +0.30 mV and the calibration ended at code 28 with a bracket of 1 (trim_check, signoff sim at fast, extracted core).
