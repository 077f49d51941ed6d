bias_gen_switch: bias excursions when DET_EN switches
* ------------------------------------------------------------------------------
* bias_gen_switch.sp  VBN, VG and VB_PPF while the detector switches
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias_gen.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd  avdd_s  0      {vdd}
ravdd  avdd_s  avdd   0.1
vdvdd  dvdd_s  0      {dvdd}
rdvdd  dvdd_s  dvdd   0.1
vvref  vref_s  0      pwl(0 1.0 1u 1.0)
rvref  vref_s  vref   50
iibias 0       ibias  50u

* ------------------------------------------------------------------------------
* DET_EN from the kit's buffer, as in the macro: high from the operating point,
* low at 20 ns (DONE), high again at 120 ns (a new reset), low at 220 ns
* ------------------------------------------------------------------------------
vlogic en_s    0      pwl(0 {dvdd} 20n {dvdd} 20.2n 0 120n 0 120.2n {dvdd} 220n {dvdd} 220.2n 0)
rlogic en_s    en     50
xbuf   det_en  en     dvdd 0 sg13g2_buf_1
cwire  det_en  0      10f

xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen

* ------------------------------------------------------------------------------
* Every CML tail of the signal path on VBN, the two Gilbert tails on VBN_DET
* ------------------------------------------------------------------------------
vtail  tail    0      0.4
xtail  tail    vbn    0      0 sg13_lv_nmos w=582u l=1u ng=58
vdet   tail_d  0      0.4
xdet   tail_d  vbn_det 0     0 sg13_lv_nmos w=40u l=1u ng=8

.control
set num_threads=1
save vbn vbn_det vg vb_ppf
tran 20p 320n 0 20p

* excursions from the values just before each edge
meas tran vbn_0    find v(vbn)    at=19n
meas tran vbn_lo   min  v(vbn)    from=19n to=320n
meas tran vbn_hi   max  v(vbn)    from=19n to=320n
meas tran vg_0     find v(vg)     at=19n
meas tran vg_lo    min  v(vg)     from=19n to=320n
meas tran vg_hi    max  v(vg)     from=19n to=320n
meas tran ppf_0    find v(vb_ppf) at=19n
meas tran ppf_lo   min  v(vb_ppf) from=19n to=320n
meas tran ppf_hi   max  v(vb_ppf) from=19n to=320n
meas tran det_off  find v(vbn_det) at=119n
meas tran det_on   find v(vbn_det) at=219n
meas tran det_up   when v(vbn_det)=0.99*det_on rise=1 from=120n

let vbn_kick_mv = 1e3 * max(vbn_hi - vbn_0, vbn_0 - vbn_lo)
let vg_kick_mv = 1e3 * max(vg_hi - vg_0, vg_0 - vg_lo)
let vb_ppf_kick_mv = 1e3 * max(ppf_hi - ppf_0, ppf_0 - ppf_lo)
let det_on_ns = 1e9 * (det_up - 120n)
echo "bias_vbn_kick_mv = $&vbn_kick_mv"
echo "bias_vg_kick_mv = $&vg_kick_mv"
echo "bias_vb_ppf_kick_mv = $&vb_ppf_kick_mv"
echo "bias_det_on_ns = $&det_on_ns"
echo "bias_vbn_det_off_v = $&det_off"
set vg_op = "$&vg_0"
set vbn_op = "$&vbn_0"

* VB_PPF and the CML bias after VREF is applied, as after power-up with RST_N
* held low. VG charges its 6.8 pF from the replica's 9 uA, so the run is long.
alter @vvref[pwl] = [ 0 0 0.2n 1.0 ]
tran 100p 3u 0 1n
meas tran ppf_end  find v(vb_ppf) at=2999n
meas tran ppf_in   when v(vb_ppf)=ppf_end-1m rise=1
meas tran vg_end   find v(vg) at=2999n
meas tran vbn_end  find v(vbn) at=2999n
meas tran vg_in    when v(vg)=vg_end-2m rise=1
meas tran vbn_in   when v(vbn)=vbn_end+2m fall=last
let ppf_settle_ns = 1e9 * ppf_in
let cml_settle_ns = 1e9 * max(vg_in, vbn_in)
let vg_settle_ns = 1e9 * vg_in
let cml_start_error_mv = 1e3 * max(abs(vg_end - $vg_op), abs(vbn_end - $vbn_op))
echo "bias_vb_ppf_settle_ns = $&ppf_settle_ns"
echo "bias_cml_settle_ns = $&cml_settle_ns"
echo "bias_vg_settle_ns = $&vg_settle_ns"
echo "bias_cml_start_error_mv = $&cml_start_error_mv"
.endc
.end
