detector: detector gain between two trim codes
* ------------------------------------------------------------------------------
* detector.sp  detector gain between two trim codes
* ------------------------------------------------------------------------------
* Codes 28 and 36 lie about 5 degrees apart. CLK is held low, so the
* comparator stays in reset and does not kick back into the low-pass.

.param flo=3.5e9 alo=0.3 dvdd=1.2 vdd=1.2
.include $ROOT/spice/ulliq_afe.spice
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
* LO behind 2 x 50 ohm
* ------------------------------------------------------------------------------
vlop   lo_p_s 0 sin(0.6 {alo/4} {flo})
vlon   lo_n_s 0 sin(0.6 {-alo/4} {flo})
rlop   lo_p_s lo_p 50
rlon   lo_n_s lo_n 50

* ------------------------------------------------------------------------------
* Tap and group selects of code code_a until 30 ns, then of code_b, active low
* and behind 50 ohm
* ------------------------------------------------------------------------------
.param code_a=28 code_b=36
.func tap_off(code, t) {(code - 8 * floor(code / 8)) == t ? 0 : 1}
.func group_off(code, g) {floor(code / 8) == g ? 0 : 1}

vt7    t7_s 0 pwl(0 {dvdd * tap_off(code_a, 7)} 30n {dvdd * tap_off(code_a, 7)} 30.1n {dvdd * tap_off(code_b, 7)})
vt6    t6_s 0 pwl(0 {dvdd * tap_off(code_a, 6)} 30n {dvdd * tap_off(code_a, 6)} 30.1n {dvdd * tap_off(code_b, 6)})
vt5    t5_s 0 pwl(0 {dvdd * tap_off(code_a, 5)} 30n {dvdd * tap_off(code_a, 5)} 30.1n {dvdd * tap_off(code_b, 5)})
vt4    t4_s 0 pwl(0 {dvdd * tap_off(code_a, 4)} 30n {dvdd * tap_off(code_a, 4)} 30.1n {dvdd * tap_off(code_b, 4)})
vt3    t3_s 0 pwl(0 {dvdd * tap_off(code_a, 3)} 30n {dvdd * tap_off(code_a, 3)} 30.1n {dvdd * tap_off(code_b, 3)})
vt2    t2_s 0 pwl(0 {dvdd * tap_off(code_a, 2)} 30n {dvdd * tap_off(code_a, 2)} 30.1n {dvdd * tap_off(code_b, 2)})
vt1    t1_s 0 pwl(0 {dvdd * tap_off(code_a, 1)} 30n {dvdd * tap_off(code_a, 1)} 30.1n {dvdd * tap_off(code_b, 1)})
vt0    t0_s 0 pwl(0 {dvdd * tap_off(code_a, 0)} 30n {dvdd * tap_off(code_a, 0)} 30.1n {dvdd * tap_off(code_b, 0)})
vg7    g7_s 0 pwl(0 {dvdd * group_off(code_a, 7)} 30n {dvdd * group_off(code_a, 7)} 30.1n {dvdd * group_off(code_b, 7)})
vg6    g6_s 0 pwl(0 {dvdd * group_off(code_a, 6)} 30n {dvdd * group_off(code_a, 6)} 30.1n {dvdd * group_off(code_b, 6)})
vg5    g5_s 0 pwl(0 {dvdd * group_off(code_a, 5)} 30n {dvdd * group_off(code_a, 5)} 30.1n {dvdd * group_off(code_b, 5)})
vg4    g4_s 0 pwl(0 {dvdd * group_off(code_a, 4)} 30n {dvdd * group_off(code_a, 4)} 30.1n {dvdd * group_off(code_b, 4)})
vg3    g3_s 0 pwl(0 {dvdd * group_off(code_a, 3)} 30n {dvdd * group_off(code_a, 3)} 30.1n {dvdd * group_off(code_b, 3)})
vg2    g2_s 0 pwl(0 {dvdd * group_off(code_a, 2)} 30n {dvdd * group_off(code_a, 2)} 30.1n {dvdd * group_off(code_b, 2)})
vg1    g1_s 0 pwl(0 {dvdd * group_off(code_a, 1)} 30n {dvdd * group_off(code_a, 1)} 30.1n {dvdd * group_off(code_b, 1)})
vg0    g0_s 0 pwl(0 {dvdd * group_off(code_a, 0)} 30n {dvdd * group_off(code_a, 0)} 30.1n {dvdd * group_off(code_b, 0)})

rt7    t7_s seltb7 50
rt6    t6_s seltb6 50
rt5    t5_s seltb5 50
rt4    t4_s seltb4 50
rt3    t3_s seltb3 50
rt2    t2_s seltb2 50
rt1    t1_s seltb1 50
rt0    t0_s seltb0 50
rg7    g7_s selgb7 50
rg6    g6_s selgb6 50
rg5    g5_s selgb5 50
rg4    g4_s selgb4 50
rg3    g3_s selgb3 50
rg2    g2_s selgb2 50
rg1    g1_s selgb1 50
rg0    g0_s selgb0 50

vclk   clk_s 0 0
rclk   clk_s clk 50
vdet   det_en_s 0 {dvdd}
rdet   det_en_s det_en 50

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

.tran {ceiling} 55n 0 {ceiling}

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(xafe.det_p) v(xafe.det_n)
run
let i_p = v(i_p)
let i_n = v(i_n)
let q_p = v(q_p)
let q_n = v(q_n)
let det_p = v(xafe.det_p)
let det_n = v(xafe.det_n)
set wr_singlescale
set wr_vecnames
wrdata detector.txt i_p i_n q_p q_n det_p det_n
.endc
.end
