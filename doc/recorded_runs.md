# Recorded runs outside CI

## 1. Calibration with a shifted clock

The LO frequencies of the benches are multiples of 50 MHz, so every strobe samples the 2 f_LO ripple of the low-pass at the same phase. Moving CLK by a quarter of an LO period moves that sampling phase by half a ripple period. `make clock_shift` runs the calibrate deck at 2.4 GHz and 0.3 Vpp at the typical corner, once with CLK and RST_N as in every bench and once with both delayed by 104.17 ps. The table below gives the result, from the schematic.

| CLK shift | Code | Phase error | DONE after release |
|---|---|---|---|
| 0 | 26 | 0.198 deg | 160.3 ns |
| 104.17 ps | 26 | 0.224 deg | 160.3 ns |

Both runs give the same code, so the ripple does not move the search at 2.4 GHz.

## 2. Calibration with a late LO

`make late_lo` runs the calibrate deck at 3.5 GHz and 0.3 Vpp at the typical corner with the LO starting 111 ns after time zero, 100 ns after RST_N is released. The result, from the schematic, is code 7 with a phase error of 11.3 degrees, and DONE 160.3 ns after the release.

The first three decisions (trial codes 32, 16 and 8) saw only the detector offset, which reads as "code too high", so they cleared their bits. The LO arrived before the fourth decision, and the last three decisions kept their bits. The code therefore did not rail, and the railed-code signature of a missing LO does not cover an LO that arrives during the search. The datasheet requirement that the LO is present 20 ns before the release stands. A trim check of such a run would see e(k-1) and e(k+1) with the same sign and report a bracket of 0, but that check has not been run on this case.
