# Solver settings of the whole-circuit benches

## 1. Adopted setting

Every whole-circuit bench includes benches/solver.spice: trapezoidal integration, reltol 1e-3, abstol 1e-10, a 1 Tohm shunt on every node, KLU, and a step ceiling of 8 ps up to 5 GHz, and above 5 GHz 1/32 of the LO period rounded down to whole picoseconds (5 ps at 6 GHz). Until 2026-12-23 the 1/32-period rule applied from 3.9 GHz, which gave 6 ps at 5 GHz; the 8 ps column of the table below met the phase bound at 5 GHz at every corner and the imbalance bound at fast, and the check on the extracted core at the end of section 3 gives the imbalance at tt and slow, so the cheaper step was adopted there and the 5 GHz runs lost a quarter of their time points. The rounding keeps the time points on the picosecond ticks of the SAR in Icarus; with 6.25 ps the slow 5 GHz calibration stopped with "timestep too small" (doc/failures/cosim_time_grid.md). The first build used gear, reltol 1e-4 and a 4 ps ceiling everywhere, which costs about twice the time points.

In every run below the ceiling, not the truncation error, set each step: the number of time points equals the run length over the ceiling. CPU time is therefore proportional to the ceiling's inverse, and reltol changes the result and the cost very little.

## 2. Method

`make accuracy` (scripts/accuracy.tcl) takes the front end at a fixed code 32 (the detector deck with both codes at 32, from its operating point) at each corner and frequency below, replaces the solver line and the transient, runs 40 ns, and measures the I/Q phase offset and the amplitude imbalance from the fundamentals over 30 to 40 ns. The fundamentals are integrated exactly over the piecewise-linear samples, so the measurement itself adds no step-size error. The reference is a 1 ps ceiling at reltol 1e-5: gear and trapezoidal references agree within 0.005 degree and 0.002 dB wherever both were run, so the figures have converged. Runs were single-threaded, four at a time beside other simulations on the 8-core machine; CPU times are user seconds of each 40 ns run.

## 3. Results

The table below gives each setting's phase offset and imbalance error against the reference (schematic, code 32, 40 ns runs of `make accuracy`).

| Corner, GHz | Reference offset (deg) | gear 1e-4, 4 ps (first build) | trap 1e-3, 10 ps | trap 1e-3, 8 ps | trap 1e-3, 1/32 period | Adopted: 8 ps to 5 GHz, 5 ps at 6 GHz |
|---|---|---|---|---|---|---|
| tt 2.4 | -2.854 | +0.062 deg | | +0.061 deg | +0.165 deg | +0.061 deg, 0.000 dB |
| slow 2.4 | -1.114 | +0.023 | | +0.024 | +0.069 | +0.024, 0.000 dB |
| fast 2.4 | -3.543 | +0.076 | | +0.080 | +0.221 | +0.080, -0.001 dB |
| tt 3.5 | 0.603 | +0.021 | | +0.031 | +0.038 | +0.031, 0.000 dB |
| tt 5.0 | 3.860 | -0.064 | -0.049 | -0.028 | -0.015 | -0.028 |
| slow 5.0 | 5.384 | -0.129 | -0.141 | -0.083 | -0.045 | -0.083 |
| fast 5.0 | 1.863 | -0.011, +0.016 dB | +0.030, +0.026 dB | +0.019, +0.016 dB | +0.012 | +0.019, +0.016 dB |
| tt 6.0 | 4.277 | -0.131, +0.038 dB | -0.110, +0.058 dB | -0.066, +0.036 dB | -0.021 | -0.016, +0.010 dB |

Gear at reltol 1e-3 and a 10 ps ceiling lost 0.6 to 1.2 degrees at 5 and 6 GHz. A fixed number of steps per LO period is not enough at the low end of the band: at 2.4 GHz the limiter outputs have nearly square edges, and 1/32 of the period (13 ps) left 0.17 to 0.22 degree there. Truncation-error control with trtol 1 and a 20 ps ceiling was as accurate as the adopted setting but took 1.5 to 1.9 times its points, and with reltol 1e-3 and a 12 ps ceiling it missed by up to 0.17 degree.

The 8 ps step at 5 GHz was checked again on the extracted core, because the table above was made on the schematic and shows no imbalance for tt and slow in its 8 ps column. scripts/accuracy.tcl, restricted to tt and slow at 5 GHz and to the settings reference_trap, rshunt_8p and rshunt_6p, gave the figures below (extracted core, code 32, 2026-12-23). Both steps stay within 0.1 degree and 0.02 dB of the reference.

| Corner | Reference offset (deg), imbalance (dB) | rshunt_8p | rshunt_6p |
|---|---|---|---|
| tt 5.0 | 3.311, 0.1008 | -0.022 deg, +0.005 dB | -0.011 deg, +0.002 dB |
| slow 5.0 | 6.538, 0.0568 | -0.062 deg, +0.001 dB | -0.029 deg, +0.001 dB |

## 4. Uncertainty and cost

The numerical uncertainty of the adopted setting is 0.09 degree of phase and 0.018 dB of imbalance: the worst of the table (0.083 degree at slow 5 GHz, 0.016 dB at fast 5 GHz) plus the 0.006 degree and 0.002 dB by which abstol moved any point. The 5 ps point at 6 GHz was run after the rounding was adopted (`make accuracy`, setting trap_1e-3_5p). The adopted setting also carries abstol 1e-10 (doc/failures/cosim_time_grid.md); the settings abstol_8p, abstol_6p and abstol_5p of `make accuracy` gave phase offsets within 0.006 degree and imbalances within 0.002 dB of the same settings without it at every point. It also carries a 1 Tohm shunt on every node (rshunt 1e12), added after a further stop at slow, 5 GHz and 0.6 Vpp; the settings rshunt_8p, rshunt_6p and rshunt_5p gave the same phase offsets as abstol_8p, abstol_6p and abstol_5p within 0.0001 degree, and the same imbalances, at all eight points (`make accuracy`, 2026-12-23). The smallest margin of a phase row is well over 1 degree and of the imbalance row about 0.3 dB on the schematic, so both exceed it. A SAR decision taken where the detected error lies within that uncertainty of zero can still move the final code by one between settings; such a move is within the quantisation budget.

At the adopted setting the front end costs 17 to 20 ms of CPU per time point. One tt calibration at 3.5 GHz and 0.3 Vpp with the step at 1/32 period (8.9 ps) took 450 s of CPU (calibrate bench, schematic, run beside seven other simulations), against about 900 s for the first build's setting; the 8 ps ceiling adds about 10%.
