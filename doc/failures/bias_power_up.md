# Failure: the gate bias could power up into a wrong state

## 1. What was seen

With the tail copy MVTS driven from VBN, a power-up of VREF from 0 V (bias_gen_switch, second transient, tt, schematic, 2026-12-24) left VBN at 1.05 V and VG at 0.60 V after 400 ns, against 0.64 V and 1.03 V at the operating point, and VBN was still rising.

## 2. Cause

VBN, MVTS, VT, VG, MTCAS and VBN formed a loop with positive gain. With VG low, MTCAS cannot pass MPTAIL's current, so VBM and VBN rise, MVTS pulls VT down and VG stays low.

## 3. Fix

MVTS mirrors MNSK, fed by MPSK from the reference's PMOS diode, so VG no longer depends on VBN. The same transient now ends within 0.31 mV of the operating point at every corner and crossing. In bias_gen alone, with nothing on VG but its own capacitors, VG takes 1.3 to 2.3 us to settle, because the replica's 9 uA charges CVG (bias_gen_switch prints bias_cml_settle_ns). In the macro VG also charges, through the bias resistors, the coupling capacitor of the input buffer's gates and of every limiter stage's gates from the replica branch, so it settles more slowly and is still settling when RST_N is released 2.5 us after power-up. The project has no run that loads VG as the macro does, so it states no settling time for the macro. The bias has no state without current while VREF is present, so it needs no start-up bench.
