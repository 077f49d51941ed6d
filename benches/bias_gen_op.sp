bias_gen_op: bias voltages and reference currents
* ------------------------------------------------------------------------------
* bias_gen_op.sp  bias voltages and VREF current
* ------------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/bias_gen.spice
.param vdd=1.2 dvdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, reference and bias current
* ------------------------------------------------------------------------------
vavdd  avdd_src  0         {vdd}
ravdd  avdd_src  avdd      0.1
vref   vref_src  0         1.0
rref   vref_src  vref      50
ibias  avdd      ibias     50u

* DET_EN high for 40 ns, then low, 200 ps edges behind 50 ohm
ven    en_src    0         pwl(0 {dvdd} 40n {dvdd} 40.2n 0)
ren    en_src    det_en    50

xdut ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen

* ------------------------------------------------------------------------------
* Tail mirrors as load, 1 mA each
* ------------------------------------------------------------------------------
vtail   tail      0    0.6
vdet    tail_det  0    0.6
xtail   tail      vbn      0  0  sg13_lv_nmos  w=40u  l=1u  ng=4
xdet    tail_det  vbn_det  0  0  sg13_lv_nmos  w=40u  l=1u  ng=4

.control
set num_threads=1
tran 50p 80n

* enabled, then disabled
meas tran vbn          find v(vbn)       at=35n
meas tran vbn_det_on   find v(vbn_det)   at=35n
meas tran vbn_det_off  find v(vbn_det)   at=78n
meas tran vb_ppf       find v(vb_ppf)    at=35n
meas tran vg           find v(vg)        at=35n
meas tran vref_pin     find v(vref)      at=35n
meas tran iref         find i(vref)      at=35n
meas tran itail        find i(vtail)     at=35n
meas tran idet_on      find i(vdet)      at=35n
meas tran idet_off     find i(vdet)      at=78n
meas tran iavdd        find i(vavdd)     at=35n

echo "bias_vbn_v = $&vbn"
echo "bias_vbn_det_on_v = $&vbn_det_on"
echo "bias_vbn_det_off_v = $&vbn_det_off"
echo "bias_vb_ppf_v = $&vb_ppf"
echo "bias_vg_v = $&vg"
let vref_ua = -1e6 * iref
let tail_ma = -1e3 * itail
let det_on_ma = -1e3 * idet_on
let det_off_ua = -1e6 * idet_off
let avdd_ua = -1e6 * iavdd
echo "bias_vref_ua = $&vref_ua"
echo "bias_tail_ma = $&tail_ma"
echo "bias_det_tail_on_ma = $&det_on_ma"
echo "bias_det_tail_off_ua = $&det_off_ua"
echo "bias_avdd_ua = $&avdd_ua"
.endc

.end
