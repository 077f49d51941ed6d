* ------------------------------------------------------------------------------
* tune_dac_drive.spice  kit inverters driving the tune DAC selects
* ------------------------------------------------------------------------------
* A tap select line carries up to 13 PMOS switch gates and a local inverter,
* about 80 fF. An inv_4 switches it in 85 to 130 ps (10 to 90 %, tt), where an
* inv_1 would take 350 to 530 ps of the half period that the tune line gets.
* A group select line carries at most two switch gates and a local inverter,
* which an inv_1 switches in 30 to 95 ps.

.subckt tune_dac_drive TAP_SELECT7 TAP_SELECT6 TAP_SELECT5 TAP_SELECT4 TAP_SELECT3 TAP_SELECT2 TAP_SELECT1 TAP_SELECT0
+ GROUP_SELECT7 GROUP_SELECT6 GROUP_SELECT5 GROUP_SELECT4 GROUP_SELECT3 GROUP_SELECT2 GROUP_SELECT1 GROUP_SELECT0
+ SELTB7 SELTB6 SELTB5 SELTB4 SELTB3 SELTB2 SELTB1 SELTB0
+ SELGB7 SELGB6 SELGB5 SELGB4 SELGB3 SELGB2 SELGB1 SELGB0 DVDD DVSS

xtap7    SELTB7 TAP_SELECT7     DVDD DVSS sg13g2_inv_4
xtap6    SELTB6 TAP_SELECT6     DVDD DVSS sg13g2_inv_4
xtap5    SELTB5 TAP_SELECT5     DVDD DVSS sg13g2_inv_4
xtap4    SELTB4 TAP_SELECT4     DVDD DVSS sg13g2_inv_4
xtap3    SELTB3 TAP_SELECT3     DVDD DVSS sg13g2_inv_4
xtap2    SELTB2 TAP_SELECT2     DVDD DVSS sg13g2_inv_4
xtap1    SELTB1 TAP_SELECT1     DVDD DVSS sg13g2_inv_4
xtap0    SELTB0 TAP_SELECT0     DVDD DVSS sg13g2_inv_4

xgroup7  SELGB7 GROUP_SELECT7   DVDD DVSS sg13g2_inv_1
xgroup6  SELGB6 GROUP_SELECT6   DVDD DVSS sg13g2_inv_1
xgroup5  SELGB5 GROUP_SELECT5   DVDD DVSS sg13g2_inv_1
xgroup4  SELGB4 GROUP_SELECT4   DVDD DVSS sg13g2_inv_1
xgroup3  SELGB3 GROUP_SELECT3   DVDD DVSS sg13g2_inv_1
xgroup2  SELGB2 GROUP_SELECT2   DVDD DVSS sg13g2_inv_1
xgroup1  SELGB1 GROUP_SELECT1   DVDD DVSS sg13g2_inv_1
xgroup0  SELGB0 GROUP_SELECT0   DVDD DVSS sg13g2_inv_1

.ends tune_dac_drive
