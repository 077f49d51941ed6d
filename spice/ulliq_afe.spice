* ------------------------------------------------------------------------------
* ulliq_afe.spice  analog front end of ULLIQ
* ------------------------------------------------------------------------------

* The core (filter, detector pair and low-pass) comes from its extracted
* layout, which signoff supplies. Its schematic is spice/core.spice.
.include afe_wires.spice

.subckt ulliq_afe LO_P LO_N I_P I_N Q_P Q_N
+ SELTB7 SELTB6 SELTB5 SELTB4 SELTB3 SELTB2 SELTB1 SELTB0
+ SELGB7 SELGB6 SELGB5 SELGB4 SELGB3 SELGB2 SELGB1 SELGB0 CLK DET_EN CMP
+ VREF IBIAS AVDD AVSS DVDD DVSS

* bias and references
xbias  IBIAS VREF DET_EN VBN VBN_DET VB_PPF VG AVDD AVSS bias_gen

* signal path
xinbuf LO_P LO_N VBN VG DRV_P DRV_N AVDD AVSS lo_inbuf
xcore  DRV_P DRV_N VB_PPF TUNE_I TUNE_Q OI_P OI_N OQ_P OQ_N
+      I_P I_N Q_P Q_N DET_P DET_N VBN_DET VREF AVDD AVSS core
xlimi  OI_P OI_N VBN VG I_P I_N AVDD AVSS lim_buf
xlimq  OQ_P OQ_N VBN VG Q_P Q_N AVDD AVSS lim_buf

* trim loop
* DET_P is high when Q leads by more than 90 degrees, which needs a larger
* code, while the SAR clears its trial bit on a high CMP. So the comparator
* takes DET_N on its positive input.
xcmp   DET_N DET_P CLK DET_EN CMP AVDD AVSS DVDD DVSS comparator

* tap and group selects arrive one-hot and active low
xdac   SELTB7 SELTB6 SELTB5 SELTB4 SELTB3 SELTB2 SELTB1 SELTB0
+      SELGB7 SELGB6 SELGB5 SELGB4 SELGB3 SELGB2 SELGB1 SELGB0
+      VREF TUNE_I TUNE_Q AVSS DVDD DVSS tune_dac

* estimated wiring between blocks
xwires I_P I_N Q_P Q_N TUNE_I TUNE_Q DRV_P DRV_N AVSS afe_wires

.ends ulliq_afe
