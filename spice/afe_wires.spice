* ------------------------------------------------------------------------------
* afe_wires.spice  estimated wire loads between front-end blocks
* ------------------------------------------------------------------------------
* Outputs run about 150 um to the macro edge and the detector taps.

.subckt afe_wires I_P I_N Q_P Q_N TUNE_I TUNE_Q DRV_P DRV_N AVSS
cip    I_P    AVSS 15f
cin    I_N    AVSS 15f
cqp    Q_P    AVSS 15f
cqn    Q_N    AVSS 15f
ctunei TUNE_I AVSS 12f
ctuneq TUNE_Q AVSS 12f
cdrvp  DRV_P  AVSS 8f
cdrvn  DRV_N  AVSS 8f
.ends afe_wires
