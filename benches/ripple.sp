ripple: output phase modulation from AVDD ripple
* ------------------------------------------------------------------------------
* ripple.sp  output phase modulation from AVDD ripple
* ------------------------------------------------------------------------------

.param flo=5e9 alo=0.3 dvdd=1.2 vdd=1.2
.include $ROOT/spice/ulliq.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model ulliq_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ulliq_sar.vvp"]
.include $ROOT/benches/macro_bench.spice
.include $ROOT/benches/solver.spice

* 100 MHz square with 1 ns edges, on from t = 0
.param ripple=30m
vavdd  avdd_s 0 pulse({vdd - ripple / 2} {vdd + ripple / 2} 0 1n 1n 4n 10n)
ravdd  avdd_s avdd 0.1

.tran {ceiling} 223n 0 {ceiling}

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(done)
run
let i_p = v(i_p)
let i_n = v(i_n)
let q_p = v(q_p)
let q_n = v(q_n)
let done = v(done)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt i_p i_n q_p q_n done
.endc
.end
