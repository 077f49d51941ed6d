# Crossings of the operating ranges

## 1. Runs

The corners of the sign-off configurations pair slow transistors with a low supply, cold and high-resistance passives, and fast ones with a high supply, heat and low-resistance passives. `make crossings` (scripts/crossings.tcl) runs every block bench of signoff/blocks.toml, and the whole circuit's swing bench held in reset at code 32, at the crossings below, with every row opened to all of them. comparator_offset is left out, because signoff makes mismatch runs at the typical corner only. Rows that a corner bears on by definition (the bias figures S at -40 C and at 85 C, the temperature rise of the tail current, and the strobe rows, whose codes are set for each CI corner) are printed at every crossing for information only.

| Crossing | Transistors | AVDD | Temperature | Passives | DVDD |
|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 V | 85 C | wcs | 1.08 V |
| ff_hot_low | ff | 1.08 V | 85 C | bcs | 1.08 V |
| ff_cold_high | ff | 1.32 V | -40 C | bcs | 1.32 V |
| ss_bcs | ss | 1.08 V | -40 C | bcs | 1.08 V |
| ff_wcs | ff | 1.32 V | 85 C | wcs | 1.32 V |
| avdd_low | tt | 1.08 V | 27 C | typ | 1.32 V |
| dvdd_low | tt | 1.32 V | 27 C | typ | 1.08 V |

## 2. Results

All figures below, except the S and tail current rise rows, come from one `make crossings` run on 2026-12-24 at commit c785394, from schematic netlists except the whole circuit's swing, which simulates the core as its extracted layout. Rows that stand at named corners in CI (lim_imbalance, the ripple shares, det_gain) are printed here at every crossing for information. The table below gives each row's figure at each crossing, and a figure in bold misses a row that applies there.

| Row (limit) | ss_hot_low | ff_hot_low | ff_cold_high | ss_bcs | ff_wcs | avdd_low | dvdd_low |
|---|---|---|---|---|---|---|---|
| main_function_swing, whole circuit at code 32, 5 GHz, 0.3 Vpp (at least 0.8 Vpp) | 0.834 | 0.924 | 1.250 | 0.948 | 1.212 | 0.958 | 1.148 |
| ppf_span (at least 8 deg) | **6.82** | 9.07 | 14.91 | 10.81 | 8.92 | 10.36 | 10.36 |
| ppf_step (at most 0.75 deg) | 0.47 | 0.43 | 0.73 | 0.60 | 0.51 | 0.60 | 0.60 |
| ppf_reversals (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| inbuf_hd3, 2.4 GHz, 0.6 Vpp (at most 3 %) | 1.44 | 2.23 | 0.41 | 0.84 | 0.80 | 1.28 | 0.55 |
| tail_drain, 2.4 GHz, 0.6 Vpp (at least 0.25 V) | 0.267 | **0.246** | 0.291 | 0.258 | 0.284 | **0.248** | 0.309 |
| tail_drain, 5 GHz, 0.6 Vpp | 0.283 | 0.274 | 0.301 | 0.266 | 0.300 | 0.280 | 0.318 |
| S, stage 1 at rest over the second build at tt (bias_gen_scale on lim_buf itself, signoff sim 2026-12-24) | 1.016 | 1.169 | 1.130 | 0.868 | 1.276 | 1.052 | 1.106 |
| tail current rise from -40 to 85 C at the crossing's process (the same runs) | 13.1 % | 6.4 % | 8.0 % | 10.6 % | 9.6 % | 9.7 % | 11.2 % |
| lim_swing, 5 GHz, -40 C (at least 0.9 Vpp) | 0.980 | 1.134 | 1.396 | 1.068 | 1.281 | 1.071 | 1.236 |
| lim_swing, 5 GHz, 85 C | 0.990 | 0.973 | 1.441 | 1.024 | 1.360 | 0.984 | 1.335 |
| lim_imbalance_5g (at most 0.3 dB) | 0.176 | 0.293 | 0.001 | 0.011 | 0.007 | 0.045 | 0.002 |
| lim_imbalance_2g4 (at most 0.3 dB) | 0.004 | 0.053 | 0.000 | 0.000 | 0.000 | 0.003 | 0.001 |
| frontend_ripple_pm, 5 GHz (0.2 deg, tt and slow in CI) | 0.131 | 0.223 | 0.339 | 0.207 | 0.188 | 0.210 | 0.256 |
| lim_ripple_pm, 5 GHz (0.3 deg, tt and slow in CI) | 0.860 | 1.044 | 0.248 | 0.401 | 0.805 | 0.608 | 0.451 |
| dac_settle (at most 8 ns) | 7.70 | 6.27 | 6.10 | 7.83 | 7.18 | 7.06 | 6.66 |
| dac_tap_error (at most 1 mV) | 0.16 | 0.19 | 0.22 | 0.22 | 0.16 | 0.19 | 0.19 |
| dac_vref_current (at most 250 uA) | 185 | 216 | 214 | 214 | 185 | 199 | 199 |
| bias_vb_ppf (0.24 to 0.26 V) | 0.2496 | 0.2495 | 0.2495 | 0.2495 | 0.2496 | 0.2495 | 0.2495 |
| bias_vbn_kick (at most 1 mV) | 0.0001 | 0.0003 | 0.0002 | 0.0001 | 0.0002 | 0.0002 | 0.0002 |
| bias_vref_current (at most 50 uA) | 33.5 | 40.9 | 41.2 | 41.7 | 33.5 | 37.1 | 36.7 |
| det_gain (8 mV/deg at tt in CI; the locked row holds 5) | 10.84 | 9.46 | 12.05 | 10.24 | 12.88 | 10.74 | 11.99 |
| det_ripple, 2.4 GHz (at most 1 mV) | 0.44 | 0.82 | 0.97 | 0.80 | 0.61 | 0.50 | 0.70 |
| det_settle (at most 8 ns) | 7.14 | 5.14 | 5.43 | 5.43 | 7.43 | 6.00 | 6.57 |
| det_kick (at most 0.03 mV) | 0.000 | 0.004 | 0.000 | **0.043** | **0.069** | 0.000 | 0.011 |
| cmp_decision (at most 3 ns) | 2.43 | 1.71 | 1.26 | 2.23 | 1.62 | 1.69 | 1.81 |
| cmp_errors (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

No block stopped working at any crossing, and the swing bench ran at every one.

## 3. Misses and the crossings kept in CI

The swing and limiter misses of the second build (0.716 Vpp at ff_hot_low, and the limiter's 0.820 and 0.884 Vpp at ff_hot_low and ss_bcs) are mended by the CML bias of this build (doc/failures/lim_buf_headroom.md), as are the low-pass ripple at the two fast crossings with bcs passives (doc/failures/lpf_stiff_output.md) and the comparator's error at dvdd_low (doc/failures/detector_kick_crossings.md). Four misses remain. ppf_span at ss_hot_low is set by the tune law against the step row at ff_cold_high (doc/failures/ppf_span_hot.md). tail_drain misses by 2 and 4 mV at avdd_low and ff_hot_low, the price of the limiter current that holds the whole circuit's swing at slow (doc/failures/lim_buf_headroom.md). det_kick misses at ff_wcs and ss_bcs by at most 0.013 LSB (doc/failures/detector_kick_crossings.md).

Every crossing at which a row missed in this build or the last is a corner of a configuration of the project's own, so that CI holds the row there. signoff/crossings.toml runs the whole circuit at ff_hot_low (the swing, the detector gain at 5 GHz, and a calibration at 5 GHz with its phase error and imbalance, the core as its extracted layout). signoff/crossing_blocks.toml runs lim_swing at ff_hot_low and ss_bcs, lim_imbalance_5g at ff_hot_low, tail_drain at ss_bcs, ff_hot_low and avdd_low, det_ripple at ff_hot_low and ff_cold_high, det_kick at ff_wcs and ss_bcs, and ppf_span at ss_hot_low. The rows still missed stand in signoff/pending.
