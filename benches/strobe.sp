strobe: detector and comparator error at each strobe
* ------------------------------------------------------------------------------
* strobe.sp  detector and comparator error at each strobe
* ------------------------------------------------------------------------------
* The front end holds code_from from the operating point and steps to code_to
* on the falling edge of CLK at 50 ns, as the SAR applies a trial, then holds
* code_to for 70 ns. The deck runs twice with the same codes: with CLK
* strobing the comparator on every rising edge, and with CLK held low, which
* keeps the comparator in reset as a static load. The second run gives the
* settled values and, against the first, the comparator's kickback
* (scripts/strobe.tcl).

.param flo=3.5e9 alo=0.3 dvdd=1.2 vdd=1.2
.param code_from=33 code_to=32 clock=1
.include $ROOT/spice/core.spice
.include $ROOT/spice/ulliq_afe.spice
.include $ROOT/spice/tune_dac_drive.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/solver.spice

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

* ------------------------------------------------------------------------------
* LO behind 2 x 50 ohm, CLK and DET_EN behind 50 ohm
* ------------------------------------------------------------------------------
vlop   lo_p_s 0 sin(0.6 {alo/4} {flo})
vlon   lo_n_s 0 sin(0.6 {-alo/4} {flo})
rlop   lo_p_s lo_p 50
rlon   lo_n_s lo_n 50

* As in the whole-circuit benches, CLK starts low and rises at 0, 20, 40 ns
vclk   clk_s 0 pulse(0 {dvdd * clock} 0 200p 200p 9.8n 20n)
rclk   clk_s clk 50
vdet   det_en_s 0 {dvdd}
rdet   det_en_s det_en 50

* ------------------------------------------------------------------------------
* Tap and group selects into the kit inverters that drive the DAC
* ------------------------------------------------------------------------------
* The selects change 200 ps after the falling edge at 50 ns, about when the
* SAR's registered selects reach the drivers in the whole circuit.
.func tap_on(code, t) {(code - 8 * floor(code / 8)) == t ? 1 : 0}
.func group_on(code, g) {floor(code / 8) == g ? 1 : 0}
.param step=50n
.param step_start={step + 200p} step_stop={step + 300p}
.csparam step_time={step}
vt7   t7_s 0 pwl(0 {dvdd * tap_on(code_from, 7)} {step_start} {dvdd * tap_on(code_from, 7)}
+      {step_stop} {dvdd * tap_on(code_to, 7)})
vt6   t6_s 0 pwl(0 {dvdd * tap_on(code_from, 6)} {step_start} {dvdd * tap_on(code_from, 6)}
+      {step_stop} {dvdd * tap_on(code_to, 6)})
vt5   t5_s 0 pwl(0 {dvdd * tap_on(code_from, 5)} {step_start} {dvdd * tap_on(code_from, 5)}
+      {step_stop} {dvdd * tap_on(code_to, 5)})
vt4   t4_s 0 pwl(0 {dvdd * tap_on(code_from, 4)} {step_start} {dvdd * tap_on(code_from, 4)}
+      {step_stop} {dvdd * tap_on(code_to, 4)})
vt3   t3_s 0 pwl(0 {dvdd * tap_on(code_from, 3)} {step_start} {dvdd * tap_on(code_from, 3)}
+      {step_stop} {dvdd * tap_on(code_to, 3)})
vt2   t2_s 0 pwl(0 {dvdd * tap_on(code_from, 2)} {step_start} {dvdd * tap_on(code_from, 2)}
+      {step_stop} {dvdd * tap_on(code_to, 2)})
vt1   t1_s 0 pwl(0 {dvdd * tap_on(code_from, 1)} {step_start} {dvdd * tap_on(code_from, 1)}
+      {step_stop} {dvdd * tap_on(code_to, 1)})
vt0   t0_s 0 pwl(0 {dvdd * tap_on(code_from, 0)} {step_start} {dvdd * tap_on(code_from, 0)}
+      {step_stop} {dvdd * tap_on(code_to, 0)})
vg7   g7_s 0 pwl(0 {dvdd * group_on(code_from, 7)} {step_start} {dvdd * group_on(code_from, 7)}
+      {step_stop} {dvdd * group_on(code_to, 7)})
vg6   g6_s 0 pwl(0 {dvdd * group_on(code_from, 6)} {step_start} {dvdd * group_on(code_from, 6)}
+      {step_stop} {dvdd * group_on(code_to, 6)})
vg5   g5_s 0 pwl(0 {dvdd * group_on(code_from, 5)} {step_start} {dvdd * group_on(code_from, 5)}
+      {step_stop} {dvdd * group_on(code_to, 5)})
vg4   g4_s 0 pwl(0 {dvdd * group_on(code_from, 4)} {step_start} {dvdd * group_on(code_from, 4)}
+      {step_stop} {dvdd * group_on(code_to, 4)})
vg3   g3_s 0 pwl(0 {dvdd * group_on(code_from, 3)} {step_start} {dvdd * group_on(code_from, 3)}
+      {step_stop} {dvdd * group_on(code_to, 3)})
vg2   g2_s 0 pwl(0 {dvdd * group_on(code_from, 2)} {step_start} {dvdd * group_on(code_from, 2)}
+      {step_stop} {dvdd * group_on(code_to, 2)})
vg1   g1_s 0 pwl(0 {dvdd * group_on(code_from, 1)} {step_start} {dvdd * group_on(code_from, 1)}
+      {step_stop} {dvdd * group_on(code_to, 1)})
vg0   g0_s 0 pwl(0 {dvdd * group_on(code_from, 0)} {step_start} {dvdd * group_on(code_from, 0)}
+      {step_stop} {dvdd * group_on(code_to, 0)})

rt7   t7_s tap7 50
rt6   t6_s tap6 50
rt5   t5_s tap5 50
rt4   t4_s tap4 50
rt3   t3_s tap3 50
rt2   t2_s tap2 50
rt1   t1_s tap1 50
rt0   t0_s tap0 50
rg7   g7_s group7 50
rg6   g6_s group6 50
rg5   g5_s group5 50
rg4   g4_s group4 50
rg3   g3_s group3 50
rg2   g2_s group2 50
rg1   g1_s group1 50
rg0   g0_s group0 50

xdrive tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 group7 group6 group5 group4 group3 group2
+      group1 group0 seltb7 seltb6 seltb5 seltb4 seltb3 seltb2 seltb1 seltb0
+      selgb7 selgb6 selgb5 selgb4 selgb3 selgb2 selgb1 selgb0 dvdd 0 tune_dac_drive

* ------------------------------------------------------------------------------
* Front end and mixer switch load
* ------------------------------------------------------------------------------
xafe   lo_p lo_n i_p i_n q_p q_n
+      seltb7 seltb6 seltb5 seltb4 seltb3 seltb2 seltb1 seltb0
+      selgb7 selgb6 selgb5 selgb4 selgb3 selgb2 selgb1 selgb0 clk det_en cmp
+      vref ibias avdd 0 dvdd 0 ulliq_afe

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

.tran {ceiling} 121n 0 {ceiling}

.control
set num_threads=1
save v(xafe.det_p) v(xafe.det_n) v(clk) v(cmp)
set wr_singlescale
set wr_vecnames

* strobing
run
let det_p = v(xafe.det_p)
let det_n = v(xafe.det_n)
let clk = v(clk)
let cmp = v(cmp)
let code_step = 0 * time + step_time
wrdata strobe_clocked.txt det_p det_n clk cmp code_step

* reference, comparator held in reset
alterparam clock = 0
reset
run
let det_p = v(xafe.det_p)
let det_n = v(xafe.det_n)
wrdata strobe_held.txt det_p det_n
.endc
.end
