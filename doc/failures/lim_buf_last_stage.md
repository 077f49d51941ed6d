# Failure: the limiter's last stage set the least tail voltage at slow

## 1. What was seen

With the new bias at S 0.79 and VG 0.99 V at slow, every limiter tail kept at least 0.251 V at 2.4 GHz and 0.6 Vpp except the last stage's, at 0.238 V (cml_tails, slow, schematic, per-node minima, 2026-12-24).

## 2. Cause

The last stage's pair ran at 31 uA/um against about 26 uA/um in the others, so its gate-source voltage was higher, and its large input drives it deepest into triode at the peaks.

## 3. Fix

A 37.8 um pair (the others' density) raised the least tail voltage at slow to 0.261 V but took about 3 % of the 5 GHz swing, because the pair's drains load the output. The pair is 34.4 um with the larger last-stage tail of the swing note (bias_cold_swing), and the gate bias at slow is higher, so the least tail voltage at slow is the figure of the datasheet table in lim_buf_headroom.
