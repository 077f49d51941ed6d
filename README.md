# ULLIQ quadrature LO generator

ULLIQ is a quadrature LO generator hard macro on IHP SG13G2 for a 2.4 to 5 GHz WLAN transceiver. A resistor-loaded CML input buffer drives a single-stage RC polyphase filter on two opposite inputs, while the other two inputs sit on a 0.25 V node derived from VREF. The I outputs take the low-pass path and the Q outputs the high-pass path, so Q leads I by 90 degrees at every frequency when the I-pair and Q-pair resistances match. Two CML limiting buffers restore the amplitude and drive the mixer switch gates. Each filter resistor is an rppd shunted by a triode NMOS whose gate is a tap of an rppd string DAC, TUNE_I from tap k and TUNE_Q from tap 63-k. After reset a SystemVerilog SAR finds the code at which a port-swapped Gilbert phase detector, behind a fourth-order low-pass and a self-timed StrongARM comparator, changes sign, and then checks the code above its result once. It then raises DONE, holds the code and powers the detector down. The CML stages take their tail current from VREF across an rppd, less a gate-source voltage, so that their swing follows neither the resistor corner nor the supply, and their gate bias from a replica of the pairs.

## 1. Block diagram

```
 LO_P/LO_N --> lo_inbuf ==> ppf ==> lim_buf (I) ==> I_P/I_N --> mixer switches
                             |  \=> lim_buf (Q) ==> Q_P/Q_N --> mixer switches
              VB_PPF 0.25 V  TUNE_I/TUNE_Q                |
                             ^                            v
                       tune_dac <-- CODE[5:0] --+   gilbert x2 (port-swapped) -> lpf -> comparator
                       (VREF string)            |                                        |
                                            ulliq_sar (SystemVerilog) <------- CMP ------+
 bias_gen: (0.75 VREF - VGS) / R -> CML tails; replica -> CML gate bias; IBIAS -> detector (gated by DET_EN); VREF -> VB_PPF
```

## 2. Results

The table below lists every row of the specification's locked limits with the worst figure at each corner. The figures come from one clean-clone run of .ci/run at commit 68a5cdb (2026-12-24, 08:17 to 08:50 UTC), which simulated the core as its extracted layout (capacitance only), every other block from its schematic, and the SAR in Icarus, and ended green. The benches drive VREF through 50 ohm. The search ends on the code below the detector's zero, so the phase error after calibration can lie up to one code step above the detector's zero offset, and a small change of conditions, such as a stiffer VREF source, moves a figure by up to one step. The netlist column names what each row's bench simulated. A dash marks a row that stands at fewer corners.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| phase_error (2.4, 3.5, 5.0 GHz, 0.3 Vpp) | at most 2.0 deg | 0.80 | 0.61 | 0.56 | extracted core | met |
| phase_error_mismatch (8 seeds) | at most 3.0 deg | 1.25 | - | - | extracted core | met |
| amplitude_imbalance | at most 0.5 dB | 0.123 | 0.148 | 0.103 | extracted core | met |
| supply_ripple (5 GHz) | at most 1.0 deg | 0.74 | 0.67 | - | extracted core | met |
| done_time | at most 200 ns | 180.3 | 180.4 | 180.3 | extracted core | met |
| done_bracket | at least 1 | 1 (code 31) | 1 (code 35) | 1 (code 26) | extracted core | met |
| power (3.5 GHz) | at most 26 mW | 22.44 | - | - | extracted core | met |
| detector_gain | at least 5 mV/deg | 10.48 | 8.76 | 11.68 | extracted core | met |
| detector_offset (16 seeds) | at most 0.7 deg sigma | 0.486 | - | - | schematic (the bench holds the Gilbert and low-pass schematics) | met |
| model_agreement (model against transistors) | at most 1.0 deg | 0.59 | - | - | model, against the extracted core | met |
| main_function_typical (3.5 GHz, 0.6 Vpp) | at most 2.0 deg | 0.70, code 31 | - | - | extracted core | met |
| main_function_swing (5 GHz, -40 and 85 C) | at least 0.8 Vpp | 1.02 | 0.83 | 1.25 | extracted core | met |
| logic_bench | 0 failures | 0 | - | - | RTL in Icarus | met (Icarus) |
| logic_reset | 0 unknowns | 0 | - | - | RTL in Icarus | met (Icarus) |
| flow_setup_slack | at least 0 ns | 3.66 | - | - | routed SAR | met (stock OpenROAD flow, slow and fast Liberty) |
| flow_hold_slack | at least 0 ns | 0.091 | - | - | routed SAR | met |
| flow_violations | 0 | 0 | - | - | routed SAR | met |
| wideband_phase_error (stretch, 2.0 and 6.0 GHz) | at most 2.0 deg | 0.53 | - | - | extracted core | met |
| image_rejection (stretch) | at least 32 dB | not measured | - | - | - | model run over mismatch not written |

The block rows of the project's own configuration, signoff/blocks.toml, come from the same CI run, all from schematic netlists; the table gives the worst figure over the corners each row names.

| Row | Limit | Worst | Status |
|---|---|---|---|
| ppf_span, ppf_step, ppf_reversals | at least 8 deg, at most 0.75 deg, 0 | 9.07 (fast), 0.71 (slow), 0 | met, small-signal |
| inbuf_hd3 | at most 3 % | 1.05 (slow) | met |
| lim_imbalance_5g, lim_imbalance_2g4 | at most 0.3 dB | 0.008, 0.001 | met |
| tail_drain | at least 0.25 V | 0.269 V (slow, 2.4 GHz, 0.6 Vpp) | met |
| lim_swing | at least 0.9 Vpp | 0.98 (slow, -40 C) | met |
| frontend_ripple_pm | at most 0.2 deg | 0.24 (tt) | unmet, pending |
| lim_ripple_pm | at most 0.3 deg | 0.44 (tt) | unmet, pending |
| dac_settle, dac_tap_error | at most 8 ns, 1 mV | 7.86 ns (slow), 0.19 mV | met |
| dac_vref_current | at most 250 uA | 216 (fast) | met |
| bias_cml_s_cold, bias_cml_s_hot | at most 0.93, at most 1.12 (slow) | 0.883, 1.015 | met |
| bias_cml_rise | 10 to 20 % | 10.8 (tt), 13.1 (slow), 7.99 (fast) | unmet at fast, pending |
| bias_vbn_kick, bias_vb_ppf, bias_vref_current, bias_detector_off | 1 mV, 0.24 to 0.26 V, 50 uA, 0.01 V | 0.0003 mV, 0.2495 V, 40.8 uA, 5.3 uV | met |
| det_gain, det_ripple, det_settle, det_kick | at least 8 mV/deg, 1 mV, 8 ns, 0.03 mV | 11.51 (tt), 0.84 (fast), 7.43 ns (slow), 0.008 mV (tt) | met |
| cmp_decision, cmp_errors, cmp_offset | 3 ns, 0, 3.3 mV sigma | 2.23 ns (slow), 0, 2.32 mV (behind the product low-pass) | met |
| cmp_noise (estimate from .noise) | at most 0.3 mV rms | 0.264 mV (fast); 0.227 at tt, 0.181 at slow | met |
| strobe_step_slow, strobe_step_fast, strobe_fixed | 0.3 mV, 0.11 mV, 0.03 mV | 0.477 mV (0.061 LSB), 0.034 mV, 0.0023 mV | strobe_step_slow unmet, pending |

The crossings of the operating ranges (doc/crossings.md) that missed a row in this build or the last are corners of two configurations of the project's own, run in the same CI run. signoff/crossings.toml runs the whole circuit at ff, 85 C, AVDD and DVDD 1.08 V with bcs passives (ff_hot_low), with the core as its extracted layout, and signoff/crossing_blocks.toml runs block rows at the crossings named below from schematic netlists. The first three rows below are whole-circuit figures on the extracted core, the others block figures on schematics.

| Row | Crossing | Limit | Figure | Status |
|---|---|---|---|---|
| main_function_swing (5 GHz, 0.3 Vpp) | ff_hot_low | at least 0.8 Vpp | 0.92 | met |
| detector_gain (5 GHz) | ff_hot_low | at least 5 mV/deg | 7.89 | met |
| phase_error, amplitude_imbalance (5 GHz) | ff_hot_low | 2.0 deg, 0.5 dB | 0.40 (code 36), 0.182 | met |
| lim_swing | ff_hot_low, ss_bcs | at least 0.9 Vpp | 0.97, 1.07 | met |
| lim_imbalance_5g | ff_hot_low | at most 0.3 dB | 0.293 | met |
| tail_drain | ss_bcs, ff_hot_low, avdd_low | at least 0.25 V | 0.258, 0.246, 0.248 | unmet at ff_hot_low and avdd_low, pending |
| det_ripple | ff_hot_low, ff_cold_high | at most 1 mV | 0.82, 0.97 | met |
| det_kick | ff_wcs, ss_bcs | at most 0.03 mV | 0.069, 0.043 | unmet, pending |
| ppf_span | ss_hot_low | at least 8 deg | 6.82 | unmet after three attempts, pending |

## 3. Pins

The macro's pins are listed below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| LO_P, LO_N | in | 300 to 600 mVpp differential sine, AC-coupled inside | LO input, 2.4 to 5.0 GHz |
| I_P, I_N, Q_P, Q_N | out | at least 0.8 Vpp differential at 5 GHz | Mixer switch gate drive |
| CODE[5:0] | out | DVDD CMOS | Trim code, held after DONE |
| DONE | out | DVDD CMOS | Calibration finished |
| CLK | in | DVDD CMOS, 50 MHz | Calibration clock |
| RST_N | in | DVDD CMOS, active low | Asynchronous assert, release synchronised to the falling edge of CLK |
| VREF | in | 1.0 V | Sets the tune voltages and the 0.25 V filter bias |
| IBIAS | in | 50 uA into the pin | Bias current |
| AVDD, AVSS | supply | 1.2 V (1.08 to 1.32 V) | Analog |
| DVDD, DVSS | supply | 1.2 V (1.08 to 1.32 V) | Logic and tune DAC decoder |

## 4. Operation

While RST_N is low the code is 32, DONE is low and the detector is on. The release of RST_N passes two flip-flops clocked on the falling edge of CLK. The comparator strobes on each rising edge of CLK and resets itself as soon as it has decided, and the SAR takes the decision and applies the next trial code on the following falling edge, so the tune DAC, filter and low-pass get half a clock period to settle. Six decisions follow, MSB first, giving a code k. The sixth capture applies k+1 in place of k, the seventh takes one more decision there and keeps k+1 unless that decision clears it, and at k = 63 the code holds. DONE rises with the seventh capture, about 180 ns after the release (182 ns for a release just after a falling edge). The detector then powers down and the code holds until the next reset. The code holds for the LO frequency, temperature and supply of its search and is not tracked afterwards. After a change of band, or of temperature or supply, RST_N must be pulsed low to calibrate again.

The check of k+1 repeats the last decision at a code that the search has already cleared, either without a code step or one code up from a code whose error has the crossing's sign, so a wrong last decision taken in the settling of a code step is corrected (doc/decision_error.md).

After AVDD and VREF come up, RST_N must be held low for at least 2.5 us. The CML gate bias is still settling then, because VG charges the coupling capacitor of every CML gate from the replica branch (doc/failures/bias_power_up.md). The LO must be present at least 20 ns before RST_N is released. A final code of 0 or 63 means that the phase error lay outside the trim span, or that the LO was missing for the whole search. An LO that arrives during the search leaves a wrong code that is not railed (Recorded runs outside CI, section 2). No phase noise was simulated, because ngspice has no periodic noise analysis; the comparator's input noise is an estimate from .noise (doc/decision_error.md, section 4).

## 5. Use

The tests, including the whole sign-off, run with

```
make test
```

The main job, one calibration of the whole circuit at the typical corner at 3.5 GHz and 0.6 Vpp that prints phase error, code, DONE time and power, runs with

```
make calibrate
```

The runs outside CI are make targets. Their results are in doc/recorded_runs.md, doc/accuracy.md and doc/crossings.md. The crossings at which a row once missed are corners of two configurations of the project's own that CI runs, signoff/crossings.toml (the whole circuit) and signoff/crossing_blocks.toml (block rows).

| Target | Runs |
|---|---|
| `make clock_shift` | calibration at 2.4 GHz with CLK moved by a quarter LO period |
| `make late_lo` | calibration with the LO starting 100 ns after the release |
| `make ripple_drift` | ripple bench without ripple, tt and slow |
| `make ripple_band` | ripple bench at 2.4 and 3.5 GHz, tt and slow |
| `make full_drive` | calibrations from 0.6 Vpp at 2.4 and 5.0 GHz, slow and fast |
| `make accuracy` | solver settings against a converged reference |
| `make crossings` | block benches and the swing at the crossings of the operating ranges |
| `make bracket_sweep` | trim_check at slow from 3.40 to 3.65 GHz in 42 points, the calibrated code and bracket of each |
| `make plots` | the plots in doc/ |

## 6. Tools

The project needs xschem, ngspice with XSPICE d_cosim, Icarus Verilog, tclsh with tcltest, and `signoff`, the sign-off command installed on this machine. `make test` runs `signoff run` on every configuration in signoff/, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which `make test` prints.

## 7. Run time

One calibration at the typical corner, 3.5 GHz and 0.3 Vpp took 366 s of CPU (`signoff sim`, commit ee853c9, extracted core), over the aim of 5 CPU-minutes, against 275 s in the second build (commit f1bb91a). The check of code k+1 lengthens every whole-circuit run by 20 ns (10 %), and the circuit grew: the comparator from 33 to 47 MOS devices, each Gilbert cell from 7 to 15, bias_gen from 10 to 19, and signoff's extraction makes a device of every finger of the redrawn core (164 against 34 in its schematic). The adopted solver (trapezoidal, reltol 1e-3, abstol 1e-10, a 1 Tohm node shunt, KLU, 8 ps steps; doc/accuracy.md) takes every step at its ceiling, so the cost follows the device count. In 40 ns slices of that calibration the tune DAC took 38 % of the CPU, the core's extraction 16 % and the comparator 3 % (doc/recorded_runs.md, section 7).

The clean-clone run of .ci/run at commit 68a5cdb, in a folder made by mktemp with an empty HOME (`time bash .ci/run`), took 32.6 minutes of wall time and 236 CPU-minutes (user 235.2, system 1.1) on 8 cores. That is within the project's budget of 240 CPU-minutes, with 4 minutes to spare, but over the 30 minutes that budget implies on 8 cores: the runs do not fill all eight cores to the end (doc/failures/ci_time.md). The project's tcltest suite ran once beside it during its first minute. The run of d55609d before it took 34.1 minutes and 245 CPU-minutes, and that of 6192ff4 36.2 minutes and 263 CPU-minutes; the model bench's filter deck, whose operating points had ended in ngspice's transient fallback until d55609d, accounts for most of the difference between the last two, and CPU times on this machine vary between runs. The locked rows hold 25 calibration-length runs and the model bench three more, and the crossing configurations add one. make test runs signoff/ulliq.toml on all cores and the other four configurations on two workers each beside it.

The last clean-clone run, of commit ebb6d9a (2026-12-24, 19:15 to 20:25 UTC, `time bash .ci/run` in a folder made by mktemp with an empty HOME), took 70.3 minutes of wall time and 506 CPU-minutes (user 503.6, system 2.4) on 8 cores: over the budget of 240 CPU-minutes and over 30 minutes, within CI's 120 minutes, and green. Its commit changed documents only, and it gave the worst figure of every row in section 2 again to the digits shown there; the figures at the other corners were not compared. The circuit's sources have not changed since commit 6192ff4 apart from one text line of xschem/bias_gen.sch, and a 40 ns slice of this run's tt calibration at 3.5 GHz, run alone with ngspice, took 131.4 s of CPU against 61.8 s for the same slice of the 6192ff4 run, run four at once (Recorded runs outside CI, section 7), which points to a machine that ran each simulation about 2.1 times slower than in the earlier runs (doc/failures/ci_time.md).
