# Failure: limiter tails below 0.25 V at slow while the swing holds at 85 C

## 1. What was seen

The tail_drain row asks for at least 0.25 V on every CML tail at slow over the whole swing. With the limiter that keeps the lim_swing row (0.981 Vpp at fast and 85 C), the least tail drain voltage at slow is 0.202 V at 2.4 GHz and 0.241 V at 5 GHz with 0.6 Vpp of LO (cml_tails deck, schematic). The first build gave 0.17 to 0.19 V at rest.

## 2. Cause

Two things set the least tail voltage at slow: the gate-source voltage of the pairs at rest, and a dip when a stage switches fully. In the dip the conducting device sits with its drain a full load drop below AVDD and runs in triode, so its source falls until it carries the tail current. Both are eased by wider pairs and smaller load drops. At 85 C the stage gain at 5 GHz is lowest, and both measures cut it, so the weaker limiter output at 5 GHz falls below 0.9 Vpp.

A gate bias that rises at cold and falls at 85 C would ease both. Every passive mix of AVDD, VREF and a diode voltage that reaches 1.03 V at 1.08 V of AVDD rises further with AVDD than the fast corner allows, and a PMOS current source has no room above a 1.03 V gate at slow. A minimum NMOS from VG to ground with its gate at VREF/2 draws almost nothing at ss and -40 C and about 12 uA at ff, 85 C and 1.32 V, so it lowers VG only where the devices are fast. It raised the swing at fast and 85 C from 0.926 to 0.981 Vpp and at ff, 85 C and 1.08 V from 0.66 to 0.82 Vpp, but it leaves VG at slow where it was, so the tail stays at 0.202 V.

## 3. Attempts

The table below lists the points tried, each as the smaller limiter swing at fast, 85 C and 5 GHz (lim_buf_swing deck) and the least limiter tail voltage at slow, 2.4 GHz and 0.6 Vpp (cml_tails deck), both schematic. The gate bias is 0.4 AVDD plus 0.6 VREF throughout, without the NMOS pull-down, and widths and drops are given against the first build.

| Pairs | Load drop | Swing, fast, 85 C | Tail, slow |
|---|---|---|---|
| 1.6 to 1.95 times wider | 0.79 times | 0.59 Vpp | 0.261 V |
| 1.6 to 1.95 times wider | 0.91 times | 0.71 Vpp | 0.252 V |
| 1.6 to 1.95 times wider | 1.03 times | 0.79 Vpp | 0.220 V |
| 1.25 times wider | 0.96 times | 0.905 Vpp | 0.212 V |
| 1.25 times wider | first build | 0.926 Vpp | 0.202 V |
| first build, stage 9 1.25 times wider | first build | 0.93 Vpp | 0.197 V |
| first build | first build | 0.966 Vpp | not run |
| ten stages, 1.6 times wider | 0.85 times | 0.83 Vpp | 0.253 V |

The design keeps the fifth row with the pull-down, because the lim_swing row is met and the whole-circuit swing at ff, 85 C and 1.08 V has no margin. With the pull-down, a load drop of 0.85 times the first build's gave 0.238 V of tail at slow and 0.78 Vpp at fast and 85 C, so the trade has not moved. The tail_drain row stays unmet at slow. Ways left are a tenth stage with more current (about 0.9 mA more a limiter and nine more devices each, and more delay to modulate), or stage gains at 85 C raised by inductive peaking, which the architecture does not include.

## 4. Outcome

The trade above belonged to the bias, whose tail current followed IBIAS through fixed mirrors and whose gate bias followed AVDD. bias_gen now sets the tails from (VD3 - VGS) over an rppd, so I times R_load follows no resistor corner, runs low at ss and -40 C and rises with temperature, and it biases every gate from a pair replica on a VREF-derived level, so the tails keep their drain voltage as the pairs' VGS moves. The last limiter stage carries 2.4 mA at tt (86 um tail, 34.4 um pair) for the whole circuit's swing at slow. No tenth stage was needed.

The table below gives the figures of that design (schematic, commit of this note, 2026-12-24; S from the bias_gen_scale deck, 1.0 being the second build at tt).

| Corner | S | Least tail, 2.4 GHz, 0.6 Vpp | lim_swing, -40 C / 85 C |
|---|---|---|---|
| slow | 0.826 | 0.278 V | 1.012 / 1.024 Vpp |
| ss_bcs | 0.813 | 0.268 V | 1.090 / 1.043 Vpp |
| ff_hot_low | 1.112 | 0.257 V | 1.180 / 1.032 Vpp |
| tt | 1.019 | 0.305 V | 1.202 / 1.229 Vpp |
| fast | 1.177 | 0.299 V | 1.439 / 1.493 Vpp |

With the first cut of the bias the tail_drain row was met at every corner and crossing, the least figure being 0.257 V at ff_hot_low. Section 5 gives the change that the drawn detector forced.

## 5. The swing at slow with the drawn detector

The redrawn Gilbert cells (doc/core_layout.md) load each limiter output with their own switch and transconductor gates through 340 fF couplings, where the limiter benches had counted 30 fF for the detector. With them the whole circuit held in reset gave 0.776 Vpp at -40 C and 0.770 Vpp at 85 C at slow, 5 GHz, against the specification's 0.8, while the I path, weaker at 5 GHz at slow, was not fully limited (Q 0.80 and 0.84 Vpp). The lim_buf_swing bench now loads the limiters with both Gilbert cells and 35 fF of wire in place of that estimate.

The table below gives the variants tried (swing: whole circuit, extracted core; tails and imbalance: cml_tails and lim_buf_imbalance, schematic; signoff sim, 2026-12-24). Tail factors multiply the limiter tail widths, and the bias variants shorten the bias reference resistor, which raises every CML tail including lo_inbuf's.

| Variant | Swing at slow, -40 / 85 C | Tail at slow | Tail at ss_bcs | Tail at ff_hot_low | lim_imbalance_5g at ff_hot_low |
|---|---|---|---|---|---|
| first cut of the bias | 0.776 / 0.770 Vpp | 0.278 V | 0.268 V | 0.257 V | 0.282 dB |
| stage 9 current and pair 1.2 times, load 1/1.2 | 0.818 / 0.783 Vpp | not run | not run | not run | not run |
| stage 9 current and pair 1.4 times, load 1/1.4 | 0.817 / 0.771 Vpp | not run | not run | not run | not run |
| stages 1 to 5 at 1.12 times | 0.785 / 0.805 Vpp | not run | not run | 0.257 V | 0.270 dB |
| stages 1 to 6 at 1.2 times | 0.791 / 0.824 Vpp | not run | not run | 0.238 V | 0.332 dB |
| every tail 1.10 times | 0.880 / 0.867 Vpp | 0.261 V | 0.251 V | not run | 0.315 dB |
| bias reference 8 % shorter | 0.842 / 0.842 Vpp | 0.267 V | not run | not run | not run |
| bias reference 15 % shorter | 0.892 / 0.888 Vpp | 0.257 V | not run | not run | not run |
| every tail 1.06 times (built) | 0.841 / 0.834 Vpp | 0.268 V | 0.258 V | 0.246 V | 0.293 dB |

The design keeps every limiter tail 1.06 times wider. It holds the locked swing row at slow with 4 % of margin, tail_drain at slow and ss_bcs, and the compression at ff_hot_low, and it misses tail_drain at 2.4 GHz and 0.6 Vpp by 4 mV at ff_hot_low and by 2 mV at tt with AVDD at 1.08 V (avdd_low, 0.248 V, make crossings), which stands in signoff/pending. Each limiter draws about 6.6 mA at tt against the plan's 6 mA. The trade between the swing at slow and the headroom at ff_hot_low is set by how much the tail current moves with process, which the VGS in the reference path fixes together with the temperature slope.
