# Recorded runs outside CI

## 1. Calibration with a shifted clock

The LO frequencies of the benches are multiples of 50 MHz, so every strobe samples the 2 f_LO ripple of the low-pass at the same phase. Moving CLK by a quarter of an LO period moves that sampling phase by half a ripple period. `make clock_shift` runs the calibrate deck at 2.4 GHz and 0.3 Vpp at the typical corner, once with CLK and RST_N as in every bench and once with both delayed by 104.17 ps. The table below gives the result, from the schematic.

| CLK shift | Code | Phase error | DONE after release |
|---|---|---|---|
| 0 | 26 | 0.198 deg | 160.3 ns |
| 104.17 ps | 26 | 0.224 deg | 160.3 ns |

Both runs give the same code, so the ripple does not move the search at 2.4 GHz.

## 2. Calibration with a late LO

`make late_lo` runs the calibrate deck at 3.5 GHz and 0.3 Vpp at the typical corner with the LO starting 111 ns after time zero, 100 ns after RST_N is released. The result, from the schematic, is code 7 with a phase error of 11.3 degrees, and DONE 160.3 ns after the release.

The first three decisions (trial codes 32, 16 and 8) saw only the detector offset, which reads as "code too high", so they cleared their bits. The LO arrived before the fourth decision, and the last three decisions kept their bits. The code therefore did not rail, and the railed-code signature of a missing LO does not cover an LO that arrives during the search. The datasheet requirement that the LO is present 20 ns before the release stands. A trim check of such a run would see e(k-1) and e(k+1) with the same sign and report a bracket of 0, but that check has not been run on this case.

## 3. Ripple bench without ripple

`make ripple_drift` runs the ripple deck at 5 GHz and 0.3 Vpp with the 100 MHz ripple on AVDD set to zero, at the typical and slow corners. What it prints is the phase movement of I and Q over the same window after DONE (two ripple periods from 10 ns after DONE) that the supply_ripple row judges, so it is the settling drift alone. The runs below were made with the core as its extracted layout and the other blocks from their schematics, on 2026-12-23, with the 6 ps step that the solver then took at 5 GHz. The last column is the supply_ripple figure of the CI run of commit df0815d at that step; the CI run of f1bb91a, at 8 ps, gave 0.48 and 0.66.

| Corner | pm_deg | pm_i_deg | pm_q_deg | With 30 mVpp ripple (make test, df0815d) |
|---|---|---|---|---|
| tt | 0.038 | 0.038 | 0.025 | 0.48 |
| slow | 0.033 | 0.033 | 0.029 | 0.63 |

The drift is less than a tenth of the supply_ripple figure at both corners, so the figure is ripple modulation and not settling after DONE.

## 4. Ripple at the lower band frequencies

`make ripple_band` runs the ripple deck (30 mVpp, 100 MHz square ripple on AVDD, 0.3 Vpp LO) at 2.4 and 3.5 GHz, at the typical and slow corners, with the core as its extracted layout and the other blocks from their schematics (2026-12-23, solver with the node shunt). The locked supply_ripple row stands at 5 GHz, and the limit of 1.0 degree is given for comparison.

| Corner | LO | pm_deg | pm_i_deg | pm_q_deg |
|---|---|---|---|---|
| tt | 2.4 GHz | 0.37 | 0.37 | 0.18 |
| tt | 3.5 GHz | 0.44 | 0.44 | 0.32 |
| slow | 2.4 GHz | 0.58 | 0.58 | 0.34 |
| slow | 3.5 GHz | 0.72 | 0.72 | 0.44 |

Every point is within 1.0 degree. I moves more than Q at both frequencies, as at 5 GHz.

## 5. Calibrations from the largest input at the band edges

`make full_drive` calibrates the whole circuit from 0.6 Vpp at 2.4 and 5.0 GHz at the slow and fast corners, with the core as its extracted layout and the other blocks from their schematics (2026-12-23, the 5 GHz runs with the 6 ps step that the solver took there before commit f1bb91a). The slow 5 GHz run stopped at 100 ns with "timestep too small" before the node shunt was added to the solver (doc/failures/cosim_time_grid.md, section 4), and its row comes from a `signoff sim` run with the shunt. The other three rows come from the make full_drive run, without it.

| Corner | LO | Code | Phase error | Imbalance | Smaller swing | DONE after release |
|---|---|---|---|---|---|---|
| slow | 2.4 GHz | 28 | 0.69 deg | 0.051 dB | 1.59 Vpp | 160.4 ns |
| slow | 5.0 GHz | 43 | 0.61 deg | 0.061 dB | 1.12 Vpp | 160.4 ns |
| fast | 2.4 GHz | 16 | 0.42 deg | 0.046 dB | 1.38 Vpp | 160.3 ns |
| fast | 5.0 GHz | 35 | 0.46 deg | 0.088 dB | 0.94 Vpp | 160.3 ns |

Every run calibrates within 0.7 degree, against the 2.0 degree of the phase rows.
