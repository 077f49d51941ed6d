* ------------------------------------------------------------------------------
* ulliq.spice  ULLIQ macro: front end and trim logic
* ------------------------------------------------------------------------------
* The SAR runs as compiled SystemVerilog in a d_cosim instance. The deck that
* includes this file defines its model, ulliq_sar_cosim, because sim_args needs
* the absolute path of build/ulliq_sar.vvp.

.include ulliq_afe.spice
.include tune_dac_drive.spice

.subckt ulliq LO_P LO_N I_P I_N Q_P Q_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE
+ CLK RST_N VREF IBIAS AVDD AVSS DVDD DVSS

xafe   LO_P LO_N I_P I_N Q_P Q_N
+      SELTB7 SELTB6 SELTB5 SELTB4 SELTB3 SELTB2 SELTB1 SELTB0
+      SELGB7 SELGB6 SELGB5 SELGB4 SELGB3 SELGB2 SELGB1 SELGB0 CLK_BUF DET_EN CMP
+      VREF IBIAS AVDD AVSS DVDD DVSS ulliq_afe

* input pads to logic
xbclk  CLK_BUF CLK   DVDD DVSS sg13g2_buf_2
xbrst  RST_BUF RST_N DVDD DVSS sg13g2_buf_1
xbcmp  CMP_BUF CMP   DVDD DVSS sg13g2_buf_1
aadc   [CLK_BUF RST_BUF CMP_BUF] [clk_d rst_d cmp_d] ulliq_to_logic

* SAR, vector bits MSB first. Every output that is high in reset (CODE5,
* DET_EN, tap select 0 and group select 4) crosses inverted, so that the low
* outputs of d_cosim before its first event are a held reset.
asar   [clk_d rst_d cmp_d]
+      [code5_n_d code_d4 code_d3 code_d2 code_d1 code_d0 done_d det_en_n_d
+       tap_d7 tap_d6 tap_d5 tap_d4 tap_d3 tap_d2 tap_d1 tap_n_d0
+       group_d7 group_d6 group_d5 group_n_d4 group_d3 group_d2 group_d1 group_d0]
+      ulliq_sar_cosim

* logic to kit cells driving the pins and the detector enable
adacn  [code5_n_d det_en_n_d tap_n_d0 group_n_d4] [SAR5 SARDET TAP_SELECT0 GROUP_SELECT4]
+      ulliq_from_logic_inverted
adac   [code_d4 code_d3 code_d2 code_d1 code_d0 done_d]
+      [SAR4 SAR3 SAR2 SAR1 SAR0 SARDONE] ulliq_from_logic
xbc5   CODE5 SAR5    DVDD DVSS sg13g2_buf_2
xbc4   CODE4 SAR4    DVDD DVSS sg13g2_buf_2
xbc3   CODE3 SAR3    DVDD DVSS sg13g2_buf_2
xbc2   CODE2 SAR2    DVDD DVSS sg13g2_buf_2
xbc1   CODE1 SAR1    DVDD DVSS sg13g2_buf_2
xbc0   CODE0 SAR0    DVDD DVSS sg13g2_buf_2
xbdone DONE  SARDONE DVDD DVSS sg13g2_buf_2
xbdet  DET_EN SARDET DVDD DVSS sg13g2_buf_1

* logic to kit cells driving the tune DAC selects
adact  [tap_d7 tap_d6 tap_d5 tap_d4 tap_d3 tap_d2 tap_d1]
+      [TAP_SELECT7 TAP_SELECT6 TAP_SELECT5 TAP_SELECT4 TAP_SELECT3 TAP_SELECT2 TAP_SELECT1]
+      ulliq_from_logic
adacg  [group_d7 group_d6 group_d5 group_d3 group_d2 group_d1 group_d0]
+      [GROUP_SELECT7 GROUP_SELECT6 GROUP_SELECT5 GROUP_SELECT3 GROUP_SELECT2 GROUP_SELECT1
+      GROUP_SELECT0] ulliq_from_logic
xdrive TAP_SELECT7 TAP_SELECT6 TAP_SELECT5 TAP_SELECT4 TAP_SELECT3 TAP_SELECT2 TAP_SELECT1
+      TAP_SELECT0 GROUP_SELECT7 GROUP_SELECT6 GROUP_SELECT5 GROUP_SELECT4 GROUP_SELECT3
+      GROUP_SELECT2 GROUP_SELECT1 GROUP_SELECT0
+      SELTB7 SELTB6 SELTB5 SELTB4 SELTB3 SELTB2 SELTB1 SELTB0
+      SELGB7 SELGB6 SELGB5 SELGB4 SELGB3 SELGB2 SELGB1 SELGB0 DVDD DVSS tune_dac_drive

* Bridge thresholds follow DVDD through the parameter dvdd. Edges and delays
* are set to 50 ps, because the XSPICE default of 1 ns would eat a tenth of
* each half period given to the analog path.
.model ulliq_to_logic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+ rise_delay=50p fall_delay=50p
.model ulliq_from_logic dac_bridge out_low=0 out_high={dvdd} out_undef=0
+ t_rise=50p t_fall=50p
.model ulliq_from_logic_inverted dac_bridge out_low={dvdd} out_high=0 out_undef={dvdd}
+ t_rise=50p t_fall=50p

.ends ulliq
