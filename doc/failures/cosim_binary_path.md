# Failure: the model's transistor calibration ran without its SAR

## 1. What was seen

In a clean-clone run of .ci/run in a folder made by mktemp (/tmp/tmp.n2dAVzPuNH, 2026-12-23), all three runs of the model bench stopped with "no rise crossing of 0.6 after 11e-9": DONE never rose. The ngspice log of the transistor calibration held "mismatched XSPICE/co-simulator input counts: 3/0" and "output counts: 24/0", so d_cosim had loaded no SAR. The same commit's calibrate runs, whose SAR binary signoff copies into the run folder, were unaffected, and the clean-clone run of f1bb91a in /tmp/ci_clone had passed.

## 2. Cause

scripts/model.tcl wrote the SAR binary into its calibration deck by its absolute path under the clone. Icarus under d_cosim loads no binary whose path holds a dot in a folder name: a 0.2 ns run of that deck failed to load it from /tmp/tmp.n2dAVzPuNH/build and loaded the same file from a folder without a dot.

## 3. Fix

The model bench copies the binary into its run folder as sar_cosim and names it ./sar_cosim in the deck, as signoff does for the deck benches. A 0.2 ns run loaded it that way from a run folder whose own name holds a dot. tests/model.test checks the rewrite and fails on a deck without the binary.
