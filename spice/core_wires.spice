* ------------------------------------------------------------------------------
* core_wires.spice  wire loads of the drawn core
* ------------------------------------------------------------------------------
* For runs that take the core's schematic. Values are the extracted wiring of
* layout/core.tcl (capacitance only, rounded up). The detector outputs couple
* about 65 fF to each other; that share is lumped to AVSS here.

.subckt core_wires DRV_P DRV_N OI_P OI_N OQ_P OQ_N GIL_P GIL_N DET_P DET_N TUNE_I TUNE_Q AVSS
cdrvp  DRV_P  AVSS 10f
cdrvn  DRV_N  AVSS 10f
coip   OI_P   AVSS 5f
coin   OI_N   AVSS 5f
coqp   OQ_P   AVSS 5f
coqn   OQ_N   AVSS 5f
cgilp  GIL_P  AVSS 130f
cgiln  GIL_N  AVSS 130f
cdetp  DET_P  AVSS 3f
cdetn  DET_N  AVSS 3f
ctunei TUNE_I AVSS 4f
ctuneq TUNE_Q AVSS 4f
.ends core_wires
