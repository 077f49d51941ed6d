# ULLIQ quadrature LO generator

ULLIQ is a quadrature LO generator hard macro on IHP SG13G2 for a 2.4 to 5 GHz WLAN transceiver. A resistor-loaded CML input buffer drives a single-stage RC polyphase filter on two opposite inputs, while the other two inputs sit on a 0.25 V node derived from VREF. The I outputs take the low-pass path and the Q outputs the high-pass path, so Q leads I by 90 degrees at every frequency when the I-pair and Q-pair resistances match. Two CML limiting buffers restore the amplitude and drive the mixer switch gates. Each filter resistor is an rppd shunted by a triode NMOS whose gate is a tap of an rppd string DAC, TUNE_I from tap k and TUNE_Q from tap 63-k. After reset a SystemVerilog SAR finds the code at which a port-swapped Gilbert phase detector, behind a third-order low-pass and a StrongARM comparator, changes sign. It then raises DONE, holds the code and powers the detector down.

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

The table below lists every row of the specification's locked limits with the worst figure at each corner. All figures come from schematic netlists with estimated wire loads and the SAR in Icarus, from one full `signoff run signoff/ulliq.toml` on a clean clone (the CI run of section 7). A row at one corner only is marked with a dash elsewhere.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| phase_error (2.4, 3.5, 5.0 GHz, 0.3 Vpp) | at most 2.0 deg | 0.21 | 0.34 | 0.62 | met |
| phase_error_mismatch (8 seeds) | at most 3.0 deg | 0.92 | - | - | met |
| amplitude_imbalance | at most 0.5 dB | 0.039 | 0.007 | 0.205 | met |
| supply_ripple (5 GHz) | at most 1.0 deg | 0.67 | 1.60 | - | unmet at slow, pending |
| done_time | at most 200 ns | 160.3 | 160.4 | 160.3 | met |
| done_bracket | at least 1 | 1 | 1 | 1 | met |
| power (3.5 GHz) | at most 26 mW | 19.7 | - | - | met |
| detector_gain | at least 5 mV/deg | 8.46 | 8.63 | 6.39 | met |
| detector_offset (16 seeds) | at most 0.7 deg sigma | 0.92 | - | - | unmet, pending |
| model_agreement | at most 1.0 deg | 0.12 | - | - | met |
| main_function_typical (3.5 GHz, 0.6 Vpp) | at most 2.0 deg | 0.46, code 32 | - | - | met |
| main_function_swing (5 GHz, -40 and 85 C) | at least 0.8 Vpp | 0.99 | 0.96 | 0.87 | met |
| logic_bench | 0 failures | 0 | - | - | met (Icarus) |
| logic_reset | 0 unknowns | 0 | - | - | met (Icarus) |
| flow_setup_slack | at least 0 ns | 4.65 | - | - | met (stock OpenROAD flow, slow and fast Liberty) |
| flow_hold_slack | at least 0 ns | 0.097 | - | - | met |
| flow_violations | 0 | 0 | - | - | met |
| wideband_phase_error (stretch, 2.0 and 6.0 GHz) | at most 2.0 deg | 0.10 | - | - | met |
| image_rejection (stretch) | at least 32 dB | not measured | - | - | model run over mismatch not written |

The model's own runs give an image rejection of 51 to 67 dB without mismatch at tt (model bench). The figures of the model_agreement row compare the real-number model with a transistor calibration at each frequency.

The block rows of the project's own configuration, signoff/blocks.toml, are listed below with their worst figure at each corner. They come from schematic runs of each block's deck by `signoff run signoff/blocks.toml`, except the lim_buf, detector and comparator figures at slow and fast, which come from standalone runs of the same decks.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| ppf_span | at least 8 deg | 10.4 | 10.8 | 9.1 |
| ppf_step | at most 0.75 deg | 0.60 | 0.71 | 0.43 |
| ppf_reversals | 0 | 0 | 0 | 0 |
| inbuf_hd3 | at most 3 % | 1.22 | 1.97 | 1.09 |
| lim_imbalance_5g, lim_imbalance_2g4 | at most 0.3 dB | 0.037 | 0.005 | 0.035 |
| lim_swing | at least 0.9 Vpp | 1.07 | 1.04 at 85 C | 0.95 |
| dac_settle | at most 8 ns to 2 mV | unmet, 3.4 mV left at 10 ns | unmet, 5.9 mV left at 10 ns | |
| det_ripple | at most 1 mV | 0.65 | 0.34 | 0.77 |
| cmp_decision | at most 3 ns | 1.03 | 1.59 | 0.88 |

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

While RST_N is low the code is 32, DONE is low and the detector is on. The release of RST_N passes two flip-flops clocked on the falling edge of CLK. The comparator strobes on each rising edge of CLK, and the SAR takes the decision and applies the next trial code on the following falling edge, so the tune DAC, filter and low-pass get half a clock period to settle. Six decisions follow, MSB first, and DONE rises with the sixth, about 160 ns after the release. The detector then powers down and the code holds until the next reset.

The LO must be present at least 20 ns before RST_N is released. A final code of 0 or 63 means that the phase error lay outside the trim span, or that the LO was missing for the whole search. An LO that arrives during the search leaves a wrong code that is not railed (Recorded runs outside CI, section 2). No phase noise was simulated, because ngspice has no periodic noise analysis.

## 5. Use

The tests, including the whole sign-off, run with

```
make test
```

The main job, one calibration of the whole circuit at the typical corner at 3.5 GHz and 0.6 Vpp that prints phase error, code, DONE time and power, runs with

```
make calibrate
```

`make clock_shift` and `make late_lo` run the calibrations of Recorded runs outside CI, and `make plots` redraws the plots in doc/

## 6. Tools

The project needs xschem, ngspice with XSPICE d_cosim, Icarus Verilog, tclsh with tcltest, and `signoff`, the sign-off command installed on this machine. `make test` runs `signoff run` on every configuration in signoff/, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which `make test` prints.

## 7. Run time

One calibration at the typical corner, 3.5 GHz and 0.3 Vpp takes about 435 s of CPU with the adopted solver (trapezoidal, reltol 1e-3, abstol 1e-10, KLU, 8 ps steps; doc/accuracy.md), against about 900 s with the first build's setting; the 5 CPU-minute aim is not met. In a 24 ns run of the same deck the tune DAC and its select drivers took 26 of 55 s of CPU (the deck with the DAC replaced by two fixed sources, tt, extracted core), so the DAC is still about half of each calibration.

`make test` in the working tree, both configurations together, took 46.6 minutes of wall time and 330 CPU-minutes on 8 cores, against the aim of 35 minutes and 280 CPU-minutes. The locked rows hold 28 calibration-length runs; signoff starts them in the order of the locked rows, so the model calibrations and the 6 GHz point run last.
