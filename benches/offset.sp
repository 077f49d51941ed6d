offset: detector and comparator offset referred to output phase
* ------------------------------------------------------------------------------
* offset.sp  detector and comparator offset referred to output phase
* ------------------------------------------------------------------------------
* Bench quadrature sines stand in for the filter outputs and drive the two
* limiters, which carry the mixer load and the detector, with Q leading I by
* 90 + phase degrees. A bisection over phase finds the comparator's trip
* point, and the offset is the output phase there, so limiter mismatch does
* not count as detector offset. Each trial restarts from the operating point, so no decision leaks
* into the next. The comparator takes det_n on its positive input as in the
* front end, so a high decision means the phase lies below the trip point.

.param flo=3.5e9 alo=0.3 dvdd=1.2 vdd=1.2
.param phase=0

* Differential amplitude at each filter output pair per volt of LO EMF: the
* input buffer's gain of 0.745 (inbuf_harmonics deck, tt) over the square root
* of 2 that the filter loses on each path at its centre.
.param filter_gain=0.53
.param drive={alo * filter_gain / 4}
.option method=gear reltol=1e-4

* The Gilbert pair and the low-pass are drawn inside the core, so this block
* bench takes their schematics.
.include $ROOT/build/xschem/gilbert.spice
.include $ROOT/build/xschem/lpf.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd  avdd_s 0 {vdd}
ravdd  avdd_s avdd 0.1
vdvdd  dvdd_s 0 {dvdd}
rdvdd  dvdd_s dvdd 0.1
vvref  vref_s 0 1.0
rvref  vref_s vref 50
iibias 0 ibias 50u
vdet   det_en_s 0 {dvdd}
rdet   det_en_s det_en 50

* ------------------------------------------------------------------------------
* Quadrature drive behind the filter's output resistance, one strobe at 10 ns
* ------------------------------------------------------------------------------
vip    i_p_s 0 sin(0.25 {drive} {flo} 0 0 0)
vin    i_n_s 0 sin(0.25 {-drive} {flo} 0 0 0)
vqp    q_p_s 0 sin(0.25 {drive} {flo} 0 0 {90 + phase})
vqn    q_n_s 0 sin(0.25 {-drive} {flo} 0 0 {90 + phase})
rip    i_p_s oi_p 250
rin    i_n_s oi_n 250
rqp    q_p_s oq_p 250
rqn    q_n_s oq_n 250
vclk   clk_s 0 pulse(0 {dvdd} 10n 200p 200p 9.8n 20n)
rclk   clk_s clk 50

* ------------------------------------------------------------------------------
* Limiters, detector, low-pass and comparator
* ------------------------------------------------------------------------------
xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen
xlimi  oi_p oi_n vbn vg i_p i_n avdd 0 lim_buf
xlimq  oq_p oq_n vbn vg q_p q_n avdd 0 lim_buf
xgila  i_p i_n q_p q_n gil_p gil_n vbn_det vref avdd 0 gilbert
xgilb  q_p q_n i_p i_n gil_p gil_n vbn_det vref avdd 0 gilbert
xlpf   gil_p gil_n det_p det_n 0 lpf
xcmp   det_n det_p clk det_en cmp avdd 0 dvdd 0 comparator

* estimated wiring, as in core_wires.spice and afe_wires.spice
cgilp  gil_p 0 5f
cgiln  gil_n 0 5f
cdetp  det_p 0 3f
cdetn  det_n 0 3f
cip    i_p 0 15f
cin    i_n 0 15f
cqp    q_p 0 15f
cqn    q_n 0 15f

* mixer switch load
vsw    sw_s 0 0.6
rsw    sw_s sw 25
xlip1  sw i_p sw 0 sg13_lv_nmos w=10u l=0.13u
xlip2  sw i_p sw 0 sg13_lv_nmos w=10u l=0.13u
xlin1  sw i_n sw 0 sg13_lv_nmos w=10u l=0.13u
xlin2  sw i_n sw 0 sg13_lv_nmos w=10u l=0.13u
xlqp1  sw q_p sw 0 sg13_lv_nmos w=10u l=0.13u
xlqp2  sw q_p sw 0 sg13_lv_nmos w=10u l=0.13u
xlqn1  sw q_n sw 0 sg13_lv_nmos w=10u l=0.13u
xlqn2  sw q_n sw 0 sg13_lv_nmos w=10u l=0.13u
cwip   i_p 0 20f
cwin   i_n 0 20f
cwqp   q_p 0 20f
cwqn   q_n 0 20f

.control
set num_threads=1
save v(cmp) v(dvdd) v(i_p) v(i_n) v(q_p) v(q_n)

* Search state lives in the const plot, because every tran opens a new plot
let low = -3
let high = 3
let middle = 0
let trial = 0
while const.trial < 6
  let const.middle = (const.low + const.high) / 2
  alterparam phase = $&const.middle
  reset
  tran 4p 12n
  let decision = v(cmp)[length(v(cmp)) - 1]
  if decision > 0.5 * v(dvdd)[0]
    let const.low = const.middle
  else
    let const.high = const.middle
  end
  let const.trial = const.trial + 1
end

* output phase at the trip point, from the zero crossings of the outputs
let const.middle = (const.low + const.high) / 2
alterparam phase = $&const.middle
reset
tran 4p 12n
let out_i = v(i_p) - v(i_n)
let out_q = v(q_p) - v(q_n)
meas tran rise_i when out_i=0 rise=1 td=10n
meas tran next_i when out_i=0 rise=2 td=10n
meas tran rise_q when out_q=0 rise=1 td=$&rise_i
let offset = (next_i - rise_q) / (next_i - rise_i) * 360 - 90
echo "search: trip at source phase $&const.middle"
if abs(const.middle) < 2.95
  echo "offset_deg = $&offset"
end
.endc
.end
