# Failure: supply ripple moved the limiter phase

## 1. What was seen

With 30 mVpp of 100 MHz square ripple on AVDD, the two limiters of the first build alone gave 0.56 degree of peak phase modulation at tt and 1.46 degrees at slow, at 5 GHz with quiet quadrature inputs (lim_buf_ripple deck, schematic). The whole circuit gave 0.67 and 1.60 degrees (ripple deck, schematic), against the specification's 1.0 degree.

## 2. Cause

Every stage gate sat at 0.87 AVDD, so at ss, -40 C and 1.08 V the tails had 0.17 to 0.19 V and ran in triode. A tail in triode passes the ripple on its drain straight into the stage current, and the limiters turn current into phase at about 1 degree per dB.

Test runs of the limiter with ideal parts showed three further paths, all of which remain with a quiet gate bias:

- The loads put the ripple on every stage output as common mode, and the coupling capacitor carries each edge onto the next gate. The source follows, and the charge of the source node comes out of the pair current. With ideal current sources as tails the modulation fell to 0.02 to 0.07 degree at tt, and a capacitor of 2 fF per um of tail width on each source brought it back to 0.33 to 0.45 degree.
- The tail drains couple the same edges into VBN through their overlap capacitance. Holding VBN with an ideal source took 0.75 degree at tt down to 0.44.
- At slow about half the modulation is static: the stage delay depends on the drain voltage, which follows AVDD. Longer tails (L = 2 and 4 um at the same current) made the modulation worse, because they add drain capacitance.

## 3. Fix

The gates of lim_buf and lo_inbuf now share VG from bias_gen, 0.4 AVDD plus 0.6 VREF, filtered with 68 ns (10 kohm and 6.8 pF), so no gate bias follows the ripple. A small NMOS with its gate at VREF/2 pulls VG down where the devices are fast and hot, so VG is 1.026 V at slow, 1.034 V at tt and 1.002 V at fast, against 0.94, 1.04 and 1.15 V before. The pairs are 1.25 times wider, so the limiter tails sit near 0.29 V at rest at slow. VBN carries 9.6 pF of cap_cmim. The limiters alone now give 0.40 degree at tt and 0.58 degree at slow (lim_buf_ripple deck, schematic), against a budget of 0.3 degree each. The headroom left at slow is the subject of the limiter headroom note.

## 4. With the replica gate bias

With the V/R tail reference and the replica gate bias of bias_gen, the limiters alone give 0.420 degree at tt and 0.337 degree at slow (lim_buf_ripple, schematic, 2026-12-24), against 0.347 and 0.484 degree before. The slow figure fell because the tails there now rest near 0.3 V. At tt the figure follows VG closely (0.579 degree at 0.98 V, 0.358 degree at 1.03 V, same deck), because a tail nearer its triode edge passes the ripple on its source into the stage current, and VG at tt is 1.02 V, a compromise with the limiters' imbalance at ff, 85 C and 1.08 V, which needs VG near 0.93 V there. The row stays unmet at both corners.
