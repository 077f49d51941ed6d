lim_buf_ripple: limiter phase modulation from AVDD ripple
* ------------------------------------------------------------------------------
* lim_buf_ripple.sp  two limiters under AVDD ripple, fed by quiet quadrature
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/lim_buf.spice
.include ../build/xschem/gilbert.spice
.include ../build/xschem/lpf.spice
.include phase_load.spice

* Filter outputs at 5 GHz and 0.3 Vpp of LO, differential peak to peak
* (frontend_ripple deck at tt and slow: I about 0.1 V, Q 0.14 to 0.17 V)
.param flo=5e9 ai=0.095 aq=0.15
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* AVDD carries the square ripple of the ripple deck (30 mVpp, 100 MHz, 1 ns
* edges), started at its mean so that the 68 ns filter of VG begins settled.
vavdd  avdd_s  0  pwl(0 {vdd} 0.5n {vdd + 0.015} 4.5n {vdd + 0.015} 5.5n {vdd - 0.015}
+                     9.5n {vdd - 0.015} 10.5n {vdd + 0.015}) r=0.5n
ravdd  avdd_s  avdd   0.1
vvref  vref_s  0      1.0
rvref  vref_s  vref   50
iibias 0       ibias  50u
vdet   det_en  0      0
xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen

* ------------------------------------------------------------------------------
* Quadrature EMFs at the filter's 0.25 V behind its output resistance
* ------------------------------------------------------------------------------
vip    ip_s    0      sin(0.25 {ai/4}  {flo} 0 0 0)
vin    in_s    0      sin(0.25 {-ai/4} {flo} 0 0 0)
vqp    qp_s    0      sin(0.25 {aq/4}  {flo} 0 0 90)
vqn    qn_s    0      sin(0.25 {-aq/4} {flo} 0 0 90)
rip    ip_s    oi_p   250
rin    in_s    oi_n   250
rqp    qp_s    oq_p   250
rqn    qn_s    oq_n   250

xlimi  oi_p oi_n vbn vg i_p i_n avdd 0 lim_buf
xlimq  oq_p oq_n vbn vg q_p q_n avdd 0 lim_buf

* ------------------------------------------------------------------------------
* Mixer switches, wiring and the detector, which is off after DONE
* ------------------------------------------------------------------------------
vsw    vsw_s   0      0.6
rsw    vsw_s   vsw    0.1
xlip   i_p vsw phase_load
xlin   i_n vsw phase_load
xlqp   q_p vsw phase_load
xlqn   q_n vsw phase_load
xgila  i_p i_n q_p q_n gil_p gil_n vbn_det vref avdd 0 gilbert
xgilb  q_p q_n i_p i_n gil_p gil_n vbn_det vref avdd 0 gilbert
xlpf   gil_p gil_n lpf_p lpf_n 0 lpf

.control
set num_threads=1
save i_p i_n q_p q_n
tran 2p 70n 0 2p
let i_p = v(i_p)
let i_n = v(i_n)
let q_p = v(q_p)
let q_n = v(q_n)
set wr_singlescale
set wr_vecnames
wrdata lim_buf_ripple.txt i_p i_n q_p q_n
.endc
.end
