tune_dac_settle: tune line settling after a code step
* ------------------------------------------------------------------------------
* tune_dac_settle.sp  tune line settling into the low and high taps
* ------------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/tune_dac.spice
.param vdd=1.2 dvdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdvdd  dvdd_src  0         {dvdd}
rdvdd  dvdd_src  dvdd      0.1
vref   vref_src  0         1.0
rref   vref_src  vref      50

* ------------------------------------------------------------------------------
* Code bits behind 50 ohm, 100 ps edges at 0.5 ns
* ------------------------------------------------------------------------------
vb5  b5_src  0  pulse(0 0 0.5n 100p 100p 1u 2u)
vb4  b4_src  0  pulse(0 0 0.5n 100p 100p 1u 2u)
vb3  b3_src  0  pulse(0 0 0.5n 100p 100p 1u 2u)
vb2  b2_src  0  pulse(0 0 0.5n 100p 100p 1u 2u)
vb1  b1_src  0  pulse(0 0 0.5n 100p 100p 1u 2u)
vb0  b0_src  0  pulse(0 0 0.5n 100p 100p 1u 2u)
rb5  b5_src  b5  50
rb4  b4_src  b4  50
rb3  b3_src  b3  50
rb2  b2_src  b2  50
rb1  b1_src  b1  50
rb0  b0_src  b0  50

xdut b5 b4 b3 b2 b1 b0 vref tune_i tune_q 0 dvdd 0 tune_dac

* ------------------------------------------------------------------------------
* Filter shunt gates and wiring on each line
* ------------------------------------------------------------------------------
vfilter  filter  0  0.25
xli1  filter  tune_i  filter  0  sg13_lv_nmos  w=4u  l=0.4u  ng=2
xli2  filter  tune_i  filter  0  sg13_lv_nmos  w=4u  l=0.4u  ng=2
cwi   tune_i  0  20f
xlq1  filter  tune_q  filter  0  sg13_lv_nmos  w=4u  l=0.4u  ng=2
xlq2  filter  tune_q  filter  0  sg13_lv_nmos  w=4u  l=0.4u  ng=2
cwq   tune_q  0  20f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Static taps against the ratio of the VREF pin
* ------------------------------------------------------------------------------
* Reads the string's internal nodes, so the DAC instance must stay xdut.
op
let taps = vector(64)
let j = 0
while j < 63
  let taps[j] = v(xdut.tap$&j)
  let j = j + 1
end
let taps[63] = v(vref)
let ideal   = v(vref) * (0.5 + vector(64) / 126)
let tap_err = 1000 * vecmax(abs(taps - ideal))
let supply  = v(dvdd)
let edge    = 0.55e-9
let limit   = 2e-3
set edge_value  = "$&edge"
set limit_value = "$&limit"
compose weights values 32 16 8 4 2 1

* ------------------------------------------------------------------------------
* Steps: 63 down to 0..20, 0 up to 43..63
* ------------------------------------------------------------------------------
let worst   = 0
let missing = 0
let residue_worst = 0
let step    = 0
while step < 42
  if step < 21
    let start  = 63
    let target = step
  else
    let start  = 0
    let target = step + 22
  end
  let vstart  = supply * (floor(start / weights) - 2 * floor(start / weights / 2))
  let vtarget = supply * (floor(target / weights) - 2 * floor(target / weights / 2))
  let s5 = vstart[0]
  let s4 = vstart[1]
  let s3 = vstart[2]
  let s2 = vstart[3]
  let s1 = vstart[4]
  let s0 = vstart[5]
  let t5 = vtarget[0]
  let t4 = vtarget[1]
  let t3 = vtarget[2]
  let t2 = vtarget[3]
  let t1 = vtarget[4]
  let t0 = vtarget[5]
  alter @vb5[pulse] = [ $&s5 $&t5 0.5n 100p 100p 1u 2u ]
  alter @vb4[pulse] = [ $&s4 $&t4 0.5n 100p 100p 1u 2u ]
  alter @vb3[pulse] = [ $&s3 $&t3 0.5n 100p 100p 1u 2u ]
  alter @vb2[pulse] = [ $&s2 $&t2 0.5n 100p 100p 1u 2u ]
  alter @vb1[pulse] = [ $&s1 $&t1 0.5n 100p 100p 1u 2u ]
  alter @vb0[pulse] = [ $&s0 $&t0 0.5n 100p 100p 1u 2u ]
  let final_i = taps[target]
  let final_q = taps[63 - target]
  set final_i_value = "$&final_i"
  set final_q_value = "$&final_q"

  * last 2 mV crossing after the edge, and the residue 10 ns after it
  tran 20p 10.55n
  set transient = $curplot
  let error_i = abs(v(tune_i) - $final_i_value)
  let error_q = abs(v(tune_q) - $final_q_value)
  let error   = (error_i + error_q + abs(error_i - error_q)) / 2
  let residue = error[length(error) - 1]
  let settle  = 0
  meas tran settle when error = $limit_value cross=LAST from=$edge_value
  set settle_value  = "$&settle"
  set residue_value = "$&residue"
  setplot op1
  destroy $transient

  let settle_ns = ($settle_value - edge) * 1e9
  let residue_now = $residue_value
  let residue_worst = (residue_worst + residue_now + abs(residue_worst - residue_now)) / 2
  if $residue_value < limit
    let worst = (worst + settle_ns + abs(worst - settle_ns)) / 2
  else
    let missing = missing + 1
  end
  echo "step $&start to $&target: settle $&settle_ns ns, residue $residue_value V"
  let step = step + 1
end

* settle time only when every step settled inside the window
if missing = 0
  echo "dac_settle_ns = $&worst"
end
let residue_mv = 1000 * residue_worst
echo "dac_unsettled_steps = $&missing"
echo "dac_residue_10ns_mv = $&residue_mv"
echo "dac_tap_err_mv = $&tap_err"
.endc

.end
