# Failure: done_bracket at slow, a last decision within the settling error

## 1. What was seen

With the 200 uA tune string, trim_check at slow, 3.5 GHz and 0.3 Vpp ended at code 36 with a detected error of +11.24 mV at code 35 and +0.099 mV at code 37, so both neighbours lie on one side and done_bracket is 0 (CI-equivalent `make test` run in the working tree, extracted core). The same run gave a bracket of 1 at tt (code 32) and fast (code 28).

## 2. Cause

The detector's zero lies 0.02 LSB above code 37. The SAR's last trial, code 37 after code 38, read -0.37 mV at the strobe, 10 ns after the code change, against a settled +0.10 mV. The same trial with the comparator inputs behind ideal buffers read -0.29 mV, so the comparator's kickback is a small part. A detector deck with the step from 38 to 37 at slow shows the rest: TUNE_Q overshoots by about 8 mV through the narrow group switch and settles with about 2 ns, TUNE_I moves with a similar time constant, and the low-pass adds its own delay, leaving 0.21 mV (4 % of the step) 10 ns after it. Any decision whose settled error lies within about 0.3 mV (0.04 degree) of zero can fall either way.

## 3. Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | tune string from 90 to 200 uA | residue of the DAC 10 ns after a step 0.74 mV at slow (from 5.9); bracket 1 at fast (was 0), 0 at slow |
| 2 | NMOS group switches of the lowest taps twice as wide | dac_settle met (7.86 ns at slow); the slow bracket above is from this design |
| 3 | PMOS group switches of groups 4 to 7 (I) and 0 to 3 (Q) twice as wide (0.3 to 0.5 um up to 0.6 to 1 um) | detector deck: residue 10 ns after the 38 to 37 step 0.13 mV against 0.21 mV (0.11 mV at four times). Built and run on the whole circuit (signoff sim trim_check, tt, slow and fast, extracted core; tune_dac_settle, tt and slow, schematic): code 36 at slow with +11.26 mV at 35 and +0.102 mV at 37, bracket still 0; tt and fast unchanged (codes 32 and 28, bracket 1). dac_settle grew to 8.06 ns at slow (limit 8) and 7.05 ns at tt, so the wider switches' charge costs more than their resistance saves. Not kept |

| 4 | The SAR ends with a check of code k+1, and the comparator resets itself once it has decided (doc/decision_error.md) | code 37 with +5.72 mV at code 36 and -5.32 mV at code 38, bracket 1, DONE 180.4 ns (trim_check, slow, 3.5 GHz, extracted core, signoff sim, 2026-12-24, commit ee853c9). The sixth decision was again wrong (-0.318 mV at code 37 against a settled value near +0.15 mV), and the check decided code 37 again 30 ns after its step (+0.146 mV) |

## 4. Fix

A strobe deck that ran the comparator against a held reference separated the causes (doc/decision_error.md, section 2): the comparator's kick left about 0.01 mV at the strobe, and the settling of the tune DAC, filter and low-pass left -0.31 to -0.34 mV 10 ns after a one-code step. The settling is not the comparator's, so the search tolerates it. The sixth capture applies k+1, the last code that the search cleared, and the seventh capture keeps it only on a decision to keep, so a wrong last decision of the settling kind is decided again without a code step. DONE moves to the seventh capture, 180 ns after the release in the benches, and every whole-circuit deck runs 20 ns longer.

The step error itself still lies at 0.05 LSB at slow (0.274 mV on the schematic, 0.319 mV on the extracted core, strobe deck), so a crossing sweep (`make bracket_sweep`) is the test of the remaining cases.
