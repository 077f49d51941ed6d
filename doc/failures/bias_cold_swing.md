# Failure: output swing below its row at ss with the tail current lowered

## 1. What was seen

With RREF at 45.5 kohm, S was 0.77 at slow and the limiter alone gave 0.884 Vpp at slow and -40 C, 5 GHz, 0.3 Vpp (lim_buf_swing, schematic, 2026-12-24). With S raised to 0.82 the limiter gave 0.945 and 0.974 Vpp at -40 and 85 C, but the whole circuit held at code 32 gave 0.772 and 0.771 Vpp at slow (swing deck, extracted core, same day), against the specification's 0.8.

## 2. Cause

lim_buf_swing reads the peak-to-peak waveform, while the swing row reads twice the fundamental, which at slow was 0.90 to 0.91 Vpp in the limiter bench and about 0.85 of that in the whole circuit. At 5 GHz the output node is limited by its capacitance, so the fundamental follows the last stage's current, and at ss and 85 C the I input from the filter is the weaker one and the chain is short of gain. S at ss must stay low for the tails, and a lower gate bias at ss would take the tails below 0.25 V.

## 3. Fix

The last stage's tail is 86 um (2.4 mA at tt) and its pair 34.4 um, RREF is 44 kohm (S 0.826 at slow), and the widening of the last pair to 37.8 um, which took about 3 % of the swing, was given back in part. The whole circuit gives 0.841 and 0.826 Vpp at slow (-40 and 85 C). Each limiter now draws 6.23 mA at tt, above the plan's 6 mA.
