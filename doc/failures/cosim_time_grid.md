# Failure: the slow 5 GHz calibration stops with "timestep too small"

## 1. What was seen

The calibration and the ripple run at slow, 5 GHz and 0.3 Vpp stopped at 131.29 ns and 175 ns with "timestep too small", the step having shrunk from 6.25 ps to 8e-24 s, and the message named an internal branch of an rppd in the bias filter of bias_gen (CI run of the commit that adopted the trapezoidal solver, and a standalone `signoff sim ... calibrate --corner slow --at flo=5e9`). The accepted time points before the stop repeat one time value ten times with steps of about 1e-21 s. Every run at 8 ps (2.0 to 3.5 GHz) ran through.

## 2. Cause

Not proven. The stop did not move with reltol 1e-3 or 5e-4 or with trapezoidal damping (xmu 0.45), so it is not the integration of the rppd. The ceiling of 1/32 LO period, 6.25 ps at 5 GHz, puts every time point between the picosecond ticks of the SAR in Icarus, and ngspice's Icarus interface counts time in whole ticks, so an output event of the SAR can be dated before the analog time that reached it. The repeated time points fit that reading.

## 3. Fix

benches/solver.spice rounds the ceiling down to whole picoseconds: 6 ps at 5 GHz and 5 ps at 6 GHz. The slow 5 GHz calibration then ran through to code 43 and 0.50 degree (calibrate, slow, 5 GHz, extracted core, 509 s of CPU). The finer step is at least as accurate as the 6.25 ps and 5.2 ps of the accuracy runs (doc/accuracy.md).

## 4. Second stop

With the 200 uA tune string the same calibration stopped at 71.3 ns even at 6 ps, again naming an rppd end branch of the bias filter, so the picosecond grid was not the whole cause. A standalone run of that deck to 80 ns stopped at the same time with itl4 40 and with xmu 0.3, and ran through with abstol 1e-10, gmin 1e-10 or rshunt 1e12. abstol 1e-10 was adopted, because the stop is on a branch current: the slow 5 GHz calibration then gave code 43 and 0.64 degree, and the ripple run 0.63 degree (signoff sim, slow, 5 GHz, extracted core), and `make accuracy` (settings abstol_8p, abstol_6p, abstol_5p) moved no phase figure by more than 0.006 degree against the same setting without it.

## 5. Third stop

From 0.6 Vpp at slow and 5 GHz (`make full_drive`) the calibration stopped at 100 ns, a rising edge of CLK, on an end branch of the VB_PPF divider (xbias.xrd0), with abstol 1e-10 in place. The same deck ran through with a 1 Tohm shunt on every node (rshunt 1e12, 1 pA per volt), giving code 43 and 0.61 degree. The shunt was adopted for every whole-circuit bench, and `make accuracy` gave the same phase offsets with it as without it, within 0.0001 degree, at all eight points. The cause inside the resistor model is still not known.
