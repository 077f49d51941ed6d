# Drawn core

The core holds the polyphase filter, the two port-swapped Gilbert cells and the third-order low-pass, with the ports of spice/core.spice. layout/core.tcl draws it in Magic from the kit's own device generators (rppd, cap_cmim and sg13_lv_nmos) and wires it with painted boxes and the kit's vias. `make layout` writes build/gds/core.gds and the LVS reference build/core_schematic.spice, which is the three leaf netlists and the core subcircuit without its wire estimates. The cell measures 114.2 um by 88.4 um (10,089 um2). doc/core_layout.png is made from the GDS by `make doc/core_layout.png` (scripts/layout_picture.py).

## 1. Floorplan

The filter sits on the left, the detector in the middle and the low-pass on the right, all centred on one horizontal line.

The four filter branches take the quadrants of the filter, I_P top left, Q_N top right, Q_P bottom left and I_N bottom right. Each quadrant is drawn by the same procedure, mirrored in x, in y or in both, so every output node (resistor head, shunt drain, top plate of its capacitor and the via stack between them) has the same wiring. Each pair lies on a diagonal, so the I and Q pairs share one centroid. The driven inputs and VB_PPF run on two trunks at each side of the filter. For the Q branches the schematic names the output as the first (top) plate of CQP and CQN, as for CIP and CIN, so that no output node carries a bottom plate.

Gilbert cell a is drawn above the middle line and cell b is the same drawing turned by 180 degrees. The two rows of coupling capacitors meet at the middle line, so each detector input is one straight TopMetal1 strap joining a switching capacitor of one cell to a transconductor capacitor of the other, I_P and I_N on the left and Q_N and Q_P on the right. Above its capacitors each cell holds its switching quad, transconductor pair, tail, split loads, decoupling capacitor and a row of bias resistor segments, with its supply and bias lines on Metal4 at the outer edge.

The low-pass halves are mirror images about the low-pass's own vertical axis, with C1 across the axis and GIL_P on its top plate.

## 2. Matching

The matched groups and their arrangement are listed in the table below.

| Group | Arrangement | Dummies |
|---|---|---|
| Filter resistors RIP, RIN, RQP, RQN | 2 by 2, pairs on the diagonals | one rppd at the outer end of each row, on AVSS |
| Filter shunts MIP to MQN | 2 by 2, pairs on the diagonals | none, mirror images |
| Filter capacitors CIP to CQN | 2 by 2, pairs on the diagonals | none, mirror images |
| Switching quad of each cell | two rows of fingers P N N P P N N P, M1/M2 on DA and M3/M4 on DB | one finger at each row end, shorted to the end strip |
| Transconductor pair of each cell | one row P P N N N N P P | one finger at each end, shorted to TAIL |
| Loads RLP, RLN of each cell | each split into two w = 1 um halves, P N N P | one rppd at each end, on AVDD |
| Low-pass R2P, R2N and R3P, R3N | one row R3P R2P R2N R3N about the axis | one rppd at each end, on AVSS |
| Low-pass C2P, C2N and C3P, C3N | mirror images about the axis | none |

The bias resistors of the Gilbert cells (RSP, RSN, RGP, RGN, RDT and RDB, up to 163 um long) are straight segments of about 10 um in one row per cell, with a dummy at each end, joined head to head on Metal1. The kit's folded rppd could not be used (doc/failures/rppd_snake.md).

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

The results below come from `signoff run signoff/core.toml` on the extracted layout (capacitance only), 28 s of wall time with -j 2.

| Check | Result | CPU time | Wall time |
|---|---|---|---|
| drc (kit's KLayout deck) | 0 errors | 26 s | 27 s |
| lvs (Magic and netgen) | match | 2.3 s | 2.2 s |
| pex | 454 fF of wiring | 2.1 s | 1.9 s |
| `signoff extract` | match, build/extracted/core.spice | 2.2 s | 2.1 s |
| `make layout` | GDS and LVS reference | 1.6 s | 1.7 s |

The core's own row, core_filter_phase, takes the I/Q phase error of the filter outputs at codes 32 and 31 on the tune lines and 3.5 GHz, from the core_phase deck (small-signal). The filter is driven through 220 ohm and the input buffer's coupling capacitors, VB_PPF comes from an rppd divider of VREF, the tune lines sit behind 7 kohm, and the first stage of each limiter loads the outputs. The limit is 2.0 degrees, a quarter of the 8 degree trim reach of ppf_span. The table below gives the figure.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 1.023 deg | 0.925 deg |
| slow | 1.018 deg | 0.903 deg |
| fast | 1.055 deg | 0.964 deg |

The schematic column is the same deck with `--schematic`. The extracted capacitance of each filter output is 4.556 to 4.559 fF. The same deck with 2 fF added to both I outputs gives 1.45 degrees at tt, so the phase moves by about 0.2 degree per fF of unequal load on an output pair. Each I input has the capacitance of the matching Q input (3.69 fF for I_P and Q_P, 4.22 fF for I_N and Q_N). The inner columns see 0.5 fF more than the outer ones.

The planted fault ppf_plate_trunk (tests/faults/ppf_plate_trunk.patch) sends the bottom plate of CIP to the wrong trunk, where it floats. The core_filter_phase row catches it with 18.4 to 26.5 degrees at the three corners, and LVS reports the unconnected plate as well.

## 5. In the whole circuit

signoff/ulliq.toml lists the core with parasitics "c" in place of ppf, gilbert and lpf, and spice/ulliq_afe.spice no longer includes spice/core.spice, so no wire estimate is added to the extracted core. The block benches that use the Gilbert cell or the low-pass alone (offset and the model's block runs) include their schematics. The detector deck gives the gains below at tt, 0.3 Vpp.

| Frequency | Schematic with wire estimates | Extracted core |
|---|---|---|
| 2.4 GHz | 9.21 mV/deg | 9.06 mV/deg |
| 3.5 GHz | 9.80 mV/deg | 9.21 mV/deg |
| 5.0 GHz | 8.46 mV/deg | 7.23 mV/deg |

The loss at 5 GHz comes from the wiring of the Gilbert gate nodes (8 to 11 fF against 96 fF coupling capacitors) and of the Gilbert outputs (49 and 53 fF against the 5 fF estimate), which run between the two cells and the low-pass.

The extracted core adds 849 coupling capacitors, which fill in ngspice's default sparse matrix. The three detector runs took 1233 s of CPU before and 2850 s after, with the same number of time points, and the matrix factor time of a 10 ns run rose from 6.3 s to 69 s. With the KLU solver the factor time fell to 3.9 s, the three runs took 1211 s, and the waveforms agreed with the sparse solver's to 1e-7. The detector deck uses KLU. The calibration, ripple and swing decks were not changed and were not run.
