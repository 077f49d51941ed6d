calibrate: whole-circuit trim after reset release
* ------------------------------------------------------------------------------
* calibrate.sp  whole-circuit trim after reset release
* ------------------------------------------------------------------------------

.param flo=3.5e9 alo=0.3 dvdd=1.2 vdd=1.2
.include $ROOT/spice/ulliq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model ulliq_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ulliq_sar.vvp"]
.include $ROOT/benches/macro_bench.spice
.include $ROOT/benches/solver.spice

vavdd  avdd_s 0 {vdd}
ravdd  avdd_s avdd 0.1

.tran {ceiling} 212n 0 {ceiling}

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(done) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(ibias) v(avdd_s) v(dvdd_s) v(vref_s) i(vavdd) i(vdvdd) i(vvref)
run

* supplies, VREF and IBIAS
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
