# Failure: limiter gate bias put the pairs in triode at fast

## 1. What was seen

With the stage gates biased at 0.93 to 0.97 AVDD, the smaller output swing at the fast corner (ff, 85 C, 1.32 V) fell to 0.34 Vpp (lim_buf_swing deck, schematic).

## 2. Cause

At fast the sources rose to about 0.57 V while the drains sat near 0.9 V, so the input pairs ran in triode and lost their gain.

## 3. Fix

The gate bias is 0.87 AVDD. The smaller swing is then 0.95 Vpp at fast and 5 GHz. Neutralising capacitors were also tried and removed, because they raised the AM-to-PM and the small stages would need capacitors below the least cap_cmim size.
