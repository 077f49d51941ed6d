* ------------------------------------------------------------------------------
* macro_bench.spice  sources and mixer load around the ULLIQ macro
* ------------------------------------------------------------------------------
* The including deck brings the macro, the SAR model and AVDD (node avdd behind
* avdd_s), and may hold the reset by a release past its stop time. The LO
* starts at lostart and CLK is delayed by clkshift.
.param lostart=0 clkshift=0

* ------------------------------------------------------------------------------
* Logic supply and references
* ------------------------------------------------------------------------------
vdvdd  dvdd_s 0 {dvdd}
rdvdd  dvdd_s dvdd 0.1
vvref  vref_s 0 1.0
rvref  vref_s vref 50
iibias 0 ibias 50u

* ------------------------------------------------------------------------------
* LO behind 2 x 50 ohm
* ------------------------------------------------------------------------------
vlop   lo_p_s 0 sin(0.6 {alo/4} {flo} {lostart})
vlon   lo_n_s 0 sin(0.6 {-alo/4} {flo} {lostart})
rlop   lo_p_s lo_p 50
rlon   lo_n_s lo_n 50

* ------------------------------------------------------------------------------
* Clock behind 50 ohm, first falling edge at 10 ns plus clkshift
* ------------------------------------------------------------------------------
* CLK is low at the operating point, so the StrongARM is in reset there.
vclk   clk_s 0 pulse(0 {dvdd} {clkshift} 200p 200p 9.8n 20n)
rclk   clk_s clk 50

* ------------------------------------------------------------------------------
* Reset behind 50 ohm
* ------------------------------------------------------------------------------
* RST_N asserts within the first 150 ps, so Icarus sees the power-on edge, and
* is released at release, 1 ns after the first falling edge of CLK.
.param release={11n + clkshift}
vrst   rst_s 0 pwl(0 {dvdd} 50p {dvdd} 150p 0 {release} 0 {release + 200p} {dvdd})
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
