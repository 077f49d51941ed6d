# Failure: trim loop with positive feedback

## 1. What was seen

The first whole-circuit calibration at 3.5 GHz and 0.3 Vpp, typical corner, railed to code 0 with 12.6 degrees of phase error (calibrate deck, schematic). The real-number model with the same wiring gave code 0 and 12.3 degrees.

## 2. Cause

The detector output DET_P - DET_N rises with the phase offset phase(Q) - phase(I) - 90, while the offset falls as the code rises. The SAR clears its trial bit when CMP is high, so it needs CMP high when the code is too high, which is when DET_P lies below DET_N. With DET_P on the comparator's positive input every decision pointed the wrong way.

## 3. Fix

The front end takes DET_N to the comparator's positive input and DET_P to its negative input, with a comment at the instance. The offset bench wires its comparator the same way and searches in the matching direction. The next calibration at the same point ended at code 32 with 0.46 degree at 0.6 Vpp.
