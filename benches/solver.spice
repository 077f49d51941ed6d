* ------------------------------------------------------------------------------
* solver.spice  transient settings of the whole-circuit benches
* ------------------------------------------------------------------------------
* Trapezoidal integration with 32 steps per LO period keeps the I/Q phase
* within 0.1 degree and the imbalance within 0.02 dB of a converged reference
* at every corner (make accuracy, doc/accuracy.md). Gear's damping costs
* phase at the same steps, and reltol barely matters, because the step
* ceiling, not the truncation error, sets every step.
.option method=trap reltol=1e-3 klu
.param ceiling={1 / (32 * flo)}
