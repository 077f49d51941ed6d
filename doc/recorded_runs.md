# Recorded runs outside CI

Sections 1 to 5 were made on the second build (commit 8b5691e and before), whose search ended at the sixth decision with DONE 160.3 ns after the release; they were not run again on this build. Sections 6 and 7 were made on this build.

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

## 6. Bracket sweep at slow

`make bracket_sweep` runs trim_check at slow (ss, -40 C, 1.08 V, wcs passives) and 0.3 Vpp at 42 LO frequencies from 3.40 to 3.65 GHz, 6.1 MHz apart, with the core as its extracted layout and the other blocks from their schematics. Each run prints the final code k and the detected error at codes k-1 and k+1, taken by transient steps after DONE, and the bracket is 1 when the two have opposite signs. The points from 3.4000 to 3.6134 GHz come from one `make bracket_sweep` run with JOBS=4 on the netlists of commit c785394, which commit 6192ff4 did not change (2026-12-24), stopped by a restart of the machine after 36 points; their figures were read from the run folders' post.log before the second run emptied the folder. The last six points come from `make bracket_sweep BRACKET_FLO=...` with JOBS=6 at commit 6192ff4 (2026-12-24). The CI run of 6192ff4 gave +11.68 and -3.20 mV at 3.5 GHz, where the sweep's neighbouring points give +11.61/-3.28 and +11.78/-3.08 mV.

| LO (GHz) | Code | e(k-1) (mV) | e(k+1) (mV) | Bracket |
|---|---|---|---|---|
| 3.4000 | 35 | +8.59 | -6.64 | 1 |
| 3.4061 | 35 | +8.78 | -6.42 | 1 |
| 3.4122 | 35 | +8.98 | -6.21 | 1 |
| 3.4183 | 35 | +9.18 | -5.99 | 1 |
| 3.4244 | 35 | +9.37 | -5.77 | 1 |
| 3.4305 | 35 | +9.56 | -5.56 | 1 |
| 3.4366 | 35 | +9.75 | -5.35 | 1 |
| 3.4427 | 35 | +9.95 | -5.14 | 1 |
| 3.4488 | 35 | +10.14 | -4.93 | 1 |
| 3.4549 | 35 | +10.33 | -4.72 | 1 |
| 3.4610 | 35 | +10.51 | -4.51 | 1 |
| 3.4671 | 35 | +10.70 | -4.30 | 1 |
| 3.4732 | 35 | +10.91 | -4.10 | 1 |
| 3.4793 | 35 | +11.07 | -3.89 | 1 |
| 3.4854 | 35 | +11.25 | -3.69 | 1 |
| 3.4915 | 35 | +11.42 | -3.48 | 1 |
| 3.4976 | 35 | +11.61 | -3.28 | 1 |
| 3.5037 | 35 | +11.78 | -3.08 | 1 |
| 3.5098 | 35 | +11.97 | -2.89 | 1 |
| 3.5159 | 35 | +12.14 | -2.69 | 1 |
| 3.5220 | 35 | +12.31 | -2.49 | 1 |
| 3.5280 | 35 | +12.48 | -2.29 | 1 |
| 3.5341 | 35 | +12.66 | -2.10 | 1 |
| 3.5402 | 35 | +12.83 | -1.91 | 1 |
| 3.5463 | 35 | +13.00 | -1.72 | 1 |
| 3.5524 | 35 | +13.17 | -1.52 | 1 |
| 3.5585 | 35 | +13.33 | -1.33 | 1 |
| 3.5646 | 35 | +13.50 | -1.15 | 1 |
| 3.5707 | 35 | +13.66 | -0.96 | 1 |
| 3.5768 | 35 | +13.82 | -0.77 | 1 |
| 3.5829 | 35 | +13.98 | -0.58 | 1 |
| 3.5890 | 35 | +14.14 | -0.40 | 1 |
| 3.5951 | 35 | +14.30 | -0.21 | 1 |
| 3.6012 | 35 | +14.46 | -0.33 | 1 |
| 3.6073 | 36 | +7.21 | -7.17 | 1 |
| 3.6134 | 36 | +7.37 | -6.98 | 1 |
| 3.6195 | 36 | +7.53 | -6.79 | 1 |
| 3.6256 | 36 | +7.70 | -6.61 | 1 |
| 3.6317 | 36 | +7.86 | -6.42 | 1 |
| 3.6378 | 36 | +8.02 | -6.24 | 1 |
| 3.6439 | 36 | +8.18 | -6.05 | 1 |
| 3.6500 | 36 | +8.33 | -5.87 | 1 |

All 42 points give a bracket of 1, and no point failed to run. Interpolating the detected error linearly between k-1 and k+1 puts the crossing at about code 35.1 at 3.40 GHz and 36.2 at 3.65 GHz, so the sweep moves it by about one code (1.04 by this estimate), and the final code steps from 35 to 36 between 3.6012 and 3.6073 GHz. At 3.6012 GHz the crossing lies within about 0.05 code below 36, and the search ends at 35 with e(36) at -0.33 mV. The slope of the detected error is about 7 mV a code here, so the one-code step error of 0.48 mV at slow (strobe_step_slow, pending) is about 0.07 code; at none of the 42 points did it leave a final code outside the bracket.

## 7. CPU share of the blocks in one calibration

Copies of the run folder of the tt calibration at 3.5 GHz and 0.3 Vpp from make test of commit 6192ff4 (extracted core, SAR in Icarus) were cut to 40 ns and run with ngspice alone, four at once on the 8-core machine, each block in turn removed or replaced (2026-12-24). Each run has 5040 time points, so the step ceiling set every step and the CPU time measures the cost of each time point.

| Run | CPU | Share of the full run |
|---|---|---|
| Full calibration deck | 61.8 s | |
| Tune DAC replaced by two 0.55 V sources behind 5 kohm | 38.5 s | DAC 38 % |
| Comparator replaced by 20 fF on each input | 59.8 s | comparator 3 % |
| Core from its schematic in place of signoff's extraction | 51.9 s | extraction (fingers and wiring capacitance) 16 % |

The tune DAC holds 170 of the macro's MOS devices, and signoff's extraction turns the core's 34 schematic devices into 164, one for each finger, so the cost follows the device count. A whole calibration runs 212 ns, about 5.3 times these slices.

The model bench's filter deck, which runs an operating point and a small-signal point at each of the 64 codes, spent about 4 s on each operating point in ngspice's transient fallback, because the extracted core's floating dummy resistors left its matrix singular. A copy of the deck with the 1 Tohm node shunt of the whole-circuit benches took 18.2 s for codes 0 to 11 (alone) against about 4 s a code before, with the transfer at codes 0 to 3 within 5e-5 of the run without the shunt; scripts/model.tcl now carries the shunt.
