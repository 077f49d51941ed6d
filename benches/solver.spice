* ------------------------------------------------------------------------------
* solver.spice  transient settings of the whole-circuit benches
* ------------------------------------------------------------------------------
* Trapezoidal steps of at most 8 ps up to 5 GHz, and 1/32 LO period above,
* keep the I/Q phase within 0.1 degree and the imbalance within 0.02 dB of a
* converged reference from 2.4 to 6 GHz at every corner (make accuracy). At
* 6 GHz 8 ps left 0.036 dB of imbalance. Gear loses phase at such steps, and
* reltol barely matters, because the ceiling, not the truncation error, sets
* every step.
* The ceiling is rounded down to whole picoseconds, the tick of the SAR in
* Icarus. At 6.25 ps, which puts the time points between ticks, the slow 5 GHz
* calibration stopped at 131 ns with "timestep too small" at reltol 1e-3 and
* 5e-4 and with trapezoidal damping (xmu 0.45). With the 200 uA tune string it
* stopped at 71 ns even at 6 ps, on the current of an rppd end branch in the
* bias filter; abstol 1e-10 (100 pA, against currents of microamperes) ran the
* calibration and the ripple run through and moved no figure of make accuracy
* by more than 0.006 degree.
* From 0.6 Vpp at slow and 5 GHz it stopped again, at 100 ns, on an end branch
* of the VB_PPF divider. A 1 Tohm shunt on every node (1 pA per volt) ran it
* through.
.option method=trap reltol=1e-3 abstol=1e-10 rshunt=1e12 klu
.param ceiling={flo <= 5.0e9 ? 8e-12 : 1e-12 * floor(1e12 / (32 * flo))}
