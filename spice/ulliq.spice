* ------------------------------------------------------------------------------
* ulliq.spice  ULLIQ macro: front end and trim logic
* ------------------------------------------------------------------------------
* The SAR runs as compiled SystemVerilog in a d_cosim instance. The deck that
* includes this file defines its model, ulliq_sar_cosim, because sim_args needs
* the absolute path of build/ulliq_sar.vvp.

.include ulliq_afe.spice

.subckt ulliq LO_P LO_N I_P I_N Q_P Q_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE
+ CLK RST_N VREF IBIAS AVDD AVSS DVDD DVSS

xafe   LO_P LO_N I_P I_N Q_P Q_N CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK_BUF DET_EN CMP
+      VREF IBIAS AVDD AVSS DVDD DVSS ulliq_afe

* input pads to logic
xbclk  CLK_BUF CLK   DVDD DVSS sg13g2_buf_2
xbrst  RST_BUF RST_N DVDD DVSS sg13g2_buf_1
xbcmp  CMP_BUF CMP   DVDD DVSS sg13g2_buf_1
aadc   [CLK_BUF RST_BUF CMP_BUF] [clk_d rst_d cmp_d] ulliq_to_logic

* SAR, vector bits MSB first; CODE5 and DET_EN cross inverted, so that the
* low outputs of d_cosim before its first event are a held reset
asar   [clk_d rst_d cmp_d] [code5_n_d code_d4 code_d3 code_d2 code_d1 code_d0 done_d det_en_n_d]
+      ulliq_sar_cosim

* logic to kit cells driving the front end and the pins
adacn  [code5_n_d det_en_n_d] [SAR5 SARDET] ulliq_from_logic_inverted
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
