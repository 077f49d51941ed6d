# Failure: detector tails in triode and comparator leakage when idle

## 1. What was seen

The first Gilbert draft drew 0.23 mA instead of about 1 mA for both cells, and with DET_EN low the comparator drew 2.5 uA at ff, 85 C with AVDD above DVDD (detector_block and comparator_cm decks, schematic).

## 2. Cause

The transconductor gates sat at 0.5 V, which left the L = 1 um tails in triode. In the comparator the strobe inverter ran from AVDD while its input came from DVDD logic, so it conducted when the supplies differed.

## 3. Fix

The switch gates are biased at VREF and the transconductor gates at 0.85 VREF, and the strobe inverter runs from DVDD.
