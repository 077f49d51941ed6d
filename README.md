# ULLIQ quadrature LO generator

ULLIQ is a quadrature LO generator hard macro on IHP SG13G2 for a 2.4 to 5 GHz WLAN transceiver. A resistor-loaded CML input buffer drives a single-stage RC polyphase filter on two opposite inputs, while the other two inputs sit on a 0.25 V node derived from VREF. The I outputs take the low-pass path and the Q outputs the high-pass path, so Q leads I by 90 degrees at every frequency when the I-pair and Q-pair resistances match. Two CML limiting buffers restore the amplitude and drive the mixer switch gates. Each filter resistor is an rppd shunted by a triode NMOS whose gate is a tap of an rppd string DAC, TUNE_I from tap k and TUNE_Q from tap 63-k. After reset a SystemVerilog SAR finds the code at which a port-swapped Gilbert phase detector, behind a second-order low-pass and a StrongARM comparator, changes sign. It then raises DONE, holds the code and powers the detector down.

## 1. Block diagram

```
 LO_P/LO_N --> lo_inbuf ==> ppf ==> lim_buf (I) ==> I_P/I_N --> mixer switches
                             |  \=> lim_buf (Q) ==> Q_P/Q_N --> mixer switches
              VB_PPF 0.25 V  TUNE_I/TUNE_Q                |
                             ^                            v
                       tune_dac <-- CODE[5:0] --+   gilbert x2 (port-swapped) -> lpf -> comparator
                       (VREF string)            |                                        |
                                            ulliq_sar (SystemVerilog) <------- CMP ------+
 bias_gen: IBIAS -> tails (detector gated by DET_EN); VREF -> VB_PPF and input biases
```

## 2. Results

The table below lists every row of the specification's locked limits with the worst figure at each corner. No whole-circuit row has been run yet, because the analog blocks other than the filter are first cuts that are not yet assembled, so every locked row is unmet and stands in signoff/pending.

| Row | Limit | tt | slow | fast | Source and run |
|---|---|---|---|---|---|
| phase_error | at most 2.0 deg | not run | not run | not run | none |
| phase_error_mismatch | at most 3.0 deg, 8 seeds | not run | | | none |
| amplitude_imbalance | at most 0.5 dB | not run | not run | not run | none |
| supply_ripple | at most 1.0 deg | not run | not run | | none |
| done_time | at most 200 ns | not run | not run | not run | none |
| done_bracket | at least 1 | not run | not run | not run | none |
| power | at most 26 mW | not run | | | none |
| detector_gain | at least 5 mV/deg | not run | not run | not run | none |
| detector_offset | at most 0.7 deg sigma | not run | not run | not run | none |
| model_agreement | at most 1.0 deg | not built | | | none |
| main_function_typical | at most 2.0 deg at 0.6 Vpp | not run | | | none |
| main_function_swing | at least 0.8 Vpp | not run | not run | not run | none |
| logic_bench | 0 failures | not built | | | none |
| logic_reset | 0 unknowns | not built | | | none |
| flow_setup_slack | at least 0 ns | not built | | | none |
| flow_hold_slack | at least 0 ns | not built | | | none |
| flow_violations | 0 | not built | | | none |
| wideband_phase_error (stretch) | at most 2.0 deg | not run | | | none |
| image_rejection (stretch) | at least 32 dB | not built | | | none |

The filter's own rows come from the ppf_codes bench in signoff/blocks.toml, small-signal on the schematic with ideal tap voltages, over the 64 codes at 2.4 and 5.0 GHz.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| ppf_span | at least 8 deg | 10.4 | 10.8 | 9.1 |
| ppf_step | at most 0.75 deg | 0.60 | 0.71 | 0.43 |
| ppf_reversals | 0 | 0 | 0 | 0 |

## 3. Use

The LO must be present at least 20 ns before RST_N is released. A final code of 0 or 63 means that the phase error lay outside the trim span, or that the LO was missing at release.

The tests, including the whole sign-off, run with

```
make test
```

The main job, one calibration of the whole circuit at the typical corner at 3.5 GHz that prints phase error, code, DONE time and power, runs with

```
make calibrate
```

## 4. Tools

The project needs xschem, ngspice with XSPICE d_cosim, Icarus Verilog, tclsh with tcltest, and `signoff`, the sign-off command installed on this machine. `make test` runs `signoff run` on every configuration in signoff/, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which `make test` prints.

## 5. Run time

The CPU time of one calibration at the typical corner has not been measured yet, because the whole circuit is not assembled. A run of the calibrate deck with only the filter, the SAR and its kit buffers as devices took 92 s of CPU for 192 ns at a 2 ps step.
