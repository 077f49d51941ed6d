# Failure: limiter swing below 0.9 Vpp at ss and -40 C with the tail current lowered

## 1. What was seen

With RREF at 45.5 kohm, S was 0.77 at slow and the limiter gave 0.884 Vpp at slow and -40 C, 5 GHz, 0.3 Vpp (lim_buf_swing, schematic, 2026-12-24), while the tails there kept 0.277 V.

## 2. Cause

At ss and -40 C the chain limits hard, and its output swing is the last stage's current times its load, so it falls in proportion to S. S at ss and -40 C must stay low for the tails and high enough for the swing.

## 3. Fix

RREF is 44.5 kohm (S 0.82 at slow, lim_buf at 5.97 mA at tt, inside its 6 mA budget) and the last stage's load is 347 ohm in place of 327 ohm. The swing at slow and -40 C is 0.944 Vpp.
