# Failure: f_LO on the comparator input from the I_P column

## 1. What was seen

With the low-pass 12 um from the I_P input column, the detector deck on the extracted core showed 0.96 mV peak to peak at the comparator input at tt and 3.5 GHz, almost all of it at f_LO and differential, where the second build had 0.06 mV.

## 2. Cause

The extraction coupled about 0.1 fF from I_P to DET_P and to each inner node of the positive half of the low-pass (TopMetal1 plates side by side), and nothing to the negative half.

## 3. Fix

The low-pass moved 12 um further right. No coupling from an input net to a low-pass net remains in the extraction, and the same run gives 0.058 mV.
