# Failure: a stiffer low-pass output costs the ripple row

## 1. What was seen

With the new Gilbert cell (1.7 kohm behind its outputs instead of 1 kohm) the second build's three-section low-pass settled in 10 ns at slow (detector_block, schematic), against 8 ns. A four-section ladder sized for a larger last capacitor (C1 115 fF across, 1.5 kohm and 112 fF, 2.4 kohm and 60 fF, 5.1 kohm with only the comparator gate at the output) settled in 5.1 ns but left 1.4 to 4.4 mV of 2 f_LO ripple at 2.4 GHz over the corners and crossings, against 1 mV.

## 2. Cause

A passive RC ladder with a fixed settling time attenuates most when the impedance rises toward the output. A search over three- and four-section ladders on a linear model (source 1.74 kohm, settling to 1/64 within the slow corner's 8 ns) found that holding the last capacitor at 100 fF costs 12 dB of attenuation at 4.8 GHz and at 200 fF 19 dB. The kick from the comparator decays with the ladder's slowest mode, which the settling limit already fixes, so a large last capacitor lowers the kick's peak but barely its residue at the strobe (about 20 against 13 uV for a 2 fC kick in the model).

## 3. Fix

Four sections with the impedance rising toward the comparator: C1 140 fF across the loads, then 1.6 kohm with 87 fF, 2.4 kohm with 72 fF and 8.4 kohm with 40 fF to AVSS. detector_block gives 7.4 ns of settling at slow, at most 0.97 mV of ripple at every corner and crossing, and a comparator error at the strobe of at most 0.016 mV (row det_kick). The output is not stiffer than the second build's: 13.2 kohm and 52 fF seen from DET_P at tt against about 9 kohm and 80 fF.
