# Failure: a high quiet gate bias raised the input buffer's ripple

## 1. What was seen

With its gates moved to the shared, filtered VG (1.08 V at tt) and its pairs widened to 120 um, lo_inbuf and the filter gave 0.32 degree of peak phase modulation on Q at tt and 0.49 degree at slow, against 0.18 degree in the first build (frontend_ripple deck, schematic, code 32, 5 GHz, 0.3 Vpp). The filter drive itself moved by 0.54 degree peak to peak.

## 2. Cause

The bias path is not the cause: with bias_gen on a quiet supply the modulation stayed, and with only bias_gen on the rippled supply it fell to 0.01 degree. The ripple enters through the load resistors, which move the drains with AVDD. At 1.08 V of gate and 0.42 V of load drop the pair runs close to triode at the peaks of the LO, so its delay depends on the drain voltage. A quiet gate at 0.86 AVDD gave 0.19 degree on Q, the same as the first build, so the operating point matters and the filtering of the gate does not.

## 3. Fix

The load is about 165 ohm (0.33 V drop) and the degeneration about 150 ohm, so the pair keeps its distance from triode and the drive keeps most of its gain. The pair is 120 um wide, so that its tails keep 0.251 V at slow with 0.6 Vpp of LO (cml_tails deck). With VG at 1.034 V at tt the front end now gives 0.25 degree on I and 0.14 on Q at tt, and 0.21 and 0.18 at slow (frontend_ripple deck, schematic), against a budget of 0.2 degree. The third harmonic of the drive is 0.75 % at tt, 1.37 % at slow and 0.53 % at fast (inbuf_harmonics deck).

## 4. The I-path shunts

The driven inputs carry 28 mVpp of common-mode ripple, almost all of the supply's, because the 1.8 pF couplings and the 4.2 kohm bias resistors pass 100 MHz whole. The I-path shunts see it on source and drain with a quiet gate. In a test run of the buffer with the 165 ohm load (80 um pairs, 200 ohm of degeneration) and TUNE_I driven by an ideal copy of that common mode, I fell from 0.23 to 0.06 degree at tt and from 0.18 to 0.12 degree at slow, and Q from 0.16 to 0.10 and from 0.21 to 0.15. With the 210 ohm load the same test raised I instead, because there the shunts' modulation cancelled part of the drive's own. So the mechanism is now worth about 0.15 degree on I.

No mend is built. A cap_cmim from the common mode of the driven inputs to TUNE_I large enough to carry the ripple (about 1 pF against the 110 fF on the line) puts a 17 ns time constant on the tune line behind the DAC's 17 kohm, against the 8 ns settling row. Taking the common mode from the midpoint of the two bias resistors needs a new node in the filter, which is part of the drawn core.

## 5. With the replica gate bias

With the replica gate bias (VG 1.02 V at tt and 1.04 V at slow), the front end gives 0.244 degree at tt and 0.237 degree at slow (frontend_ripple, schematic, 2026-12-24), against 0.242 and 0.195 degree before. The slow figure rose with VG, which the limiter tails at slow need. The row stays unmet.
