# Failure: comparator repeated its previous decision

## 1. What was seen

At 0.5 mV of overdrive the first comparator draft repeated its previous decision instead of following the input sign (comparator_cm deck, schematic, typical corner).

## 2. Cause

A NAND SR latch loaded the two StrongARM outputs unequally, depending on its stored state, so the state biased the next regeneration.

## 3. Fix

Equal-load inverters now sit between the StrongARM outputs and a NOR SR latch. The deck reports no wrong decision over common modes of 0.55 to 0.9 V at tt, slow and fast.
