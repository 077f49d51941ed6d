* ------------------------------------------------------------------------------
* core_wires.spice  estimated wire loads inside the core
* ------------------------------------------------------------------------------
* Dropped once the core is drawn and extracted. Values are estimates from a
* floorplan of about 60 x 60 um with I and Q mirrored.

.subckt core_wires DRV_P DRV_N OI_P OI_N OQ_P OQ_N GIL_P GIL_N DET_P DET_N TUNE_I TUNE_Q AVSS
cdrvp  DRV_P  AVSS 6f
cdrvn  DRV_N  AVSS 6f
coip   OI_P   AVSS 4f
coin   OI_N   AVSS 4f
coqp   OQ_P   AVSS 4f
coqn   OQ_N   AVSS 4f
cgilp  GIL_P  AVSS 5f
cgiln  GIL_N  AVSS 5f
cdetp  DET_P  AVSS 3f
cdetn  DET_N  AVSS 3f
ctunei TUNE_I AVSS 8f
ctuneq TUNE_Q AVSS 8f
.ends core_wires
