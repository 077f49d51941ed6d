* detector_block: Gilbert pair, low-pass and comparator against output phase

*-------------------------------------------------------------------------------
* detector_block.sp    detector gain, offset, ripple, settling and kickback
*-------------------------------------------------------------------------------

* Typical corner as written. For slow, use mos_ss, res_wcs, cap_wcs, -40 C
* and 1.08 V. signoff replaces these lines.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/gilbert.spice
.include ../build/xschem/lpf.spice
.include ../build/xschem/comparator.spice
.param vdd=1.2 dvdd=1.2
.option method=gear reltol=1e-4

*-------------------------------------------------------------------------------
* Supplies, reference and detector bias
*-------------------------------------------------------------------------------
vavdd  avdd_src 0        {vdd}
ravdd  avdd_src avdd     0.1
vref   vref_src 0        1.0
rref   vref_src vref     50
ibias  0        vbn_det  50u
xdiode vbn_det  vbn_det  0 0 sg13_lv_nmos w=2u l=1u ng=1

*-------------------------------------------------------------------------------
* Quadrature sources like the limiter outputs
*-------------------------------------------------------------------------------
* Q leads I by 90 + delta degrees. delta is the sum of a static part and a step
* part, both in degrees. tanh(3 sin) gives about 30 ps edges at 3.5 GHz.
vfreq  freq  0 3.5e9
vdelta delta 0 0
vstep  step  0 0

bip ip_src 0 v = 0.85 + 0.25*tanh(3*sin(2*pi*v(freq)*time))/tanh(3)
bin in_src 0 v = 0.85 - 0.25*tanh(3*sin(2*pi*v(freq)*time))/tanh(3)
bqp qp_src 0 v = 0.85 + 0.25*tanh(3*sin(2*pi*v(freq)*time + (90 + v(delta) + v(step))*pi/180))/tanh(3)
bqn qn_src 0 v = 0.85 - 0.25*tanh(3*sin(2*pi*v(freq)*time + (90 + v(delta) + v(step))*pi/180))/tanh(3)
rip    ip_src i_p 50
rin    in_src i_n 50
rqp    qp_src q_p 50
rqn    qn_src q_n 50

*-------------------------------------------------------------------------------
* Detector, low-pass and comparator
*-------------------------------------------------------------------------------
xgila  i_p i_n q_p q_n gil_p gil_n vbn_det vref avdd 0 gilbert
xgilb  q_p q_n i_p i_n gil_p gil_n vbn_det vref avdd 0 gilbert
xlpf   gil_p gil_n det_p det_n 0 lpf

* The comparator stays in reset until the kickback run switches its clock on
* (50 MHz, 200 ps edges, behind 50 ohm, strobes at 20, 40 and 60 ns).
vdvdd  dvdd_src 0        {dvdd}
rdvdd  dvdd_src dvdd     0.1
vdeten det_en   0        {dvdd}
vclkon clkon    0        0
vclkp  clkp     0        pulse(0 1 20n 200p 200p 9.8n 20n)
bclk   clk_src  0        v = {dvdd} * v(clkon) * v(clkp)
rclk   clk_src  clk      50
xcmp   det_n det_p clk det_en cmp avdd 0 dvdd 0 comparator

.control
set num_threads=1
save v(det_p) v(det_n) i(vavdd)
let ok     = 1
let gain   = 0
let offset = 0
let ripple = 0
let common = 0
let supply = 0
let settle = 0
let kick = 0
let kick_peak = 0
let kick_decay = 0
let level  = vector(3)
let angle  = vector(3)
let angle[0] = 2.5
let angle[1] = -2.5
let angle[2] = 0

* ---- static phase at 3.5 GHz ---------------------------------------------------
let flo    = 3.5e9
let period = 1/flo
let tstep  = period/20
let tstop  = 20n
let tfrom  = tstop - 14*period
let n = 0
while n < 3
  alter vdelta dc = angle[n]
  tran $&tstep $&tstop 0 $&tstep
  if time[length(time)-1] < tstop*0.999
    let const.ok = 0
  end
  meas tran high_now avg v(det_p) from=$&tfrom to=$&tstop
  meas tran low_now avg v(det_n) from=$&tfrom to=$&tstop
  meas tran supply_now avg i(vavdd) from=$&tfrom to=$&tstop
  let const.level[n] = high_now - low_now
  let const.common = (high_now + low_now)/2
  let const.supply = -supply_now*1000
  let n = n + 1
end
let const.gain = (level[0] - level[1])/5*1000
let const.offset = level[2]*1000

* ---- ripple at 2.4 GHz ---------------------------------------------------------
let flo    = 2.4e9
let period = 1/flo
let tstep  = period/20
let tfrom  = tstop - 12*period
alter vfreq dc = 2.4e9
alter vdelta dc = 0
tran $&tstep $&tstop 0 $&tstep
if time[length(time)-1] < tstop*0.999
  let const.ok = 0
end
let vd = v(det_p) - v(det_n)
meas tran ripple_now pp vd from=$&tfrom to=$&tstop
let const.ripple = ripple_now*1000

* ---- phase step of 8 degrees at 3.5 GHz ----------------------------------------
* Sampling at whole LO periods after the step puts the 2 f_LO ripple at one
* phase, so it cancels against the final sample.
let flo    = 3.5e9
let period = 1/flo
let tstep  = period/20
let tstop  = 35n
alter vfreq dc = 3.5e9
alter vdelta dc = 8
alter vstep pwl = [ 0 0 15n 0 15.05n -8 ]
tran $&tstep $&tstop 0 $&tstep
if time[length(time)-1] < tstop*0.999
  let const.ok = 0
end
linearize v(det_p) v(det_n)
let vd      = v(det_p) - v(det_n)
let first   = floor(15n/tstep + 0.5)
let count   = floor((tstop - 15n)/period) - 1
let final   = vd[first + 20*count]
let before  = vd[first]
let band    = abs(final - before)/64
let k = 0
while k < count
  if abs(vd[first + 20*k] - final) > band
    let const.settle = (k + 1)*period*1e9
  end
  let k = k + 1
end

* ---- comparator kickback at 3.5 GHz ------------------------------------------
* The same static phase with the clock off and on. The difference is what the
* comparator's reset and strobe edges leave on the low-pass output: its value
* just before the strobe at 60 ns is the fixed decision error, and the decay
* is the time from the reset edge at 50 ns until it stays below 0.03 mV.
alter vstep pwl = [ 0 0 1 0 ]
alter vdelta dc = 0.3
let tstop  = 61n
tran $&tstep $&tstop 0 $&tstep
if time[length(time)-1] < tstop*0.999
  let const.ok = 0
end
linearize v(det_p) v(det_n)
let unclocked = v(det_p) - v(det_n)
set reference = "$curplot"
alter vclkon dc = 1
tran $&tstep $&tstop 0 $&tstep
if time[length(time)-1] < tstop*0.999
  let const.ok = 0
end
linearize v(det_p) v(det_n)
let difference = v(det_p) - v(det_n) - {$reference}.unclocked
let strobe = floor(59.95n/tstep + 0.5)
let const.kick = abs(difference[strobe])*1000
let k = floor(50n/tstep + 0.5)
while k < strobe
  if abs(difference[k]) > const.kick_peak/1000
    let const.kick_peak = abs(difference[k])*1000
  end
  if abs(difference[k]) > 0.03m
    let const.kick_decay = (k + 1)*tstep*1e9 - 50
  end
  let k = k + 1
end

if ok
  echo "det_gain_mv_per_deg = $&gain"
  echo "det_offset_mv = $&offset"
  echo "det_ripple_mv = $&ripple"
  echo "det_cm_v = $&common"
  echo "det_settle_ns = $&settle"
  echo "det_supply_ma = $&supply"
  echo "det_kick_mv = $&kick"
  echo "det_kick_peak_mv = $&kick_peak"
  echo "det_kick_decay_ns = $&kick_decay"
end
.endc

.end
