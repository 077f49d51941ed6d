lim_buf_imbalance: two limiters, inputs 6.5 dB apart
* ------------------------------------------------------------------------------
* lim_buf_imbalance.sp  imbalance compression and AM-to-PM of lim_buf
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/lim_buf.spice

.param flo=5e9 aweak=0.140 astrong={aweak*pow(10, 6.5/20)}
.csparam flo={flo}

* supplies and bias
vsupw  avddw_s 0      {vdd}
rsupw  avddw_s avddw  0.1
vsups  avdds_s 0      {vdd}
rsups  avdds_s avdds  0.1
vref   vref_s  0      1.0
rref   vref_s  vref   50
iibias 0       ibias  50u
vdet   det_en  0      0
xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdds 0 bias_gen
vsw    vsw_s   0      0.6
rsw    vsw_s   vsw    0.1

* filter outputs, about 250 ohm at 5 GHz
* Each pair is an EMF at the filter's 0.25 V common mode behind the filter's output impedance.
vwp    wp_s    0      dc 0.25 sin(0.25 {aweak/4}    {flo})
vwn    wn_s    0      dc 0.25 sin(0.25 {-aweak/4}   {flo})
vsp    sp_s    0      dc 0.25 sin(0.25 {astrong/4}  {flo})
vsn    sn_s    0      dc 0.25 sin(0.25 {-astrong/4} {flo})
rwp    wp_s    wp     250
rwn    wn_s    wn     250
rsp    sp_s    sp     250
rsn    sn_s    sn     250

xweak   wp wn vbn vg wop won avddw 0 lim_buf
xstrong sp sn vbn vg sop son avdds 0 lim_buf

* switch gates, wiring and detector per phase
.subckt phase_load g vsw
xsw1   ds g ds 0 sg13_lv_nmos w=10u l=0.13u ng=1
xsw2   ds g ds 0 sg13_lv_nmos w=10u l=0.13u ng=1
rds    ds vsw   25
cwire  g  0     20f
cdet   g  0     30f
.ends
xlwp   wop vsw phase_load
xlwn   won vsw phase_load
xlsp   sop vsw phase_load
xlsn   son vsw phase_load

.control
set num_threads=1
option method=gear reltol=1e-4
save wop won sop son vsupw#branch

let period = 1/flo
let tstop  = 30*period
let tstart = 20*period
let step   = period/200
tran $&step $&tstop $&tstart
linearize wop won sop son vsupw#branch

* fundamentals over ten periods
let last = length(time)-2
let wt   = 2*pi*flo*time[0,last]
let vw   = v(wop)[0,last]-v(won)[0,last]
let vs   = v(sop)[0,last]-v(son)[0,last]
let hw   = 2*mean(vw*cos(wt))-j(2*mean(vw*sin(wt)))
let hs   = 2*mean(vs*cos(wt))-j(2*mean(vs*sin(wt)))

let lim_imbalance_db = abs(20*log10(mag(hs)/mag(hw)))
let lim_am_pm_deg    = abs(180/pi*cph(hs/hw))
let lim_swing_vpp    = min(maximum(vw)-minimum(vw), maximum(vs)-minimum(vs))
let lim_supply_ma    = -1000*mean(vsupw#branch[0,last])
let lim_out_cm       = mean(v(wop)[0,last]+v(won)[0,last])/2
echo "lim_imbalance_db = $&lim_imbalance_db"
echo "lim_am_pm_deg = $&lim_am_pm_deg"
echo "lim_swing_vpp = $&lim_swing_vpp"
echo "lim_supply_ma = $&lim_supply_ma"
echo "lim_out_cm = $&lim_out_cm"
.endc
.end
