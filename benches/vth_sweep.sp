vth_sweep: constant-current threshold of sg13_lv_nmos and sg13_lv_pmos
* ------------------------------------------------------------------------------
* vth_sweep.sp  threshold against channel length and body bias
* ------------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.option method=gear reltol=1e-4

* Threshold is the |Vgs| where |Id| = 100 nA * W/L at |Vds| = 50 mV, source at
* 0 V, body at -Vsb (nmos) or +Vsb (pmos).
.param width = 2u
.param length = 1u
.param vds = 0.05

* gate sweeps
vgn  gn  0  0
vgp  gp  0  0

* nmos, four body biases
vdn0  dn0  0  {vds}
vdn1  dn1  0  {vds}
vdn2  dn2  0  {vds}
vdn3  dn3  0  {vds}
vbn1  bn1  0  -0.25
vbn2  bn2  0  -0.5
vbn3  bn3  0  -0.75
xmn0  dn0  gn  0  0    sg13_lv_nmos  w={width}  l={length}  ng=1
xmn1  dn1  gn  0  bn1  sg13_lv_nmos  w={width}  l={length}  ng=1
xmn2  dn2  gn  0  bn2  sg13_lv_nmos  w={width}  l={length}  ng=1
xmn3  dn3  gn  0  bn3  sg13_lv_nmos  w={width}  l={length}  ng=1

* pmos, four body biases
vdp0  dp0  0  {-vds}
vdp1  dp1  0  {-vds}
vdp2  dp2  0  {-vds}
vdp3  dp3  0  {-vds}
vbp1  bp1  0  0.25
vbp2  bp2  0  0.5
vbp3  bp3  0  0.75
xmp0  dp0  gp  0  0    sg13_lv_pmos  w={width}  l={length}  ng=1
xmp1  dp1  gp  0  bp1  sg13_lv_pmos  w={width}  l={length}  ng=1
xmp2  dp2  gp  0  bp2  sg13_lv_pmos  w={width}  l={length}  ng=1
xmp3  dp3  gp  0  bp3  sg13_lv_pmos  w={width}  l={length}  ng=1

.control
set num_threads=1
compose lengths values 0.13 0.2 0.3 0.4 0.5 1 2 5 10
set tags = ( l0p13 l0p2 l0p3 l0p4 l0p5 l1 l2 l5 l10 )
set biases = ( _vsb0 _vsb0p25 _vsb0p5 _vsb0p75 )
let n = 0

foreach tag $tags
  let lnow = const.lengths[const.n]
  let lmeters = lnow * 1e-6
  alterparam length = $&lmeters
  reset
  let target = 1e-7 * 2 / lnow
  set itarget = $&target

  * nmos
  dc vgn 0 1.2 1m
  let b = 0
  foreach bias $biases
    let idrain = -i(vdn$&b)
    let vt = 0
    meas dc vt when idrain = $itarget cross=1
    if vt > 0
      echo "vthn_$tag$bias = $&vt"
    end
    let b = b + 1
  end
  destroy all

  * pmos
  dc vgp 0 -1.2 -1m
  let b = 0
  foreach bias $biases
    let idrain = i(vdp$&b)
    let vt = 0
    meas dc vt when idrain = $itarget cross=1
    let vt = -vt
    if vt > 0
      echo "vthp_$tag$bias = $&vt"
    end
    let b = b + 1
  end
  destroy all

  let const.n = const.n + 1
end
.endc

.end
