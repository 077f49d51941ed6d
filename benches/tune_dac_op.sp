tune_dac_op: current that the tune DAC draws from VREF
* ------------------------------------------------------------------------------
* tune_dac_op.sp  current that the tune DAC draws from VREF
* ------------------------------------------------------------------------------
* The string alone draws DC current; the selects hold code 32 (tap 0 of group
* 4 on TUNE_I), and the switches carry none.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/tune_dac.spice
.param vdd=1.2 dvdd=1.2

vdvdd  dvdd_src  0  {dvdd}
rdvdd  dvdd_src  dvdd  0.1
vref   vref_src  0  1.0
rref   vref_src  vref  50

* active-low selects: tap 0 and group 4 low, the others high
vt0  seltb0  0  0
vt1  seltb1  0  {dvdd}
vt2  seltb2  0  {dvdd}
vt3  seltb3  0  {dvdd}
vt4  seltb4  0  {dvdd}
vt5  seltb5  0  {dvdd}
vt6  seltb6  0  {dvdd}
vt7  seltb7  0  {dvdd}
vg0  selgb0  0  {dvdd}
vg1  selgb1  0  {dvdd}
vg2  selgb2  0  {dvdd}
vg3  selgb3  0  {dvdd}
vg4  selgb4  0  0
vg5  selgb5  0  {dvdd}
vg6  selgb6  0  {dvdd}
vg7  selgb7  0  {dvdd}

xdut  seltb7 seltb6 seltb5 seltb4 seltb3 seltb2 seltb1 seltb0
+     selgb7 selgb6 selgb5 selgb4 selgb3 selgb2 selgb1 selgb0
+     vref tune_i tune_q 0 dvdd 0 tune_dac

.control
set num_threads=1
op
let dac_vref_ua = -1e6 * i(vref)
let code32_v = v(tune_i)
echo "dac_vref_ua = $&dac_vref_ua"
echo "dac_code32_v = $&code32_v"
.endc
.end
