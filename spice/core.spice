* ------------------------------------------------------------------------------
* core.spice  filter, port-swapped detector and low-pass
* ------------------------------------------------------------------------------

.include core_wires.spice

.subckt core DRV_P DRV_N VB_PPF TUNE_I TUNE_Q OI_P OI_N OQ_P OQ_N
+ I_P I_N Q_P Q_N DET_P DET_N VBN_DET VREF AVDD AVSS

* filter, driven on two opposite inputs
xppf   DRV_P DRV_N VB_PPF TUNE_I TUNE_Q OI_P OI_N OQ_P OQ_N AVSS ppf

* detector: cell a switches on I, cell b on Q, outputs summed
xgila  I_P I_N Q_P Q_N GIL_P GIL_N VBN_DET VREF AVDD AVSS gilbert
xgilb  Q_P Q_N I_P I_N GIL_P GIL_N VBN_DET VREF AVDD AVSS gilbert

* fourth-order low-pass to the comparator
xlpf   GIL_P GIL_N DET_P DET_N AVSS lpf

* wiring of the drawn core, left out of the LVS reference
xwires DRV_P DRV_N OI_P OI_N OQ_P OQ_N GIL_P GIL_N DET_P DET_N TUNE_I TUNE_Q AVSS core_wires

.ends core
