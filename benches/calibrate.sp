calibrate: whole-circuit trim after reset release
* ------------------------------------------------------------------------------
* calibrate.sp  whole-circuit trim after reset release
* ------------------------------------------------------------------------------

.param flo=3.5e9 alo=0.3 dvdd=1.2 vdd=1.2
.include $ROOT/spice/ulliq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model ulliq_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ulliq_sar.vvp"]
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

* ------------------------------------------------------------------------------
* LO behind 2 x 50 ohm
* ------------------------------------------------------------------------------
vlop   lo_p_s 0 sin(0.6 {alo/4} {flo})
vlon   lo_n_s 0 sin(0.6 {-alo/4} {flo})
rlop   lo_p_s lo_p 50
rlon   lo_n_s lo_n 50

* ------------------------------------------------------------------------------
* Clock and reset behind 50 ohm, first falling edge at 10 ns
* ------------------------------------------------------------------------------
vclk   clk_s 0 pulse({dvdd} 0 10n 200p 200p 9.8n 20n)
rclk   clk_s clk 50
vrst   rst_s 0 pwl(0 0 11n 0 11.2n {dvdd})
rrst   rst_s rst_n 50

* ------------------------------------------------------------------------------
* Macro and mixer switch load
* ------------------------------------------------------------------------------
xdut   lo_p lo_n i_p i_n q_p q_n code5 code4 code3 code2 code1 code0 done
+      clk rst_n vref ibias avdd 0 dvdd 0 ulliq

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
save v(i_p) v(i_n) v(q_p) v(q_n) v(done) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(ibias) v(avdd_s) v(dvdd_s) v(vref_s) i(vavdd) i(vdvdd) i(vvref)
tran 2p 192n 0 2p

* Supplies, VREF and IBIAS
let power = -(v(avdd_s) * i(vavdd) + v(dvdd_s) * i(vdvdd) + v(vref_s) * i(vvref)) + 50u * v(ibias)
let i_p = v(i_p)
let i_n = v(i_n)
let q_p = v(q_p)
let q_n = v(q_n)
let done = v(done)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt i_p i_n q_p q_n done code5 code4 code3 code2 code1 code0 power
.endc
.end
