# Open finding: settling residue at the strobe after a one-code step

## 1. What was seen

The strobe deck at slow, 3.5 GHz and 0.3 Vpp steps the code from 38 to 37 on a falling edge of CLK and reads the low-pass output at the next rising edge, 10 ns later. With the CML bias, Gilbert cells, four-section low-pass and self-timed comparator of this build it gives a step error of 0.546 mV against the 0.3 mV of the strobe_step_slow row, 0.065 LSB against the plan's 0.05 LSB (schematic, signoff sim, 2026-12-24). The LSB at slow is 8.47 mV, up from 5.65 mV, because the detector gain rose. At fast the same figure is 0.053 mV against 0.11 mV. In the clean-clone CI run of commit 6192ff4 (make test, schematic, limiter tails 6% wider) the deck gave 0.477 mV, 0.061 LSB of 7.83 mV, at slow and 0.034 mV at fast.

## 2. Cause

The error is settling residue. Kick and ripple at the strobe add 0.018 mV. A copy of the held run with the tune DAC replaced by two ideal sources that step both tune lines in 100 ps (same deck, same corner) leaves 0.08 mV at the strobe against the value 10 ns later, and 0.14 mV against the deck's settled value, so about three quarters of the residue is the tune DAC settling into the filter's shunt gates through its switches, whose overdrive is lowest at slow. The rest is the low-pass and a slow drift of the detector output of about 2 uV per ns, which the deck's settled value, taken at the end of the run, includes.

## 3. Attempts

| Attempt | Change | Step error at slow (schematic) |
|---|---|---|
| 1 | Preamplifier before the StrongARM (doc/failures/comparator_preamp.md) | 0.45 mV against 0.25 mV without it, because its input load slowed the low-pass |
| 2 | Self-timed comparator reset, second build's low-pass | 0.274 mV, 0.049 LSB (met the row at that gain); 0.319 mV (0.057 LSB) on the extracted core |
| 3 | Stiffer low-pass output, larger last capacitor (doc/failures/lpf_stiff_output.md) | settling to 1/64 in 5.1 ns, but 1.4 to 4.4 mV of ripple against 1 mV, not kept |
| 4 | Wider group switches in the tune DAC (doc/failures/done_bracket_settling.md, attempt 3) | DAC residue 0.13 mV against 0.21 mV 10 ns after the step, but dac_settle grew past 8 ns, not kept |

The row stays unmet in signoff/pending with its best figure. The search tolerates this error: the check of code k+1 repeats the last decision without a code step or after a step up from a code with the crossing's sign, so a wrong last decision of the settling kind is corrected (doc/decision_error.md, and the bracket sweep in Recorded runs outside CI). The way left is faster tune lines, which the tune DAC's own settling row (dac_settle) bounds.
