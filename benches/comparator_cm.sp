* comparator_cm: decision time and errors over input common mode

*-------------------------------------------------------------------------------
* comparator_cm.sp    decision time and errors over common mode
*-------------------------------------------------------------------------------

* Typical corner as written. For slow, use mos_ss, res_wcs, cap_wcs, -40 C
* and 1.08 V on both supplies. signoff replaces these lines.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/comparator.spice
.param vdd=1.2 dvdd=1.2
.csparam dvdd={dvdd}
.option method=gear reltol=1e-4

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
vavdd avdd_src 0    {vdd}
ravdd avdd_src avdd 0.1
vdvdd dvdd_src 0    {dvdd}
rdvdd dvdd_src dvdd 0.1

*-------------------------------------------------------------------------------
* Clock and enable
*-------------------------------------------------------------------------------
* Rising edges at 5 ns plus whole periods. DET_EN falls at 160 ns to check
* that strobing and supply current stop.
vclk  clk_src 0   pulse(0 {dvdd} 5n 200p 200p 9.8n 20n)
rclk  clk_src clk 50
ven   en_src  0   pwl(0 {dvdd} 160n {dvdd} 160.2n 0)
ren   en_src  det_en 50

*-------------------------------------------------------------------------------
* Inputs like the low-pass output
*-------------------------------------------------------------------------------
* The differential input changes sign on falling clock edges, 0.5 mV each way,
* in the order + - + - + + - -. Each side sits behind the last two low-pass sections.
.param od=0.25m
vcm   cm      0   0.65
vdp   inp_src cm  pwl(0 {od} 15n {od} 15.1n {-od} 35n {-od} 35.1n {od} 55n {od} 55.1n {-od}
+                 75n {-od} 75.1n {od} 115n {od} 115.1n {-od})
vdn   cm  inn_src pwl(0 {od} 15n {od} 15.1n {-od} 35n {-od} 35.1n {od} 55n {od} 55.1n {-od}
+                 75n {-od} 75.1n {od} 115n {od} 115.1n {-od})
rmidp inp_src midp 2k
rmidn inn_src midn 2k
cmidp midp    0    200f
cmidn midn    0    200f
rinp  midp    inp  6k
rinn  midn    inn  6k
cinp  inp     0    80f
cinn  inn     0    80f

xdut  inp inn clk det_en out avdd 0 dvdd 0 comparator
cout  out 0 10f

.control
set num_threads=1
save v(clk) v(out) i(vavdd) i(vdvdd)
let half     = dvdd/2
let expect   = vector(8)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 1
let expect[6] = 0
let expect[7] = 0
* 0.9 V covers the low-pass output at the fast corner
let level    = vector(4)
let level[0] = 0.55
let level[1] = 0.65
let level[2] = 0.8
let level[3] = 0.9
let worst    = 0
let errors   = 0
let idle     = 0
let ok       = 1

let n = 0
while n < 4
  alter vcm dc = level[n]
  tran 5p 200n 0 20p
  if time[length(time)-1] < 199.9n
    let const.ok = 0
  end

* decisions, one per strobe, read just before the next falling edge
  let k = 0
  while k < 8
    let edge  = 5.1n + k*20n
    let probe = edge + 9.5n
    meas tran decided find v(out) at=$&probe
    let bit = decided gt half
    if bit ne expect[k]
      let const.errors = errors + 1
    end

* delay only where the decision toggles the output
    if k gt 0
      if expect[k] ne expect[k - 1]
        meas tran changed when v(out)=$&half cross=1 td=$&edge
        if changed gt edge
          if changed - edge gt worst
            let const.worst = changed - edge
          end
        else
          let const.errors = errors + 1
        end
      end
    end
    let k = k + 1
  end

* enable low: no strobe, no static current
  meas tran held_low  min v(out) from=166n to=200n
  meas tran held_high max v(out) from=166n to=200n
  if held_high - held_low gt half
    let const.errors = errors + 1
  end
  meas tran analog_idle  avg i(vavdd) from=175n to=200n
  meas tran digital_idle avg i(vdvdd) from=175n to=200n
  let current = -(analog_idle + digital_idle)*1e6
  if current gt idle
    let const.idle = current
  end
  let n = n + 1
end

if ok
  let decision = worst*1e9
  echo "cmp_decision_ns = $&decision"
  echo "cmp_errors = $&errors"
  echo "cmp_idle_ua = $&idle"
end
.endc

.end
