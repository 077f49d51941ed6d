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

The tail_drain row is met at every corner and crossing, the least figure being 0.257 V at ff_hot_low.
