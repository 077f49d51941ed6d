bias_gen_scale: CML tail current and its product with the load
* ------------------------------------------------------------------------------
* bias_gen_scale.sp  CML tail current and I times R over temperature
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/lim_buf.spice

* I times R of limiter stage 1 in the second build at tt (this deck on the
* bias_gen of commit 8b5691e: 185.5 uA into 4274 ohm). S is the product at the
* corner over this figure.
.csparam ir_ref=0.7929

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd  avdd_s  0      {vdd}
ravdd  avdd_s  avdd   0.1
vvref  vref_s  0      1.0
rvref  vref_s  vref   50
iibias 0       ibias  50u
vdet   det_en  0      0

xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen

* ------------------------------------------------------------------------------
* lim_buf itself at rest, its inputs on a DC level behind the coupling
* capacitors. Stage 1's tail current is read from its tail device, and I times
* R is the sum of the two load drops, each load carrying half the tail.
* ------------------------------------------------------------------------------
vin    in      0      0.6
xlim   in in vbn vg outp outn avdd 0 lim_buf

.control
set num_threads=1

* at the corner
op
let tail_ua  = 1e6 * @n.xlim.xmt1.nsg13_lv_nmos[ids]
let drops    = 2 * v(avdd) - v(xlim.d1p) - v(xlim.d1n)
let load_ohm = drops / (1e-6 * tail_ua)
let cml_s    = drops / ir_ref
echo "bias_cml_tail_ua = $&tail_ua"
echo "bias_cml_load_ohm = $&load_ohm"
echo "bias_cml_s = $&cml_s"
echo "bias_vg_v = $&v(vg)"
echo "bias_vbn_v = $&v(vbn)"
echo "bias_cml_tail_v = $&v(xlim.s1)"

* the corner's process, supply and passives at both ends of the range; each op
* opens a plot of its own, so the cold figures are carried in variables
option temp=-40
op
let cold_ua = 1e6 * @n.xlim.xmt1.nsg13_lv_nmos[ids]
let cold_s  = (2 * v(avdd) - v(xlim.d1p) - v(xlim.d1n)) / ir_ref
set cold_ua = "$&cold_ua"
set cold_s  = "$&cold_s"
set cold_vg = "$&v(vg)"

option temp=85
op
let hot_ua   = 1e6 * @n.xlim.xmt1.nsg13_lv_nmos[ids]
let hot_s    = (2 * v(avdd) - v(xlim.d1p) - v(xlim.d1n)) / ir_ref
let rise_pct = 100 * (hot_ua / $cold_ua - 1)
echo "bias_cml_s_cold = $cold_s"
echo "bias_cml_s_hot = $&hot_s"
echo "bias_cml_rise_pct = $&rise_pct"
echo "bias_vg_cold_v = $cold_vg"
echo "bias_vg_hot_v = $&v(vg)"
.endc
.end
