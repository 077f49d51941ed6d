frontend_ripple: filter output phase modulation from AVDD ripple
* ------------------------------------------------------------------------------
* frontend_ripple.sp  lo_inbuf and ppf under AVDD ripple
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/bias_gen.spice
.include ../build/xschem/lo_inbuf.spice
.include ../build/xschem/ppf.spice
.include ../build/xschem/lim_buf.spice
.include phase_load.spice

.param flo=5e9 alo=0.3
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* AVDD carries the square ripple of the ripple deck (30 mVpp, 100 MHz, 1 ns
* edges), started at its mean so that the 68 ns filter of VG begins settled.
vavdd  avdd_s  0  pwl(0 {vdd} 0.5n {vdd + 0.015} 4.5n {vdd + 0.015} 5.5n {vdd - 0.015}
+                     9.5n {vdd - 0.015} 10.5n {vdd + 0.015}) r=0.5n
ravdd  avdd_s  avdd   0.1
vquiet quiet_s 0      {vdd}
rquiet quiet_s quiet  0.1
vvref  vref_s  0      1.0
rvref  vref_s  vref   50
iibias 0       ibias  50u
vdet   det_en  0      0

* ------------------------------------------------------------------------------
* LO behind 2 x 50 ohm
* ------------------------------------------------------------------------------
vlop   lo_p_s  0      sin(0.6 {alo/4}  {flo})
vlon   lo_n_s  0      sin(0.6 {-alo/4} {flo})
rlop   lo_p_s  lo_p   50
rlon   lo_n_s  lo_n   50

* ------------------------------------------------------------------------------
* Bias, buffer and filter at code 32
* ------------------------------------------------------------------------------
xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen
xinbuf lo_p lo_n vbn vg drv_p drv_n avdd 0 lo_inbuf
xppf   drv_p drv_n vb_ppf tune_i tune_q oi_p oi_n oq_p oq_n 0 ppf

* The tune lines are the DAC's taps 32 and 31 behind its output impedance at
* that code (17 and 14 kohm with about 50 fF, AC analysis of tune_dac at tt).
* The transistor DAC would add 278 MOS devices to a bench that needs none of
* its switching.
vtunei tune_i_s 0      {0.5 + 32/126}
rtunei tune_i_s tune_i 17k
vtuneq tune_q_s 0      {0.5 + 31/126}
rtuneq tune_q_s tune_q 14k
cdaci  tune_i  0      50f
cdacq  tune_q  0      50f

* estimated wiring, as in core_wires.spice and afe_wires.spice
cdrvp  drv_p   0      14f
cdrvn  drv_n   0      14f
coip   oi_p    0      4f
coin   oi_n    0      4f
coqp   oq_p    0      4f
coqn   oq_n    0      4f
ctunei tune_i  0      20f
ctuneq tune_q  0      20f

* ------------------------------------------------------------------------------
* Limiters as the filter's load, on a quiet supply of their own
* ------------------------------------------------------------------------------
xlimi  oi_p oi_n vbn vg i_p i_n quiet 0 lim_buf
xlimq  oq_p oq_n vbn vg q_p q_n quiet 0 lim_buf

vsw    vsw_s   0      0.6
rsw    vsw_s   vsw    0.1
xlip   i_p vsw phase_load
xlin   i_n vsw phase_load
xlqp   q_p vsw phase_load
xlqn   q_n vsw phase_load

.control
set num_threads=1
save oi_p oi_n oq_p oq_n drv_p drv_n
tran 2p 70n 0 2p
let i_p = v(oi_p)
let i_n = v(oi_n)
let q_p = v(oq_p)
let q_n = v(oq_n)
let drv_p = v(drv_p)
let drv_n = v(drv_n)
set wr_singlescale
set wr_vecnames
wrdata frontend_ripple.txt i_p i_n q_p q_n drv_p drv_n
.endc
.end
