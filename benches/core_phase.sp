core_phase: filter I/Q phase of the core at mid code
* ------------------------------------------------------------------------------
* core_phase.sp  filter I/Q phase of the core at mid code
* ------------------------------------------------------------------------------
* Small-signal phase of Q against I at the filter outputs at code 32, with the
* detector held off and the first stage of both limiters as load.

.param flo=3.5e9 vdd=1.2 dvdd=1.2
.csparam frequency={flo}
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, VREF and the filter bias
* ------------------------------------------------------------------------------
vavdd  avdd_s 0 {vdd}
ravdd  avdd_s avdd 0.1
vvref  vref_s 0 1.0
rvref  vref_s vref 50

* VB_PPF is a quarter of VREF, decoupled as in bias_gen
xrbt   vref   vb_ppf 0 rppd w=0.5e-6 l=57.6e-6
xrbb   vb_ppf 0      0 rppd w=0.5e-6 l=19.2e-6
xcb1   vb_ppf 0      cap_cmim w=40e-6 l=40e-6
xcb2   vb_ppf 0      cap_cmim w=40e-6 l=40e-6

* ------------------------------------------------------------------------------
* Filter drive and tune lines
* ------------------------------------------------------------------------------
* The input buffer's loads (about 220 ohm) and its 34 um coupling capacitors
* drive the two filter inputs.
vdrvp  drv_p_s 0 dc 0 ac 0.5
vdrvn  drv_n_s 0 dc 0 ac 0.5 180
rdrvp  drv_p_s drv_p_c 220
rdrvn  drv_n_s drv_n_c 220
xccp   drv_p_c drv_p cap_cmim w=34e-6 l=34e-6
xccn   drv_n_c drv_n cap_cmim w=34e-6 l=34e-6

* Taps 32 and 31 of the tune DAC, behind about 7 kohm: a quarter of the
* string and two tap switches.
vtunei tune_i_s 0 {0.5 + 32 * 0.5 / 63}
vtuneq tune_q_s 0 {0.5 + 31 * 0.5 / 63}
rtunei tune_i_s tune_i 7k
rtuneq tune_q_s tune_q 7k

* ------------------------------------------------------------------------------
* Core with the detector off
* ------------------------------------------------------------------------------
* VBN_DET rests at AVSS after DONE, and the limiter outputs sit at their
* common mode.
rdetb  vbn_det 0 1k
vlim   lim_s 0 0.85
rlip   lim_s i_p 50
rlin   lim_s i_n 50
rlqp   lim_s q_p 50
rlqn   lim_s q_n 50

xcore  drv_p drv_n vb_ppf tune_i tune_q oi_p oi_n oq_p oq_n
+      i_p i_n q_p q_n det_p det_n vbn_det vref avdd 0 core

* ------------------------------------------------------------------------------
* First limiter stage on each filter output pair
* ------------------------------------------------------------------------------
iibias 0 vbn 50u
xdiode vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1

.subckt limiter_input in_p in_n vbn avdd avss
xrdt   avdd vg   avss rppd w=0.5e-6 l=15.04e-6
xrdb   vg   avss avss rppd w=0.5e-6 l=101.42e-6
xcvg   vg   avss cap_cmim w=12e-6 l=12e-6
xc1p   in_p g1p  cap_cmim w=9.5e-6 l=9.5e-6
xc1n   in_n g1n  cap_cmim w=9.5e-6 l=9.5e-6
xrb1p  vg   g1p  avss rppd w=0.5e-6 l=20e-6
xrb1n  vg   g1n  avss rppd w=0.5e-6 l=20e-6
xm1p   d1n  g1p  s1 avss sg13_lv_nmos w=2.7u l=0.13u ng=1
xm1n   d1p  g1n  s1 avss sg13_lv_nmos w=2.7u l=0.13u ng=1
xmt1   s1   vbn  avss avss sg13_lv_nmos w=7u l=1u ng=1
xr1p   avdd d1p  avss rppd w=0.5e-6 l=8.15e-6
xr1n   avdd d1n  avss rppd w=0.5e-6 l=8.15e-6
.ends limiter_input

xlimi  oi_p oi_n vbn avdd 0 limiter_input
xlimq  oq_p oq_n vbn avdd 0 limiter_input

.control
set num_threads=1
ac lin 1 $&frequency $&frequency
let lead = (ph(v(oq_p) - v(oq_n)) - ph(v(oi_p) - v(oi_n))) * 180 / pi
let offset = lead - 90
if offset > 180
  let offset = offset - 360
end
if offset < -180
  let offset = offset + 360
end
let error = abs(offset)
let ratio = abs(v(oq_p) - v(oq_n)) / abs(v(oi_p) - v(oi_n))
let ratio_db = 20 * log10(ratio)
echo "ppf_error_deg = $&error"
echo "ppf_offset_deg = $&offset"
echo "ppf_ratio_db = $&ratio_db"
.endc

.end
