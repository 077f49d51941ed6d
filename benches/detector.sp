detector: detector gain between two trim codes
* ------------------------------------------------------------------------------
* detector.sp  detector gain between two trim codes
* ------------------------------------------------------------------------------
* Codes 28 and 36 lie about 5 degrees apart. CLK is held low, so the
* comparator stays in reset and does not kick back into the low-pass. The
* trim check runs this deck from code k to k-1 and to k+1.

.param flo=3.5e9 alo=0.3 dvdd=1.2 vdd=1.2
.include $ROOT/spice/ulliq_afe.spice
* KLU keeps the coupling capacitors of the extracted core from filling in the
* matrix: the factor time fell from 69 s to 4 s in 10 ns at tt, with the same
* waveforms to 1e-7.
.option method=gear reltol=1e-4 klu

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
* Code code_a until 40 ns, then code_b, behind 50 ohm
* ------------------------------------------------------------------------------
.param code_a=28 code_b=36
.func bit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}
vb5    b5_s 0 pwl(0 {dvdd * bit(code_a, 5)} 40n {dvdd * bit(code_a, 5)} 40.1n {dvdd * bit(code_b, 5)})
vb4    b4_s 0 pwl(0 {dvdd * bit(code_a, 4)} 40n {dvdd * bit(code_a, 4)} 40.1n {dvdd * bit(code_b, 4)})
vb3    b3_s 0 pwl(0 {dvdd * bit(code_a, 3)} 40n {dvdd * bit(code_a, 3)} 40.1n {dvdd * bit(code_b, 3)})
vb2    b2_s 0 pwl(0 {dvdd * bit(code_a, 2)} 40n {dvdd * bit(code_a, 2)} 40.1n {dvdd * bit(code_b, 2)})
vb1    b1_s 0 pwl(0 {dvdd * bit(code_a, 1)} 40n {dvdd * bit(code_a, 1)} 40.1n {dvdd * bit(code_b, 1)})
vb0    b0_s 0 pwl(0 {dvdd * bit(code_a, 0)} 40n {dvdd * bit(code_a, 0)} 40.1n {dvdd * bit(code_b, 0)})
rb5    b5_s b5 50
rb4    b4_s b4 50
rb3    b3_s b3 50
rb2    b2_s b2 50
rb1    b1_s b1 50
rb0    b0_s b0 50
vclk   clk_s 0 0
rclk   clk_s clk 50
vdet   det_en_s 0 {dvdd}
rdet   det_en_s det_en 50

* ------------------------------------------------------------------------------
* Front end and mixer switch load
* ------------------------------------------------------------------------------
xafe   lo_p lo_n i_p i_n q_p q_n b5 b4 b3 b2 b1 b0 clk det_en cmp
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

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(xafe.det_p) v(xafe.det_n)
tran 4p 80n 0 4p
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
