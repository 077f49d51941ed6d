# Failure: SAR double-clocked through its input bridge

## 1. What was seen

In the first co-simulation of ulliq_sar behind kit buffers, the search advanced two code bits on some falling edges of CLK, and DONE rose early with a wrong code. The run was a standalone ngspice deck of the SAR with sg13g2_buf_1 and sg13g2_buf_2 cells, schematic level, at the typical corner.

## 2. Cause

The adc_bridge that carries CLK into Icarus had in_low at 0.4 DVDD and in_high at 0.6 DVDD. Between the two thresholds the bridge drives an unknown, so a falling edge arrives in Icarus as 1, then X, then 0. Icarus treats both 1 to X and X to 0 as negative edges, so every flip-flop clocked on the falling edge of CLK captured twice.

A second effect was found in the same run. Icarus does not see the reset applied at time zero, so the code is unknown until the first falling edge of CLK at 10 ns. The dac_bridge drove its out_undef level (half of DVDD) into the tune DAC's decoder during the operating point.

## 3. Fix

Both thresholds of ulliq_to_logic are set to 0.5 DVDD, so a logic input has no unknown state. The dac_bridge ulliq_from_logic drives 0 V for an unknown bit, so the operating point starts at code 0 with DET_EN low and the logic sets code 32 at the first falling edge, 1 ns before RST_N is released. With this the SAR alone gives DONE 159 ns after the release (standalone deck with kit buffers, no analog blocks, typical corner).
