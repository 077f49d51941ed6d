tune_dac_settle: tune line settling after a code step
* ------------------------------------------------------------------------------
* tune_dac_settle.sp  tune line settling into the low and high taps
* ------------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/tune_dac.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/tune_dac_drive.spice
.param vdd=1.2 dvdd=1.2
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Logic supply and reference
* ------------------------------------------------------------------------------
vdvdd  dvdd_src  0         {dvdd}
rdvdd  dvdd_src  dvdd      0.1
vref   vref_src  0         1.0
rref   vref_src  vref      50

* ------------------------------------------------------------------------------
* Selects of start_code, then of target_code, behind 50 ohm, 100 ps edges at
* 0.5 ns, into the kit inverters that drive the DAC in the macro
* ------------------------------------------------------------------------------
.param start_code=0 target_code=0
.func tap_on(code, t) {(code - 8 * floor(code / 8)) == t ? 1 : 0}
.func group_on(code, g) {floor(code / 8) == g ? 1 : 0}

vt7  t7_src  0  pulse({dvdd * tap_on(start_code, 7)} {dvdd * tap_on(target_code, 7)} 0.5n 100p 100p 1u 2u)
vt6  t6_src  0  pulse({dvdd * tap_on(start_code, 6)} {dvdd * tap_on(target_code, 6)} 0.5n 100p 100p 1u 2u)
vt5  t5_src  0  pulse({dvdd * tap_on(start_code, 5)} {dvdd * tap_on(target_code, 5)} 0.5n 100p 100p 1u 2u)
vt4  t4_src  0  pulse({dvdd * tap_on(start_code, 4)} {dvdd * tap_on(target_code, 4)} 0.5n 100p 100p 1u 2u)
vt3  t3_src  0  pulse({dvdd * tap_on(start_code, 3)} {dvdd * tap_on(target_code, 3)} 0.5n 100p 100p 1u 2u)
vt2  t2_src  0  pulse({dvdd * tap_on(start_code, 2)} {dvdd * tap_on(target_code, 2)} 0.5n 100p 100p 1u 2u)
vt1  t1_src  0  pulse({dvdd * tap_on(start_code, 1)} {dvdd * tap_on(target_code, 1)} 0.5n 100p 100p 1u 2u)
vt0  t0_src  0  pulse({dvdd * tap_on(start_code, 0)} {dvdd * tap_on(target_code, 0)} 0.5n 100p 100p 1u 2u)
vg7  g7_src  0  pulse({dvdd * group_on(start_code, 7)} {dvdd * group_on(target_code, 7)} 0.5n 100p 100p 1u 2u)
vg6  g6_src  0  pulse({dvdd * group_on(start_code, 6)} {dvdd * group_on(target_code, 6)} 0.5n 100p 100p 1u 2u)
vg5  g5_src  0  pulse({dvdd * group_on(start_code, 5)} {dvdd * group_on(target_code, 5)} 0.5n 100p 100p 1u 2u)
vg4  g4_src  0  pulse({dvdd * group_on(start_code, 4)} {dvdd * group_on(target_code, 4)} 0.5n 100p 100p 1u 2u)
vg3  g3_src  0  pulse({dvdd * group_on(start_code, 3)} {dvdd * group_on(target_code, 3)} 0.5n 100p 100p 1u 2u)
vg2  g2_src  0  pulse({dvdd * group_on(start_code, 2)} {dvdd * group_on(target_code, 2)} 0.5n 100p 100p 1u 2u)
vg1  g1_src  0  pulse({dvdd * group_on(start_code, 1)} {dvdd * group_on(target_code, 1)} 0.5n 100p 100p 1u 2u)
vg0  g0_src  0  pulse({dvdd * group_on(start_code, 0)} {dvdd * group_on(target_code, 0)} 0.5n 100p 100p 1u 2u)

rt7  t7_src  tap7  50
rt6  t6_src  tap6  50
rt5  t5_src  tap5  50
rt4  t4_src  tap4  50
rt3  t3_src  tap3  50
rt2  t2_src  tap2  50
rt1  t1_src  tap1  50
rt0  t0_src  tap0  50
rg7  g7_src  group7  50
rg6  g6_src  group6  50
rg5  g5_src  group5  50
rg4  g4_src  group4  50
rg3  g3_src  group3  50
rg2  g2_src  group2  50
rg1  g1_src  group1  50
rg0  g0_src  group0  50

xdrive  tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+       group7 group6 group5 group4 group3 group2 group1 group0
+       seltb7 seltb6 seltb5 seltb4 seltb3 seltb2 seltb1 seltb0
+       selgb7 selgb6 selgb5 selgb4 selgb3 selgb2 selgb1 selgb0 dvdd 0 tune_dac_drive

xdut  seltb7 seltb6 seltb5 seltb4 seltb3 seltb2 seltb1 seltb0
+     selgb7 selgb6 selgb5 selgb4 selgb3 selgb2 selgb1 selgb0
+     vref tune_i tune_q 0 dvdd 0 tune_dac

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
let edge    = 0.55e-9
let limit   = 2e-3
set edge_value  = "$&edge"
set limit_value = "$&limit"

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
  alterparam start_code = $&start
  alterparam target_code = $&target
  reset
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
