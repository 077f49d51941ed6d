# Open finding: slow drift of the detected phase after the operating point

## 1. What was seen

In a 2.4 GHz calibration at the typical corner, the output phase at code 32 drifted from -1.9 degrees at 15 ns to -2.95 degrees at 65 ns, although the code did not change (calibrate deck with the detector output saved, schematic). In the detector deck, code 28 read +1.4 degrees over 35 to 39.5 ns, against -0.9 degree at the same code inside a calibration.

## 2. Cause

Not found. A bias node with a long time constant that moves under the large LO signal is suspected. Candidates are VB_PPF (4.8 pF behind about 7.5 kohm, 36 ns) and the Gilbert transconductor gates (96 fF behind a 100 kohm divider).

## 3. Action so far

The detector deck holds each code for 40 ns, and the SAR makes its first decision 59 ns after the operating point. The drift is not removed, so a calibration can differ from the settled figures of the detector deck by about a degree at 2.4 GHz. The real-number model uses settled values.
