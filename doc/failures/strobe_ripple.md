# Failure: 2 f_LO ripple at the CLK edge against the fixed-error budget

## 1. What was seen

The strobe deck at slow, 3.5 GHz and 0.3 Vpp gives a fixed error of 0.033 mV against the 0.03 mV of the strobe_fixed row (schematic, self-timed comparator). Of this, 0.031 mV is the low-pass output's 2 f_LO ripple at the CLK edge and 0.001 mV the comparator's kick. The same deck with the extracted core gives 0.020 mV, of which 0.019 mV is ripple.

## 2. Cause

The LO frequencies of the benches are multiples of 50 MHz, so every strobe samples the ripple at one phase and it reads as a fixed error. The ripple amplitude is set by the low-pass. The StrongARM integrates its input for about 550 ps at slow, four periods of the ripple, so the ripple that reaches a decision is smaller than its value at the edge, but the deck reads the instant of the edge as the plan defines it.

## 3. Attempts

Each attempt below was run with the strobe deck at slow, 3.5 GHz and 0.3 Vpp with the schematic core (2026-12-24; attempts 1 and 2 in copies of the run folder with the other comparator netlist, attempt 2 with the deck's first version). The figure is kick plus ripple at the worst strobe.

| Attempt | Change | Kick | Fixed error |
|---|---|---|---|
| 1 | Second build's comparator, reset on the falling edge | 0.009 mV | 0.040 mV |
| 2 | Preamplifier before the StrongARM | 0.0003 mV | not judged: the step error rose to 0.45 mV (doc/failures/comparator_preamp.md) |
| 3 | Self-timed reset | 0.001 mV | 0.033 mV |

The comparator's share is now 0.001 mV. The rest belongs to the low-pass.

## 4. Fix

The four-section low-pass (doc/failures/lpf_stiff_output.md) attenuates the ripple at 7 GHz more than the three-section one. With it and the self-timed comparator, the strobe deck at slow, 3.5 GHz and 0.3 Vpp gives a fixed error of 0.018 mV (0.016 mV ripple, 0.004 mV kick) against 0.03 mV, from the schematic (signoff sim, 2026-12-24, the merged design of the CML bias, the detector and the self-timed comparator). The strobe_fixed row is met.
