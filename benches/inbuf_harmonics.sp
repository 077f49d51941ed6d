inbuf_harmonics: lo_inbuf third harmonic into the filter
* ------------------------------------------------------------------------------
* inbuf_harmonics.sp  lo_inbuf linearity into the real filter
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/lo_inbuf.spice
.include ../build/xschem/ppf.spice

.param flo=2.4e9 alo=0.6 alow=0.3
.csparam flo={flo}
.csparam alo={alo}
.csparam alow={alow}

* supplies and bias
vsup   avdd_s 0      {vdd}
rsup   avdd_s avdd   0.1
vref   vref_s  0      1.0
rref   vref_s  vref   50
iibias 0       ibias  50u
vdet   det_en  0      0
xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen
vtune  tune   0      0.75

* LO, 2 x 50 ohm
vlop   lop_s  0      dc 0.6 sin(0.6 {alo/4}  {flo})
vlon   lon_s  0      dc 0.6 sin(0.6 {-alo/4} {flo})
rlop   lop_s  lo_p   50
rlon   lon_s  lo_n   50

xdut   lo_p lo_n vbn vg drv_p drv_n avdd 0 lo_inbuf
xppf   drv_p drv_n vb_ppf tune tune oi_p oi_n oq_p oq_n 0 ppf

* limiter inputs
cloip  oi_p   0      40f
cloin  oi_n   0      40f
cloqp  oq_p   0      40f
cloqn  oq_n   0      40f

.control
set num_threads=1
option method=gear reltol=1e-4
save drv_p drv_n oi_p oi_n oq_p oq_n vsup#branch

let period = 1/flo
let tstop  = 40*period
let tstart = 30*period
let step   = period/200

* full input
tran $&step $&tstop $&tstart
linearize drv_p drv_n oi_p oi_n oq_p oq_n vsup#branch
let last   = length(time)-2
let wt     = 2*pi*flo*time[0,last]
let drive  = v(drv_p)[0,last]-v(drv_n)[0,last]
let vi     = v(oi_p)[0,last]-v(oi_n)[0,last]
let vq     = v(oq_p)[0,last]-v(oq_n)[0,last]
let h1     = 2*mean(drive*cos(wt))-j(2*mean(drive*sin(wt)))
let h3     = 2*mean(drive*cos(3*wt))-j(2*mean(drive*sin(3*wt)))
let i1     = 2*mean(vi*cos(wt))-j(2*mean(vi*sin(wt)))
let i3     = 2*mean(vi*cos(3*wt))-j(2*mean(vi*sin(3*wt)))
let q1     = 2*mean(vq*cos(wt))-j(2*mean(vq*sin(wt)))
let q3     = 2*mean(vq*cos(3*wt))-j(2*mean(vq*sin(3*wt)))
let inbuf_hd3_pct   = 100*mag(h3)/mag(h1)
let inbuf_drive_vpp = 2*mag(h1)
let ppf_i_hd3_pct   = 100*mag(i3)/mag(i1)
let ppf_q_hd3_pct   = 100*mag(q3)/mag(q1)
let inbuf_supply_ma = -1000*mean(vsup#branch[0,last])
set hd3 = "$&inbuf_hd3_pct"
set drive = "$&inbuf_drive_vpp"
set hd3i = "$&ppf_i_hd3_pct"
set hd3q = "$&ppf_q_hd3_pct"
set supply = "$&inbuf_supply_ma"

* lowest input
let apos = alow/4
let aneg = -alow/4
alter @vlop[sin] = [ 0.6 $&apos $&flo ]
alter @vlon[sin] = [ 0.6 $&aneg $&flo ]
tran $&step $&tstop $&tstart
linearize drv_p drv_n
let last   = length(time)-2
let wt     = 2*pi*flo*time[0,last]
let drive  = v(drv_p)[0,last]-v(drv_n)[0,last]
let h1     = 2*mean(drive*cos(wt))-j(2*mean(drive*sin(wt)))
let inbuf_drive_low_vpp = 2*mag(h1)

echo "inbuf_hd3_pct = $hd3"
echo "inbuf_drive_vpp = $drive"
echo "inbuf_drive_low_vpp = $&inbuf_drive_low_vpp"
echo "ppf_i_hd3_pct = $hd3i"
echo "ppf_q_hd3_pct = $hd3q"
echo "inbuf_supply_ma = $supply"
.endc
.end
