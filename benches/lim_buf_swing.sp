lim_buf_swing: limiter output swing behind lo_inbuf and ppf
* ------------------------------------------------------------------------------
* lim_buf_swing.sp  limiter swing through the real signal path
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/lo_inbuf.spice
.include ../build/xschem/ppf.spice
.include ../build/xschem/lim_buf.spice
.include ../build/xschem/gilbert.spice
.include ../build/xschem/lpf.spice
.include phase_load.spice

.param flo=5e9 alo=0.3
.csparam flo={flo}

* supplies and bias
vsup   avdd_s  0      {vdd}
rsup   avdd_s  avdd   0.1
vref   vref_s  0      1.0
rref   vref_s  vref   50
iibias 0       ibias  50u
vdet   det_en  0      {vdd}
xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen
vtune  tune    0      0.75
vsw    vsw_s   0      0.6
rsw    vsw_s   vsw    0.1

* LO, 2 x 50 ohm
vlop   lop_s   0      dc 0.6 sin(0.6 {alo/4}  {flo})
vlon   lon_s   0      dc 0.6 sin(0.6 {-alo/4} {flo})
rlop   lop_s   lo_p   50
rlon   lon_s   lo_n   50

* signal path
xinbuf lo_p lo_n vbn vg drv_p drv_n avdd 0 lo_inbuf
xppf   drv_p drv_n vb_ppf tune tune oi_p oi_n oq_p oq_n 0 ppf
xlimi  oi_p oi_n vbn vg i_p i_n avdd 0 lim_buf
xlimq  oq_p oq_n vbn vg q_p q_n avdd 0 lim_buf

* switch gates and wiring per phase
xlip   i_p vsw phase_load
xlin   i_n vsw phase_load
xlqp   q_p vsw phase_load
xlqn   q_n vsw phase_load

* detector, on as during the search, with the low-pass behind it
xgila  i_p i_n q_p q_n gil_p gil_n vbn_det vref avdd 0 gilbert
xgilb  q_p q_n i_p i_n gil_p gil_n vbn_det vref avdd 0 gilbert
xlpf   gil_p gil_n lpf_p lpf_n 0 lpf

.control
set num_threads=1
option method=gear reltol=1e-4
save i_p i_n q_p q_n

let period = 1/flo
let tstop  = 30*period
let tstart = 20*period
let step   = period/200
tran $&step $&tstop $&tstart
linearize i_p i_n q_p q_n

* fundamentals over ten periods
let last = length(time)-2
let wt   = 2*pi*flo*time[0,last]
let vi   = v(i_p)[0,last]-v(i_n)[0,last]
let vq   = v(q_p)[0,last]-v(q_n)[0,last]
let hi   = 2*mean(vi*cos(wt))-j(2*mean(vi*sin(wt)))
let hq   = 2*mean(vq*cos(wt))-j(2*mean(vq*sin(wt)))

let lim_swing_i_vpp    = maximum(vi)-minimum(vi)
let lim_swing_q_vpp    = maximum(vq)-minimum(vq)
let lim_swing_min_vpp  = min(lim_swing_i_vpp, lim_swing_q_vpp)
let path_imbalance_db  = abs(20*log10(mag(hq)/mag(hi)))
let path_quad_err_deg  = 180/pi*cph(hq/hi)-90
echo "lim_swing_min_vpp = $&lim_swing_min_vpp"
echo "lim_swing_i_vpp = $&lim_swing_i_vpp"
echo "lim_swing_q_vpp = $&lim_swing_q_vpp"
echo "path_imbalance_db = $&path_imbalance_db"
echo "path_quad_err_deg = $&path_quad_err_deg"
.endc
.end
