# Failure: the replica gate bias could not serve the hot crossing, the tails and the ripple together

## 1. What was seen

VG is the replica's VGS plus VT. Each setting of VT below missed one row (lim_buf_swing, cml_tails and lim_buf_ripple, schematic, 2026-12-24).

| VT divider | Replica current at tt | VG at tt, ff_hot_low | Miss |
|---|---|---|---|
| 0.22 VREF behind 8 kohm | 13 uA | 1.026 V, not recorded | lim_swing 0.878 Vpp at ff_hot_low and 85 C |
| 0.29 VREF behind 8 kohm | 6 uA | 0.975 V, 0.915 V | tail_drain 0.236 V at ff_hot_low |
| 0.27 VREF behind 8 kohm | 9 uA | 0.983 V, not recorded | lim_ripple_pm 0.579 deg at tt |
| 0.31 VREF behind 8 kohm | 9 uA | 1.028 V, 0.961 V | lim_swing 0.916 Vpp at ff_hot_low and 85 C |
| 0.26 VREF behind 12 kohm | 9 uA | 1.019 V, 0.955 V | lim_imbalance_5g 0.372 dB at ff_hot_low |

## 2. Cause

With the replica current flowing into a divider, VT rises with the tail current, so VG falls from tt to ff_hot_low by less than the pairs' VGS. The limiters' ripple at tt grows quickly as VG falls, because the tails then rest nearer their triode edge and pass the ripple on their sources into the stage current. The hot crossing needs VG near 0.92 V for the pairs' drain-source voltage, and tt needs about 1.03 V to keep its ripple down.

## 3. Fix

MVTS draws 1.75 times the replica current, a copy of the reference, out of VT, and the divider is 0.48 VREF behind 15 kohm, so VT falls where the tails carry most current. VG is 1.02 V at tt, 1.04 V at slow, where MPGB runs out of headroom, and 0.93 V at ff_hot_low. The limiters' ripple at tt stays above its share (lim_buf_ripple note).
