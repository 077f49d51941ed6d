# Failure: detector output drifting for tens of nanoseconds after the LO starts

## 1. What was seen

With 340 fF couplings and the second build's 21 kohm gate bias resistors, the detector_block output drifted from 4.2 to 0.8 mV over 10 to 20 ns after the sources started, and the ripple figure (peak to peak over the last 12 periods) read the drift as 1.5 mV.

## 2. Cause

The AC coupling of each gate node settles with 21 kohm times about 360 fF, 7.5 ns, and the gate capacitance shifts the average of each node while it does.

## 3. Fix

Gate bias resistors of 10 kohm (3.4 ns). The drift is gone and the deck's offset reads 0.03 mV.
