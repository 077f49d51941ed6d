# Failure: a second-order low-pass missed its ripple

## 1. What was seen

With two RC sections the low-pass left 2.05 mV of ripple at 2 f_LO at 2.4 GHz and settled in 7.1 ns at the typical corner (detector_block deck, schematic). The ripple limit is 1 mV.

## 2. Cause

The second section loads the first, which splits the poles. The dominant time constant became 1.65 ns instead of about 0.95 ns, so no pair of pole positions met both the ripple and the settling limit.

## 3. Fix

A third, high-impedance section follows the first two (0.3 pF across the Gilbert outputs, then 2 kohm with 200 fF and 6 kohm with 80 fF on each side). The same deck gives 0.65 mV of ripple and 6.3 ns of settling at tt. This departs from the second-order low-pass of the plan, and the design review table records it.
