# Drawn core

The core holds the polyphase filter, the two port-swapped Gilbert cells and the four-section low-pass, with the ports of spice/core.spice. layout/core.tcl draws it in Magic from the kit's own device generators (rppd, cap_cmim, sg13_lv_nmos and sg13_lv_pmos) and wires it with painted boxes and the kit's vias. `make layout` writes build/gds/core.gds and the LVS reference build/core_schematic.spice, which is the three leaf netlists and the core subcircuit without its wire loads. The cell measures 155.1 um by 150.4 um (23,324 um2). doc/core_layout.png is made from the GDS by `make doc/core_layout.png` (scripts/layout_picture.py).

## 1. Floorplan

The filter sits on the left, the detector in the middle and the low-pass on the right, all centred on one horizontal line.

The four filter branches take the quadrants of the filter, I_P top left, Q_N top right, Q_P bottom left and I_N bottom right. Each quadrant is drawn by the same procedure, mirrored in x, in y or in both, so every output node (resistor head, shunt drain, top plate of its capacitor and the via stack between them) has the same wiring. Each pair lies on a diagonal, so the I and Q pairs share one centroid. The driven inputs and VB_PPF run on two trunks at each side of the filter.

Gilbert cell a is drawn above the middle line and cell b is the same drawing turned by 180 degrees. The two rows of 15 um coupling capacitors meet at the middle line, so each detector input (Q_P, Q_N, I_N and I_P from left to right) is one straight TopMetal1 strap joining a switching capacitor of one cell to a transconductor capacitor of the other. In each cell the switching quad sits over the inner edge of its own two capacitors and the transconductor pair over the inner edge of the other two, side by side, so the common-source nodes DA and DB are short and every gate node leaves its bottom plate on a Metal5 tab next to the devices. The gate bias resistors stand beside the tabs. The tail and its diode sit above the pair, then the bias copy, the two PMOS rows in one n-well and the divider row, with the supply and bias lines on Metal4 at the outer edge. The loads stand at the right of each cell. The outputs of cell b cross to the right on Metal4 and both cells join on two Metal3 columns before the low-pass.

The low-pass halves are mirror images about the low-pass's own vertical axis, with C1 across the axis. It sits 30 um clear of the I_P column: at 12 um its internal nodes coupled about 0.1 fF each to I_P, which put 0.47 mV of f_LO on the comparator input (doc/failures/lpf_lo_coupling.md).

## 2. Matching

The matched groups and their arrangement are listed in the table below.

| Group | Arrangement | Dummies |
|---|---|---|
| Filter resistors RIP, RIN, RQP, RQN | 2 by 2, pairs on the diagonals | one rppd at the outer end of each row, on AVSS |
| Filter shunts MIP to MQN | 2 by 2, pairs on the diagonals | none, mirror images |
| Filter capacitors CIP to CQN | 2 by 2, pairs on the diagonals | none, mirror images |
| Switching quad of each cell | two rows of fingers P N N P P N N P P N, M1/M2 on DA and M3/M4 on DB | one finger at each row end, shorted to the end strip |
| Transconductor pair of each cell | one row P P N N N N P P | one finger at each end, shorted to TAIL |
| PMOS copies of each cell (MPD, MPR, MPT, MBP, MBN) | two rows of fourteen fingers, bleed drains OP ON .. ON OP over ON OP .. OP ON | none; every row end is a source strip |
| Loads RLP, RLN of each cell | each split into two w = 1 um halves, P N N P | one rppd at each end, on AVDD |
| Gate bias resistors of each cell | RGN, RGP and RSN, RSP beside their tabs | one rppd at each end |
| Low-pass R2 to R4 | one row R4P R3P R2P R2N R3N R4N about the axis | one rppd at each end, on AVSS |
| Low-pass C2 to C4 | mirror images about the axis | none |

The bias resistors of the divider (RST, RSB) and the replica's RX are 12 um segments in one row per cell, joined head to head on Metal1, with a dummy at each end. The kit's folded rppd could not be used (doc/failures/rppd_snake.md).

## 3. Ports

Every port is labelled on metal in the top cell. The table below gives the layer of each label.

| Port | Layer | Place |
|---|---|---|
| DRV_P, DRV_N, VB_PPF | Metal3 | filter trunks |
| TUNE_I, TUNE_Q | Metal3 | tune trunks in the middle of the filter |
| OI_P, OI_N, OQ_P, OQ_N | TopMetal1 | strap to the top plate of each filter capacitor |
| I_P, I_N, Q_P, Q_N | TopMetal1 | input straps between the two capacitor rows |
| DET_P, DET_N | Metal2 | low-pass outputs |
| AVSS, AVDD, VREF, VBN_DET | Metal3 | verticals left of the detector |

## 4. Verification

The results below come from `signoff run signoff/core.toml -j 2` at commit 436532d (2026-12-24) on the extracted layout (capacitance only): SIGNOFF PASS, 27.5 s of CPU and 17.9 s of wall time for the whole configuration.

| Check | Result |
|---|---|
| drc (kit's KLayout deck) | 0 errors |
| lvs (Magic and netgen) | match |
| pex | 841 fF of wiring in 1022 capacitors; 164 MOS fingers and 90 rppd segments |
| core_filter_phase | 1.018 to 1.055 deg, at most 2 |
| fault ppf_plate_trunk | caught, 18.4 to 26.5 deg |

The core's own row, core_filter_phase, takes the I/Q phase error of the filter outputs at codes 32 and 31 on the tune lines and 3.5 GHz, from the core_phase deck (small-signal). The filter is driven through 220 ohm and the input buffer's coupling capacitors, VB_PPF comes from an rppd divider of VREF, the tune lines sit behind 7 kohm, and the first stage of each limiter loads the outputs. The table below gives the figure; the schematic column is the same deck with `--schematic`.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 1.023 deg | 0.925 deg |
| slow | 1.018 deg | 0.903 deg |
| fast | 1.055 deg | 0.964 deg |

The filter was not changed, so these match the second build. Each filter output carries 4.6 fF of wiring, and each I input has the capacitance of the matching Q input (6.8 fF for I_P and Q_P, 7.8 fF for I_N and Q_N). The core_phase deck holds the detector off, and its operating point now converges only through ngspice's transient fallback, because the bias copy of each Gilbert cell floats with VBN_DET at AVSS.

## 5. Detector gain in the front end

signoff/ulliq.toml simulates the extracted core in the detector deck (benches/detector.sp: the front end at codes 28 and 36, 0.3 Vpp). The table below gives the gain at commit 436532d; the schematic column takes build/core_schematic.spice, which has no wire loads.

| Corner | 2.4 GHz | 3.5 GHz | 5.0 GHz | 5.0 GHz, schematic |
|---|---|---|---|---|
| tt | 13.49 mV/deg | 12.52 mV/deg | 9.49 mV/deg | 11.19 mV/deg |
| slow | 14.08 mV/deg | 13.48 mV/deg | 10.24 mV/deg | |
| fast | 12.68 mV/deg | 11.30 mV/deg | 7.86 mV/deg | 9.63 mV/deg |
| ff, 85 C, 1.08 V, bcs | 10.09 mV/deg | 9.15 mV/deg | 5.77 mV/deg | 7.26 mV/deg |

The second build gave 6.45, 5.73 and 3.56 mV/deg at the last crossing (extracted) and 4.55 mV/deg at 5 GHz on its schematic.

The shares of the extracted wiring were found at that crossing and 5 GHz by removing the wiring capacitance of one group of nets from the extracted netlist at a time. The table below lists the gain each removal gives.

| Wiring removed | Second build | This build |
|---|---|---|
| none | 3.56 mV/deg | 5.77 mV/deg |
| gate nodes of both quads and pairs | 4.16 | 6.45 |
| common-source nodes DA, DB | 4.05 | 6.58 |
| Gilbert outputs | 3.74 | 6.14 |
| all of these and TAIL | | 7.21 |

In the second build the switching drive was the larger share. In a schematic run at the same crossing with each gate driven straight from the limiter output (no coupling capacitor, no load on the limiter) the gain rose from 4.41 to 5.84 mV/deg, and to 6.30 and 6.32 mV/deg when the switch or the transconductor drive alone was doubled. The quad's gates sat on VREF over a 0.4 V load drop, so the switches ran near triode at 1.08 V: the same run with the loads alone on a 1.32 V supply gave 16 % more. The tail was in triode at slow (0.14 V of drain voltage). doc/failures/detector_gain_hot_low.md records the target of 6 mV/deg at the crossing, which this build misses.

The extracted core has 164 MOS fingers against 76 before. One detector run at 5 GHz took 64.4 s of CPU at tt and 56.7 s at the crossing (two runs at once, /usr/bin/time), against 51.9 and 43.8 s for the second build's core measured the same way; the twelve runs of the table took 768 s.

## 6. Low-pass at the comparator

The low-pass has four RC sections (lpf.sch). Seen from DET_P or DET_N with the detector at its operating point, it is 13.2 kohm at tt and 14.4 kohm at slow to the Gilbert outputs, and 52 fF at 1 GHz and 43 fF at 5 GHz (ac run of the schematic, tt and slow, 2026-12-24), to which the comparator adds 19 fF in reset and 81 fF while it evaluates. A larger last capacitor was not used: for the same settling it costs 12 dB of 2 f_LO attenuation at 100 fF and 19 dB at 200 fF (doc/failures/lpf_stiff_output.md).

What decides a decision is the error that the comparator's own edges leave at the next strobe. The detector_block deck drives the detector, low-pass and comparator at a fixed phase with the clock off and on; the table below gives the difference at the strobe, its peak after the reset edge and the time from that edge until it stays below 0.03 mV (schematic, commit 436532d).

| Corner | At the strobe | Peak | Decay to 0.03 mV |
|---|---|---|---|
| tt | 0.013 mV | 7.99 mV | 8.7 ns |
| slow | 0.007 mV | 5.84 mV | 7.6 ns |
| fast | 0.016 mV | 9.11 mV | 9.2 ns |

The row det_kick holds this at 0.03 mV. The 2 f_LO ripple at the strobe adds to it: in the detector deck on the extracted core it is 0.14 mV peak to peak at slow and 2.4 GHz and 0.075 mV at 3.5 GHz.
