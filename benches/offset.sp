offset: detector and comparator offset referred to output phase
* ------------------------------------------------------------------------------
* offset.sp  detector and comparator offset referred to output phase
* ------------------------------------------------------------------------------
* Bench quadrature sources stand in for the limiter outputs, with Q leading I
* by 90 + phase degrees. A bisection over phase finds the comparator's trip
* point. Each trial restarts from the operating point, so no decision leaks
* into the next. The comparator takes det_n on its positive input as in the
* front end, so a high decision means the phase lies below the trip point.

.param flo=3.5e9 dvdd=1.2 vdd=1.2
.param phase=0
.param swing=1.0 common=0.85 edge=30p
.option method=gear reltol=1e-4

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
* Quadrature drive behind 50 ohm, one strobe at 14 ns
* ------------------------------------------------------------------------------
.param period={1 / flo}
.param width={0.5 / flo - edge}
.param delay_i={0.5 / flo}
.param delay_q={(0.25 - phase / 360) / flo}
vip    i_p_s 0 pulse({common - swing / 4} {common + swing / 4} {delay_i} {edge} {edge} {width} {period})
vin    i_n_s 0 pulse({common + swing / 4} {common - swing / 4} {delay_i} {edge} {edge} {width} {period})
vqp    q_p_s 0 pulse({common - swing / 4} {common + swing / 4} {delay_q} {edge} {edge} {width} {period})
vqn    q_n_s 0 pulse({common + swing / 4} {common - swing / 4} {delay_q} {edge} {edge} {width} {period})
rip    i_p_s i_p 50
rin    i_n_s i_n 50
rqp    q_p_s q_p 50
rqn    q_n_s q_n 50
vclk   clk_s 0 pulse(0 {dvdd} 14n 200p 200p 9.8n 20n)
rclk   clk_s clk 50

* ------------------------------------------------------------------------------
* Detector, low-pass and comparator
* ------------------------------------------------------------------------------
xbias  ibias vref det_en vbn vbn_det vb_ppf vb50 vb75 avdd 0 bias_gen
xgila  i_p i_n q_p q_n gil_p gil_n vbn_det vref avdd 0 gilbert
xgilb  q_p q_n i_p i_n gil_p gil_n vbn_det vref avdd 0 gilbert
xlpf   gil_p gil_n det_p det_n 0 lpf
xcmp   det_n det_p clk det_en cmp avdd 0 dvdd 0 comparator

* estimated core wiring, as in core_wires.spice
cgilp  gil_p 0 5f
cgiln  gil_n 0 5f
cdetp  det_p 0 3f
cdetn  det_n 0 3f

.control
set num_threads=1
save v(cmp) v(dvdd)
let low = -6
let high = 6
let trial = 0
while trial < 9
  let middle = (low + high) / 2
  alterparam phase = $&middle
  reset
  tran 5p 17n
  let decision = v(cmp)[length(v(cmp)) - 1]
  if decision > 0.5 * v(dvdd)[0]
    let low = middle
  else
    let high = middle
  end
  let trial = trial + 1
end
let offset = (low + high) / 2
if abs(offset) < 5.9
  echo "offset_deg = $&offset"
end
.endc
.end
