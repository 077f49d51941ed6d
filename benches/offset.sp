offset: detector and comparator offset referred to output phase
* ------------------------------------------------------------------------------
* offset.sp  detector and comparator offset referred to output phase
* ------------------------------------------------------------------------------
* Bench quadrature sines stand in for the filter outputs and drive the two
* limiters, which carry the mixer load and the detector, with Q leading I by
* 90 + phase degrees. A search over phase finds the comparator's trip point,
* and the post script refers it to the phase of the output fundamentals, so
* limiter mismatch that only shifts the outputs does not count as offset.
* Each trial restarts from the operating point, so no decision leaks into the
* next. The comparator takes det_n on its positive input as in the front end,
* so a high decision means the phase lies below the trip point.

.param flo=3.5e9 alo=0.3 dvdd=1.2 vdd=1.2
.param phase=0

* Differential amplitude at each filter output pair per volt of LO EMF: the
* input buffer's gain of 0.745 (inbuf_harmonics deck, tt) over the square root
* of 2 that the filter loses on each path at its centre.
.param filter_gain=0.53
.param drive={alo * filter_gain / 4}
* Trapezoidal steps of 8 ps, as in benches/solver.spice at 3.5 GHz (make accuracy)
.option method=trap reltol=1e-3 klu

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
save v(cmp) v(dvdd) v(xcmp.q) v(xcmp.qb) v(i_p) v(i_n) v(q_p) v(q_n) v(det_p) v(det_n)

* Search state lives in the const plot, because every tran opens a new plot.
* The trial phase steps out from 0 by 1, 2, 4, 8 and 16 degrees until the
* decision flips, then bisects down to 1/16 degree. The comparator input over
* the 2 ns before the strobe is kept at each end of the bracket, and the first
* two trials give the detector gain, so that the offset can be split.
let angle = 0
let level_below = 0
let level_above = 0
let level_first = 0
let gain = 0
let below = 0
let above = 0
let has_below = 0
let has_above = 0
let limit = 16
let resolution = 0.0625
let undecided = 0
let trials = 0
let searching = 1
while const.searching
  alterparam phase = $&const.angle
  reset
  tran 8p 13n 0 8p
  let last = length(time) - 1
  let supply = v(dvdd)[0]
  let split = abs(v(xcmp.q)[last] - v(xcmp.qb)[last])
  let level = v(cmp)[last]
  meas tran input_n avg v(det_n) from=8n to=10n
  meas tran input_p avg v(det_p) from=8n to=10n
  let input = input_n - input_p
  let decided = 1
  if split lt 0.5 * supply
    let decided = 0
  end
  if level gt 0.2 * supply
    if level lt 0.8 * supply
      let decided = 0
    end
  end
  let const.trials = const.trials + 1
  if const.trials eq 1
    let const.level_first = input
  end
  if const.trials eq 2
    let const.gain = (input - const.level_first) / const.angle
  end

  if decided
    if level gt 0.5 * supply
      let const.below = const.angle
      let const.has_below = 1
      let const.level_below = input
    else
      let const.above = const.angle
      let const.has_above = 1
      let const.level_above = input
    end

    if const.has_below * const.has_above
      if const.above - const.below le const.resolution
        let const.searching = 0
      else
        let const.angle = (const.below + const.above) / 2
      end
    else
      if abs(const.angle) ge const.limit
        let const.searching = 0
      else
        if const.angle eq 0
          let const.angle = const.has_below - const.has_above
        else
          let const.angle = 2 * const.angle
        end
      end
    end
  else
    * Still undecided 2.8 ns after the strobe. Inside a bracket this is the
    * metastable point, so the trip lies at this trial; outside it the
    * comparator has failed.
    if const.has_below * const.has_above
      let const.below = const.angle
      let const.above = const.angle
      let const.level_below = input
      let const.level_above = input
    else
      let const.undecided = const.undecided + 1
    end
    let const.searching = 0
  end
end

* Last trial's outputs with the search result as constant columns. The column
* names differ from those of the const plot, because wrdata takes a const
* vector of the same name in place of the new one.
let i_p = v(i_p)
let i_n = v(i_n)
let q_p = v(q_p)
let q_n = v(q_n)
let angle_deg = 0 * time + const.angle
let below_deg = 0 * time + const.below
let above_deg = 0 * time + const.above
let bracketed = 0 * time + const.has_below * const.has_above
let undecided_trials = 0 * time + const.undecided
let trial_count = 0 * time + const.trials
let gain_v_per_deg = 0 * time + const.gain
let input_v = 0 * time + (const.level_below + const.level_above) / 2
set wr_singlescale
set wr_vecnames
wrdata offset.txt i_p i_n q_p q_n angle_deg below_deg above_deg bracketed
+ undecided_trials trial_count gain_v_per_deg input_v
.endc
.end
