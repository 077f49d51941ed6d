cml_tails: least drain voltage of every CML tail over the swing
* ------------------------------------------------------------------------------
* cml_tails.sp  tail drain voltages of the signal path and the detector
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

.param flo=5e9 alo=0.6
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, references and LO
* ------------------------------------------------------------------------------
vavdd  avdd_s  0      {vdd}
ravdd  avdd_s  avdd   0.1
vdet   det_en_s 0     {dvdd}
rdet   det_en_s det_en 50
vvref  vref_s  0      1.0
rvref  vref_s  vref   50
iibias 0       ibias  50u
vlop   lo_p_s  0      sin(0.6 {alo/4}  {flo})
vlon   lo_n_s  0      sin(0.6 {-alo/4} {flo})
rlop   lo_p_s  lo_p   50
rlon   lo_n_s  lo_n   50

* ------------------------------------------------------------------------------
* Signal path with the detector on, as during the search
* ------------------------------------------------------------------------------
xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen
xinbuf lo_p lo_n vbn vg drv_p drv_n avdd 0 lo_inbuf
xppf   drv_p drv_n vb_ppf tune_i tune_q oi_p oi_n oq_p oq_n 0 ppf
xlimi  oi_p oi_n vbn vg i_p i_n avdd 0 lim_buf
xlimq  oq_p oq_n vbn vg q_p q_n avdd 0 lim_buf
xgila  i_p i_n q_p q_n gil_p gil_n vbn_det vref avdd 0 gilbert
xgilb  q_p q_n i_p i_n gil_p gil_n vbn_det vref avdd 0 gilbert

* tune lines at code 32 behind the DAC's output impedance, as in frontend_ripple
vtunei tune_i_s 0      {0.5 + 32/126}
rtunei tune_i_s tune_i 17k
vtuneq tune_q_s 0      {0.5 + 31/126}
rtuneq tune_q_s tune_q 14k
cdaci  tune_i  0      70f
cdacq  tune_q  0      70f

* the low-pass behind the detector, and the mixer switches
xlpf   gil_p gil_n lpf_p lpf_n 0 lpf
vsw    vsw_s   0      0.6
rsw    vsw_s   vsw    0.1
xlip   i_p vsw phase_load
xlin   i_n vsw phase_load
xlqp   q_p vsw phase_load
xlqn   q_n vsw phase_load

.control
set num_threads=1
save xinbuf.sp xinbuf.sn xgila.tail xgilb.tail
+ xlimi.s1 xlimi.s2 xlimi.s3 xlimi.s4 xlimi.s5 xlimi.s6 xlimi.s7 xlimi.s8 xlimi.s9
+ xlimq.s1 xlimq.s2 xlimq.s3 xlimq.s4 xlimq.s5 xlimq.s6 xlimq.s7 xlimq.s8 xlimq.s9
tran 2p 20n 0 2p

* least value over the last 5 ns, after the couplings have settled
let window = time ge 15n
let inbuf_tail_v = 10
let lim_tail_v = 10
let det_tail_v = 10
foreach node xinbuf.sp xinbuf.sn
  let low = vecmin(v($node) + 10 * (1 - window))
  let inbuf_tail_v = min(inbuf_tail_v, low)
end
foreach node xlimi.s1 xlimi.s2 xlimi.s3 xlimi.s4 xlimi.s5 xlimi.s6 xlimi.s7 xlimi.s8 xlimi.s9 xlimq.s1 xlimq.s2 xlimq.s3 xlimq.s4 xlimq.s5 xlimq.s6 xlimq.s7 xlimq.s8 xlimq.s9
  let low = vecmin(v($node) + 10 * (1 - window))
  let lim_tail_v = min(lim_tail_v, low)
end
foreach node xgila.tail xgilb.tail
  let low = vecmin(v($node) + 10 * (1 - window))
  let det_tail_v = min(det_tail_v, low)
end
let tail_drain_v = min(inbuf_tail_v, lim_tail_v)
echo "tail_drain_v = $&tail_drain_v"
echo "inbuf_tail_v = $&inbuf_tail_v"
echo "lim_tail_v = $&lim_tail_v"
echo "det_tail_v = $&det_tail_v"
.endc
.end
