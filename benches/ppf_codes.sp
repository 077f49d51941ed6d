ppf_codes: filter phase against every trim code
* ------------------------------------------------------------------------------
* ppf_codes.sp  filter phase against every trim code
* ------------------------------------------------------------------------------
* Small-signal phase of Q against I at 2.4 and 5.0 GHz (3.7 GHz unused) for codes 0 to 63, with
* ideal tap voltages. The full-drive transient sweep stays a listed gap.

.param flo=3.5e9 dvdd=1.2
.param load=40f

* drive behind 50 ohm, undriven inputs on 0.25 V
vbias  vb_ppf 0 0.25
vdrvp  drv_p_s vb_ppf dc 0 ac 0.5
vdrvn  drv_n_s vb_ppf dc 0 ac -0.5
rdrvp  drv_p_s drv_p 50
rdrvn  drv_n_s drv_n 50

* tap voltages of code k
vtunei tune_i 0 0.75
vtuneq tune_q 0 0.75

xdut   drv_p drv_n vb_ppf tune_i tune_q oi_p oi_n oq_p oq_n 0 ppf

* limiter inputs as load
cloip  oi_p 0 {load}
cloin  oi_n 0 {load}
cloqp  oq_p 0 {load}
cloqn  oq_n 0 {load}

.control
set num_threads=1
let phase = unitvec(128)
let code = 0
echo "code phase_2g4 phase_5g0" > ppf_phase.txt
while code < 64
  alter vtunei dc = 0.5 + code * 0.5 / 63
  alter vtuneq dc = 0.5 + (63 - code) * 0.5 / 63
  ac lin 3 2.4e9 5.0e9
  let qerr = (cph(v(oq_p) - v(oq_n)) - cph(v(oi_p) - v(oi_n))) * 180 / pi - 90
  let p0 = qerr[0]
  let p1 = qerr[2]
  let const.phase[code] = p0
  let const.phase[64 + code] = p1
  echo "$&code $&p0 $&p1" >> ppf_phase.txt
  let code = code + 1
end

* span, largest step and reversals over both frequencies
let span = 1e3
let step = 0
let reversals = 0
let band = 0
while band < 2
  let first = phase[64 * band]
  let last = phase[64 * band + 63]
  let reach = first
  if -last < reach
    let reach = -last
  end
  if reach < span
    let span = reach
  end
  let code = 0
  while code < 63
    let delta = phase[64 * band + code + 1] - phase[64 * band + code]
    if abs(delta) > step
      let step = abs(delta)
    end
    if delta > 0
      let reversals = reversals + 1
    end
    let code = code + 1
  end
  let band = band + 1
end
echo "ppf_span_deg = $&span"
echo "ppf_step_deg = $&step"
echo "ppf_reversals = $&reversals"
.endc
.end
