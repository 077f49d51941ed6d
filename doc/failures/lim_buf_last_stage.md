# Failure: the limiter's last stage set the least tail voltage at slow

## 1. What was seen

With the new bias at S 0.79 and VG 0.99 V at slow, every limiter tail kept at least 0.251 V at 2.4 GHz and 0.6 Vpp except the last stage's, at 0.238 V (cml_tails, slow, schematic, per-node minima, 2026-12-24).

## 2. Cause

The last stage's pair ran at 31 uA/um against about 26 uA/um in the others, so its gate-source voltage was higher, and its large input drives it deepest into triode at the peaks.

## 3. Fix

The last stage's pair is 37.8 um wide (18 fingers), the density of the others. The least tail voltage at slow rose to 0.261 V with that bias; the swing at ff_hot_low fell by about 3 %.
