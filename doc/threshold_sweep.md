# Threshold of sg13_lv_nmos and sg13_lv_pmos against length and body bias

## 1. Method

The thresholds below come from schematic-level device runs of benches/vth_sweep.sp in ngspice with the PDK's PSP models (cornerMOSlv.lib, section mos_tt at 27 C and section mos_ss at -40 C). The threshold is defined by constant current: it is the |Vgs| at which |Id| = 100 nA x W/L with |Vds| = 50 mV, for W = 2 um and ng = 1. The source is at 0 V and the body at -Vsb (NMOS) or +Vsb (PMOS). The deck runs at the corner that the models and temperature set, so the two column groups below are two runs of the same deck.

At ss and -40 C these values lie 40 to 50 mV above the 0.50 V at 0.13 um and 0.20 V at 10 um quoted in the SG13G2 Process Specification, section 2.1. Only the values in this note are used for sizing.

## 2. Results

The NMOS threshold in volts, for source-to-body bias 0, 0.25, 0.5 and 0.75 V, is given in the table below.

| L (um) | tt, 0 V | tt, 0.25 V | tt, 0.5 V | tt, 0.75 V | ss, 0 V | ss, 0.25 V | ss, 0.5 V | ss, 0.75 V |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.13 | 0.443 | 0.473 | 0.501 | 0.525 | 0.539 | 0.566 | 0.591 | 0.614 |
| 0.2 | 0.357 | 0.390 | 0.420 | 0.447 | 0.460 | 0.491 | 0.518 | 0.543 |
| 0.3 | 0.301 | 0.335 | 0.364 | 0.391 | 0.406 | 0.437 | 0.464 | 0.490 |
| 0.4 | 0.274 | 0.307 | 0.337 | 0.364 | 0.378 | 0.409 | 0.436 | 0.462 |
| 0.5 | 0.257 | 0.291 | 0.320 | 0.347 | 0.360 | 0.391 | 0.419 | 0.444 |
| 1 | 0.221 | 0.254 | 0.284 | 0.310 | 0.320 | 0.351 | 0.379 | 0.404 |
| 2 | 0.198 | 0.231 | 0.261 | 0.287 | 0.293 | 0.324 | 0.352 | 0.377 |
| 5 | 0.176 | 0.210 | 0.239 | 0.266 | 0.266 | 0.297 | 0.325 | 0.351 |
| 10 | 0.163 | 0.197 | 0.226 | 0.253 | 0.248 | 0.280 | 0.308 | 0.334 |

The PMOS threshold magnitude in volts, for the same source-to-body (well) bias, is given in the table below.

| L (um) | tt, 0 V | tt, 0.25 V | tt, 0.5 V | tt, 0.75 V | ss, 0 V | ss, 0.25 V | ss, 0.5 V | ss, 0.75 V |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.13 | 0.447 | 0.487 | 0.522 | 0.554 | 0.564 | 0.600 | 0.633 | 0.664 |
| 0.2 | 0.420 | 0.463 | 0.501 | 0.536 | 0.511 | 0.550 | 0.587 | 0.620 |
| 0.3 | 0.399 | 0.443 | 0.482 | 0.518 | 0.483 | 0.524 | 0.561 | 0.596 |
| 0.4 | 0.388 | 0.432 | 0.471 | 0.507 | 0.470 | 0.511 | 0.549 | 0.584 |
| 0.5 | 0.381 | 0.425 | 0.464 | 0.500 | 0.462 | 0.504 | 0.542 | 0.576 |
| 1 | 0.366 | 0.410 | 0.450 | 0.486 | 0.448 | 0.489 | 0.527 | 0.562 |
| 2 | 0.359 | 0.403 | 0.443 | 0.479 | 0.440 | 0.482 | 0.520 | 0.555 |
| 5 | 0.355 | 0.399 | 0.439 | 0.475 | 0.437 | 0.478 | 0.516 | 0.551 |
| 10 | 0.354 | 0.398 | 0.438 | 0.474 | 0.435 | 0.477 | 0.515 | 0.550 |

## 3. Filter shunt length

The filter shunt has its source on the 0.25 V bias, so it starts to conduct when the tune voltage exceeds 0.25 V plus its threshold at 0.25 V of body bias. That point lies at 0.69, 0.66 and 0.64 V for L = 0.3, 0.4 and 0.5 um at ss and -40 C, and at 0.59, 0.56 and 0.54 V at tt. Going from 0.4 to 0.5 um gains only 18 mV at the slow corner, while even 10 um (0.53 V) would not make the lowest taps conduct. The filter's 0.4 um is therefore kept. At ss and -40 C each shunt is off for about the lowest 20 codes of its own tune line (taps below 0.66 V), while the other line's shunt conducts, so the trim keeps acting through that line. The phase law itself is the filter bench's result.

## 4. Tap switches

The tap switches see 0.5 to 1.0 V with at most 1.08 V of gate drive at ss and -40 C. An NMOS with its body on AVSS has Vgs = 1.08 V - Vtap and Vsb = Vtap. A PMOS with its gate on DVSS and its well on VREF has Vsg = Vtap and a well bias of VREF - Vtap. Each tap therefore gets a single device of the type that has at least 0.08 V of overdrive there, and only the group switch of taps 8 to 15 is a transmission gate. The assignment and the worst overdrive at ss, -40 C and 1.08 V, interpolated from the tables above with VREF at 1.0 V, are given in the table below.

| Taps | Voltage (V) | Device | L (um) | Body | Worst tap | Overdrive (V) |
|---|---|---|---:|---|---:|---:|
| 0 to 9 | 0.500 to 0.571 | sg13_lv_nmos | 0.5 | AVSS | 9 | 0.083 |
| 10 to 13 | 0.579 to 0.603 | sg13_lv_nmos | 1 | AVSS | 13 | 0.087 |
| 14 to 23 | 0.611 to 0.683 | sg13_lv_pmos | 0.5 | VREF | 14 | 0.086 |
| 24 to 31 | 0.690 to 0.746 | sg13_lv_pmos | 0.2 | VREF | 24 | 0.131 |
| 32 to 63 | 0.754 to 1.000 | sg13_lv_pmos | 0.13 | VREF | 32 | 0.154 |

The switch of a group carries the L of its taps. For taps 8 to 15 it is an NMOS of L = 1 um in parallel with a PMOS of L = 0.5 um. A PMOS well on AVDD instead of VREF would cost 0.08 to 0.3 V more body bias and would make the overdrive depend on AVDD. The kit's isolated NMOS (isolbox) is not used, because it is not on the project's device list and its body tied to the tap would put the gate capacitance of every off switch onto the string.
