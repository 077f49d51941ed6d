comparator_noise: input noise of the comparator, an estimate from .noise
* ------------------------------------------------------------------------------
* comparator_noise.sp  input noise estimate of the comparator
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the clocked comparator's noise is estimated in two steps. The
* comparator's own transient gives the integration time, from the strobe until
* the pair drains have fallen by a threshold voltage, when the latch takes
* over. A .noise run of the input pair and tail at the bias they have while
* integrating (drains held 0.2 V below AVDD, tail on) gives the input noise
* density. An integrator over T has a noise bandwidth of 1/(2 T), so the input
* noise is the density times the square root of 1/(2 T). The latch noise after
* the integration, divided by the pair's gain, is left out.

.param vdd=1.2 dvdd=1.2 cmp_cm=0.73
.csparam logic={dvdd}
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, clock and inputs of the comparator
* ------------------------------------------------------------------------------
vavdd  avdd 0 {vdd}
vdvdd  dvdd 0 {dvdd}
vclk   clk_s 0 pulse(0 {dvdd} 2n 200p 200p 9.8n 20n)
rclk   clk_s clk 50
ven    det_en 0 {dvdd}
vinp   inp 0 {cmp_cm + 0.25m}
vinn   inn 0 {cmp_cm - 0.25m}
xdut   inp inn clk det_en out avdd 0 dvdd 0 comparator
cout   out 0 10f

* ------------------------------------------------------------------------------
* Input pair and tail of the comparator at their integrating bias
* ------------------------------------------------------------------------------
* Same devices as MIP, MIN and MT in comparator.sch. The drain currents are
* read by 0 V sources and turned into voltages for .noise.
vnp    np_g 0 dc {cmp_cm} ac 1
vnn    nn_g 0 {cmp_cm}
xpair1 dp np_g ts 0 sg13_lv_nmos w=10u l=1u ng=2
xpair2 dn nn_g ts 0 sg13_lv_nmos w=10u l=1u ng=2
xtail  ts dvdd 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vdp    held dp 0
vdn    held dn 0
vheld  held 0 {vdd - 0.2}
hp     ip 0 vdp 1k
hn     in 0 vdn 1k

.control
set num_threads=1

* integration time after the strobe at 2.1 ns
tran 2p 5n 0 2p
let top = v(avdd)[0]
let half = 0.5 * logic
meas tran strobe when v(clk)=$&half rise=1
let threshold = top - 0.35
meas tran fallen when v(xdut.xp)=$&threshold fall=1
let integration = fallen - strobe

* input noise density of the pair at 1 GHz, where its thermal noise is flat
noise v(ip, in) vnp lin 1 1e9 1e9
let density = inoise_spectrum
let estimate = density / sqrt(2 * tran1.integration)
let density_nv = density * 1e9
let integration_ps = tran1.integration * 1e12
let estimate_uv = estimate * 1e6
echo "cmp_noise_density_nv = $&density_nv"
echo "cmp_integration_ps = $&integration_ps"
echo "cmp_noise_uv = $&estimate_uv"
.endc
.end
