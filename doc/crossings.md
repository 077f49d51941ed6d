# Crossings of the operating ranges

## 1. Runs

The corners of the sign-off configurations pair slow transistors with a low supply, cold and high-resistance passives, and fast ones with a high supply, heat and low-resistance passives. `make crossings` (scripts/crossings.tcl) runs every block bench of signoff/blocks.toml, and the whole circuit's swing bench held in reset at code 32, at the crossings below, with every row opened to all of them. comparator_offset is left out, because signoff makes mismatch runs at the typical corner only.

| Crossing | Transistors | AVDD | Temperature | Passives | DVDD |
|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 85 C | wcs | 1.08 V |
| ff_hot_low | ff | 1.08 V | 85 C | bcs | 1.08 V |
| ff_cold_high | ff | 1.32 V | -40 C | bcs | 1.32 V |
| ss_bcs | ss | 1.08 V | -40 C | bcs | 1.08 V |
| ff_wcs | ff | 1.32 V | 85 C | wcs | 1.32 V |
| avdd_low | tt | 1.08 V | 27 C | typ | 1.32 V |
| dvdd_low | tt | 1.32 V | 27 C | typ | 1.08 V |

All figures below come from one `make crossings` run on 2026-12-23, from schematic netlists. The swing bench includes the whole-circuit solver setting as it was before the 1 Tohm node shunt was added and before the step at 5 GHz went from 6 to 8 ps (doc/accuracy.md). ppf_codes, tune_dac_op and tune_dac_settle were run again after the script kept the rows' reasons, and the swing bench after it passed the bench's LO frequency and level; the tables hold those runs. Rows that stand at named corners in CI (lim_imbalance, the ripple shares, det_gain) are printed here at every crossing for information.

## 2. Results

The table below gives each row's figure at each crossing. A figure in bold misses the row's limit.

| Row (limit) | ss_hot_low | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs | avdd_low | dvdd_low |
|---|---|---|---|---|---|---|---|
| main_function_swing, whole circuit at code 32, 5 GHz, 0.3 Vpp (at least 0.8 Vpp) | 0.888 | **0.716** | 1.051 | 1.057 | 0.994 | 0.960 | 1.056 |
| ppf_span (at least 8 deg) | **6.82** | 9.07 | 14.91 | 10.81 | 8.92 | 10.36 | 10.36 |
| ppf_step (at most 0.75 deg) | 0.47 | 0.43 | 0.73 | 0.60 | 0.51 | 0.60 | 0.60 |
| ppf_reversals (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| inbuf_hd3, 2.4 GHz, 0.6 Vpp (at most 3 %) | 1.58 | 1.03 | 0.54 | 0.82 | 0.62 | 1.20 | 0.58 |
| tail_drain, 2.4 GHz, 0.6 Vpp (at least 0.25 V) | 0.267 | 0.304 | 0.374 | **0.241** | 0.356 | 0.268 | 0.364 |
| tail_drain, 5 GHz, 0.6 Vpp | 0.284 | 0.310 | 0.382 | 0.251 | 0.366 | 0.289 | 0.373 |
| lim_swing, 5 GHz, -40 C (at least 0.9 Vpp) | 1.243 | 1.087 | 1.185 | 1.172 | 1.298 | 1.166 | 1.279 |
| lim_swing, 5 GHz, 85 C | 1.055 | **0.820** | 0.981 | **0.884** | 1.174 | 0.934 | 1.123 |
| lim_imbalance_5g (at most 0.3 dB, tt and slow in CI) | 0.180 | 0.766 | 0.006 | 0.005 | 0.063 | 0.054 | 0.010 |
| lim_imbalance_2g4 (at most 0.3 dB, tt and fast in CI) | 0.004 | 0.020 | 0.000 | 0.000 | 0.000 | 0.002 | 0.000 |
| frontend_ripple_pm, 5 GHz (0.2 deg, tt and slow in CI) | 0.135 | 0.164 | 0.335 | 0.204 | 0.205 | 0.218 | 0.252 |
| lim_ripple_pm, 5 GHz (0.3 deg, tt and slow in CI) | 0.874 | 0.652 | 0.160 | 0.536 | 0.383 | 0.563 | 0.224 |
| dac_settle (at most 8 ns) | 7.70 | 6.27 | 6.10 | 7.83 | 7.18 | 7.06 | 6.66 |
| dac_tap_error (at most 1 mV) | 0.16 | 0.19 | 0.22 | 0.22 | 0.16 | 0.19 | 0.19 |
| dac_vref_current (at most 250 uA) | 185 | 216 | 214 | 214 | 185 | 199 | 199 |
| bias_vb_ppf (0.24 to 0.26 V) | 0.2497 | 0.2496 | 0.2497 | 0.2497 | 0.2497 | 0.2497 | 0.2497 |
| bias_vbn_kick (at most 1 mV) | 0.021 | 0.016 | 0.007 | 0.008 | 0.008 | 0.013 | 0.007 |
| bias_vref_current (at most 50 uA) | 22.8 | 33.5 | 23.2 | 26.3 | 24.0 | 25.9 | 20.3 |
| det_gain (8 mV/deg at tt in CI; the locked row holds 5) | 7.53 | 6.08 | 8.79 | 8.07 | 8.97 | 7.42 | 8.91 |
| det_ripple, 2.4 GHz (at most 1 mV) | 0.33 | **1.04** | **1.10** | 0.80 | 0.33 | 0.49 | 0.50 |
| det_settle (at most 8 ns) | 7.43 | 4.86 | 5.14 | 5.14 | 7.43 | 6.00 | 6.29 |
| cmp_decision (at most 3 ns) | 2.32 | 1.64 | 1.21 | 2.12 | 1.55 | 1.61 | 1.72 |
| cmp_errors (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

No block stopped working at any crossing, and the swing bench ran at every one.

## 3. Misses

The whole circuit's swing at ff_hot_low is 0.716 Vpp against the specification's 0.8, the limiter alone gives 0.820 Vpp against its own 0.9 there, and 0.884 Vpp at ss_bcs. The limiter's swing is its tail current times an rppd load. The tail current follows IBIAS through fixed mirrors, so it does not rise when the load resistance falls at bcs, and at 85 C and 1.08 V the stage gain is lowest. A bias that sets the tail current from VREF across an rppd of the load's kind would hold the swing across the passives, and would lower the current, and so the load drop, at wcs, where tail_drain is short. That is a change of bias_gen that every stage sees, and it was not made. ppf_span is 6.82 degrees at ss_hot_low, where the triode shunts' overdrive is lowest, and det_ripple is 1.04 and 1.10 mV at the two fast crossings with bcs passives, where the low-pass resistors and capacitors are smallest. tail_drain at ss_bcs (0.241 V) is the slow-corner miss of the same row (0.202 V at slow).

Each miss stands in signoff/pending under a crossings key, with its figure.
