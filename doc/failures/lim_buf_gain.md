# Failure: limiter passed most of the filter imbalance

## 1. What was seen

A three-stage first draft of lim_buf passed 5.4 dB of a 6.5 dB input imbalance to its output at 5 GHz (lim_buf_imbalance deck, schematic, typical corner).

## 2. Cause

Each stage gained only about 1.4 at 5 GHz including the coupling loss. Its low-frequency gain is roughly gm/Id times half the swing, about 2.4, and the coupling capacitor against the next gate cost about 15 percent. Three stages gave a total gain near 3, far from limiting at 140 mVpp.

## 3. Fix

lim_buf has nine tapered stages with about 0.8 V of swing each and coupling capacitors about 12 times the next gate capacitance. The same deck now gives 0.005 dB at slow, 5 GHz and 0.035 dB at fast, 2.4 GHz.
