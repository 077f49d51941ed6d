trim_check: calibration, then steps to codes k-1 and k+1
* ------------------------------------------------------------------------------
* trim_check.sp  calibration, then steps to codes k-1 and k+1
* ------------------------------------------------------------------------------
* The product SAR runs inside a bench-side wrapper that, after DONE, applies
* k-1 for one CLK period and then k+1, with the detector held on, so both
* detected errors come from one transient step each, as in the search.

.param flo=3.5e9 alo=0.3 dvdd=1.2 vdd=1.2
.include $ROOT/spice/ulliq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model ulliq_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ulliq_trim_check.vvp"]
.include $ROOT/benches/macro_bench.spice
.include $ROOT/benches/solver.spice

vavdd  avdd_s 0 {vdd}
ravdd  avdd_s avdd 0.1

.tran {ceiling} 232n 0 {ceiling}

.control
set num_threads=1
save v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xafe.det_p) v(xdut.xafe.det_n)
run
let done = v(done)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let det_p = v(xdut.xafe.det_p)
let det_n = v(xdut.xafe.det_n)
set wr_singlescale
set wr_vecnames
wrdata trim_check.txt done code5 code4 code3 code2 code1 code0 det_p det_n
.endc
.end
