# Failure: a preamplifier slowed the low-pass settling

## 1. What was seen

A resistor-loaded preamplifier in front of the StrongARM (an NMOS pair of 10/1 um in two fingers, 40 uA of tail current from a local rppd bias gated by DET_EN, 12 kohm rppd loads, a gain of 3.4 to 3.7) cut the comparator's kick at the strobe from 0.009 mV to 0.0003 mV and the kick 0.5 ns after the reset from 5.4 mV to 0.08 mV. The one-code step (38 to 37) then read -0.45 mV at its strobe 10 ns later against -0.25 mV with the StrongARM alone (first version of the strobe deck, slow, 3.5 GHz, 0.3 Vpp, schematic, held CLK in both runs).

## 2. Cause

The preamplifier's pair conducts all the time, so its gate capacitance is that of a device in saturation together with the Miller capacitance of its drains. An ac run gave 80 to 92 fF per input at slow to fast, against 21 fF for the StrongARM's pair in reset, where it barely conducts. On the low-pass's last node (80 fF and 3 fF of wiring behind 6 kohm) the extra 60 fF delayed the settling by about 1 ns, while the error 10 ns after a step still falls with about 2.5 ns.

A pair small enough for 22 fF (4/0.5 um) has 3.9 mV sigma of differential threshold offset by the kit's mismatch parameters (3.9 mV um per device), above the 3.3 mV of the cmp_offset row on its own. Gate area sets both the offset and the capacitance of a conducting pair, so no preamplifier size met both.

## 3. Fix

The StrongARM keeps its pair and gets a self-timed reset, which ends each strobe once the latch has decided. Both kicks then fall within about 2 ns after the strobe and decay for 18 ns before the next one, and the input capacitance stays at 21 fF (doc/decision_error.md).
