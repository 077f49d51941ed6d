# Open finding: rows missed at the crossings of the operating ranges

## 1. What was seen

`make crossings` (schematic, 2026-12-23; doc/crossings.md) ran every block bench and the whole circuit's swing at seven crossings of process, supply, temperature and passives. Four rows that stand at every corner missed at some of them.

| Row | Crossing | Figure | Limit |
|---|---|---|---|
| main_function_swing (whole circuit at code 32, 5 GHz, 0.3 Vpp) | ff, 85 C, 1.08 V, bcs | 0.716 Vpp | at least 0.8 |
| lim_swing (5 GHz, 85 C) | ff, 85 C, 1.08 V, bcs / ss, 1.08 V, bcs | 0.820 / 0.884 Vpp | at least 0.9 |
| ppf_span | ss, 85 C, 1.08 V, wcs | 6.82 deg | at least 8 |
| det_ripple (2.4 GHz) | ff, -40 C, 1.32 V, bcs / ff, 85 C, 1.08 V, bcs | 1.10 / 1.04 mV | at most 1 |

tail_drain also missed at ss with bcs passives (0.241 V), the same row that is short at slow (doc/failures/lim_buf_headroom.md).

## 2. Cause

The limiter's swing is its tail current times an rppd load. The tail current is mirrored from IBIAS, so it does not rise when the load resistance falls at bcs, and at 85 C and 1.08 V the stage gain is lowest. The trim span is smallest where the triode shunts have the least overdrive, at ss and 85 C with the 1.0 V reference. The low-pass attenuates least with bcs passives, whose resistors and capacitors are smallest.

## 3. Fix

Not built. A bias_gen output that sets the CML tail currents from VREF across an rppd of the load's kind would hold the swing over the passives, and would lower the load drop at wcs, where tail_drain is short. That changes every CML stage at every corner and needs the whole sign-off run again, so the misses stand in signoff/pending under crossings keys. The span and ripple misses were not worked on.

## 4. The CML rows since the bias change

With the V/R tail reference and the replica gate bias of bias_gen (lim_buf_headroom, section 4), lim_swing is met at every crossing at -40 and 85 C (least 1.012 Vpp, ss at -40 C; 1.032 Vpp at ff_hot_low and 85 C), tail_drain at every crossing (least 0.257 V, ff_hot_low), and lim_imbalance_5g at every crossing (worst 0.282 dB at ff_hot_low, against 0.766 dB before), all from the schematic on 2026-12-24. The whole circuit held at code 32 gives 0.967 Vpp at ff_hot_low and 85 C (swing deck, extracted core, same day).
