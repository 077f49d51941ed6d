# Failure: DC-coupled limiter stages had no headroom at slow

## 1. What was seen

In DC-coupled drafts of lim_buf the tails left saturation at the slow corner (ss, -40 C, 1.08 V), and the swing collapsed (lim_buf_imbalance deck, schematic).

## 2. Cause

The L = 1 um tails need 0.25 to 0.3 V, and the input pairs need about 0.75 V of gate-source voltage at ss and -40 C. A load drop of 0.4 V on the previous stage leaves less than that on a 1.08 V supply.

## 3. Fix

Every stage is AC-coupled through cap_cmim and biased from its own divider, so each gate sits at 0.87 AVDD whatever the previous stage's common mode.
