=========================
ULLIQ design review table
=========================

1. Findings
===========

The plan was reviewed against the specification before design work began, and a second reading of the plan added case R2-1. The review of the first build read the schematic netlists, the SAR and the benches against the specification and the operating points of the sign-off run, and added findings BR1 to BR9 (the design review, section Review of the first build). Each finding is listed below with its failing case, severity, the fix carried by the design and the test or run that covers it. For BR1 to BR9 the fix column describes what was built, and it says so where that departs from the fix the review proposed. The result column gives the state in brief, and section 2 gives the figures and the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result so far
   * - DR1
     - A single-pole low-pass cannot give 1 mV of 2 f_LO ripple and settle a 16-code step within 8 ns. LO frequencies that are multiples of 50 MHz turn the ripple into a fixed offset at the strobe.
     - Serious
     - A cap_cmim across the Gilbert loads followed by rppd and cap_cmim sections. The plan's second-order low-pass left 2 mV of ripple, because its sections interact, so a third high-impedance section was added (doc/failures/lpf_order.md).
     - Detector block bench (ripple at 2.4 GHz, settling), and a calibration at 2.4 GHz with CLK moved by a quarter LO period.
     - Met. The clock-shift run is recorded on the schematic only.
   * - DR2
     - At ss, -40 C and 1.08 V a 0.13 um NMOS tap switch is off at every tap, and the PMOS needs about 0.6 V of source, so taps 0.50 to 0.63 V are reached only by subthreshold current.
     - Serious
     - Two-level selection with at most two switches in series and 16 junctions a line, switches sized from a threshold sweep for 0.08 V of overdrive at every tap. The string draws about 200 uA from VREF, and the NMOS group switch of the lowest taps (MIG0 and MQG7) is 3 um wide, twice its first size. The SAR registers one-hot tap and group selects, which kit inverters drive into the DAC (doc/failures/tune_dac_settling.md).
     - tune_dac settling bench at slow and tt (every low and high tap, 2 mV within 8 ns), and trim_check stepping to k-1 and k+1 by transients.
     - Settling met. done_bracket unmet at slow, pending.
   * - DR3
     - No shunt length makes every tap conduct. A 10 um shunt is an RC line at 5 GHz, and a 0.13 um shunt leaves the middle codes dead at slow.
     - Serious
     - Shunt L of 0.4 um from the threshold sweep, phase monotonic in code with a span of at least 8 degrees each side and steps of at most 0.75 degree, dead codes at one end accepted.
     - ppf_codes bench: phase at every code at 2.4 and 5.0 GHz, span, largest step and reversals, at every corner.
     - Met small-signal. Full-drive sweep not written, pending.
   * - DR4
     - A calibration run costs 11 to 17 CPU-minutes, so the locked rows as first planned needed about 90 minutes of CI on 8 cores.
     - Serious
     - 8 mismatch seeds for the whole circuit, stretch points at tt only in CI, runs start from the operating point with RST_N low and stop 20 ns after DONE, and the CPU time of one tt calibration is measured first. The solver setting and the device count are those of BR9.
     - The datasheet records the CPU time of one tt calibration and the time of make test.
     - Met in the clean-clone CI runs of f1bb91a and bf9b9af (BR9).
   * - DR5
     - The filter's amplitude ratio reaches 5.3 dB at 5 GHz slow and 6.6 dB at the stretch band edges, with 70 mV per filter node on the weak side.
     - Moderate
     - lim_buf compresses 6.5 dB of input imbalance to 0.3 dB from a weakest input of 140 mVpp differential.
     - lim_buf imbalance bench at slow, 5 GHz and fast, 2.4 GHz.
     - Met.
   * - DR6
     - With 720 to 900 ohm loads the comparator input sits at 0.58 to 0.68 V on a 1.08 V supply, where a 0.13 um NMOS pair has almost no overdrive.
     - Moderate
     - Comparator input pair of a longer, lower-threshold device sized for a 0.55 V common mode. The tail switch is 1/0.5 um, which keeps the pair's overdrive and offset low at fast (doc/failures/detector_offset_sigma.md).
     - Comparator bench at every corner over 0.55 to 0.9 V with 0.5 mV of overdrive, decision within 3 ns.
     - Met.
   * - DR7
     - With no LO at release the code rails, DONE rises and the detector powers down, and nothing shows the error.
     - Moderate
     - The datasheet requires the LO 20 ns before release. A code of 0 or 63 is the out-of-range signature, and trim_check reports a bracket of 0 there.
     - Logic bench case with a constant comparator output, and a recorded run with the LO starting 100 ns after release.
     - Open, pending. A late LO leaves a wrong code that is not railed.
   * - R2-1
     - A clipping input buffer has about 20 to 26 percent third harmonic at 600 mVpp. The filter scales it by 0.53 on the I path and 1.59 on the Q path, which moves the limiters' zero crossings by about 21 degrees against a trim span of 8.
     - Serious
     - lo_inbuf is a degenerated linear pair (about 150 ohm of degeneration and 165 ohm loads) with at most 3 percent third harmonic at the filter up to 600 mVpp, and lim_buf absorbs the input level range.
     - inbuf_harmonics bench at 2.4 GHz and 600 mVpp with the filter as load, and the main-function row at 0.6 Vpp.
     - Met at tt. Full-drive calibrations at slow and fast not recorded.
   * - BR1
     - lim_buf and lo_inbuf took their gate bias from dividers of AVDD (0.87 and 0.83 AVDD), so every source followed the supply. At ss, -40 C and 1.08 V the tails sat at 0.17 to 0.19 V in triode, and the ripple on the sources moved the tail currents and, through the limiters' AM-to-PM, the output phase. The first build gave 1.60 degrees of ripple modulation at slow against 1.0.
     - Serious
     - lo_inbuf and lim_buf share the gate bias VG from bias_gen, 0.4 AVDD plus 0.6 VREF behind 10 kohm and 6.8 pF (68 ns), so no gate follows the ripple. A minimum NMOS with its gate at VREF/2 pulls VG down at fast, hot corners, which gives 1.026 V at slow, 1.034 V at tt and 1.002 V at fast. The limiter pairs are 1.25 times wider and keep the first build's load drop of about 0.75 V. The smaller drop that the review proposed cost the limiter swing at fast and 85 C (doc/failures/lim_buf_headroom.md). VBN carries 9.6 pF of cap_cmim. lo_inbuf has 120 um pairs, 165 ohm loads and 150 ohm of degeneration.
     - cml_tails bench with the tail_drain row (at least 0.25 V at 2.4 and 5 GHz from 0.6 Vpp, every corner), lim_swing, the lim_buf_ripple and frontend_ripple benches at tt and slow, the lim_imbalance rows, and the locked supply_ripple row at tt and slow.
     - supply_ripple met. tail_drain unmet at slow and lim_ripple_pm unmet, both pending.
   * - BR2
     - lo_inbuf's loads put the AVDD ripple on the driven filter inputs as common mode, which the coupling capacitors and bias resistors pass. Only the I-path shunts have source and drain on those nodes and a quiet gate, so only the I resistance is modulated (about 0.7 degree at tt by the review's estimate).
     - Moderate, unconfirmed at the review
     - None of the mends that the review listed is built. The mechanism was measured at about 0.15 degree on I (doc/failures/inbuf_ripple.md). A cap_cmim from the driven inputs' common mode to TUNE_I would put 17 ns on the tune line against the 8 ns settling row, and a common-mode tap between the bias resistors needs a new node in the drawn core. The buffer's load drop was lowered to 0.33 V to keep the pair away from triode (BR1).
     - frontend_ripple bench (phase modulation at the filter outputs and common-mode ripple at the driven inputs) with the frontend_ripple_pm row, at most 0.2 degree at tt and slow.
     - Unmet at tt, pending.
   * - BR3
     - The offset bench referred the comparator's trip point to one pair of rising zero crossings of the DC-coupled limiter outputs, so a limiter's output offset or duty-cycle error counted as offset, and a seed whose trip lay beyond 2.95 degrees printed nothing. The first bench gave 0.92 degree sigma at tt against 0.7.
     - Serious
     - The trip point is referred to the phase of the fundamentals of I and Q over 17 LO periods. The search steps out to 16 degrees either side, and a seed that is not bracketed fails the run. The bench splits each seed's offset into the comparator's and the detector's share. The comparator tail switch is 1/0.5 um instead of 6/0.13 um in two fingers, which brought the fast corner inside the row. The Gilbert cell was not changed.
     - offset bench with the detector_offset row (16 seeds, 0.7 degree sigma), comparator_offset with cmp_offset (3.3 mV sigma), and the tcltest cases fundamental-square-offset, crossing-square-offset, offset-output-dc and offset-unbracketed.
     - Met at tt. Present slow and fast figures not recorded.
   * - BR4
     - bias_gen switched the Gilbert tail gates onto VBN through a transmission gate, so each DET_EN edge drew charge from VBN (an estimated 35 mV dip recovering over about 22 ns) and moved every CML tail current, at DONE inside the measurement window.
     - Moderate
     - The detector tails take their own bias, VBN_DET. An always-on NMOS copy on VBN feeds a PMOS diode and mirror, a PMOS switch in the mirror drain follows DET_EN, and the detector has its own NMOS diode. An NMOS holds VBN_DET at ground while DET_EN is low. VBN drives only the gate of the copy and carries 9.6 pF of cap_cmim.
     - bias_gen_switch bench (DET_EN falls, rises and falls again) with the bias_vbn_kick row (at most 1 mV), and bias_gen_op with bias_detector_off (VBN_DET at most 0.01 V with DET_EN low).
     - bias_vbn_kick met. The drift after the operating point was not measured again.
   * - BR5
     - Icarus saw no reset edge at time zero and the bridge drove unknown bits as 0, so every calibration began at code 0 with the detector off and jumped to code 32 with DET_EN high at 10 ns. swing.sp measured over 9 to 12 ns, across that jump.
     - Moderate
     - RST_N in benches/macro_bench.spice asserts within the first 150 ps, so Icarus sees a power-on edge, and is released 1 ns after the first falling edge of CLK. CLK is low at the operating point. In place of two bridge models keyed on the unknown level, the co-simulation wrapper tb/ulliq_cosim.sv inverts the outputs that are high in reset (CODE5, DET_EN, tap select 0 and group select 4) and an inverting bridge model restores them, so the low outputs of d_cosim before its first event give code 32 with DET_EN high. swing.sp holds the reset for the whole 16 ns and takes the swing from the fundamental over the last 4 ns.
     - main_function_swing row (swing bench, 5 GHz, 0.3 Vpp, -40 and 85 C), and the calibration plot.
     - Met.
   * - BR6
     - The ripple bench took the spread of zero-crossing deviations over about 18 ns after DONE, so slow settling after DONE counted as ripple modulation.
     - Minor
     - The ripple figure is the peak phase modulation of the fundamentals of I and Q over two ripple periods (20 ns) from 10 ns after DONE, with BR4 and BR5 in place. The bench runs 203 ns, and a run too short for that window fails (tcltest case ripple-short).
     - supply_ripple row, and make ripple_drift (the ripple bench without ripple at tt and slow) for the drift alone.
     - Met. The drift alone is under a tenth of the figure.
   * - BR7
     - VB50 was generated and VB75 routed to lo_inbuf and lim_buf, but neither was used, and each carried a 26 by 26 um capacitor. tune_dac had an unused AVDD pin, and spice/core.spice called the low-pass second order.
     - Minor
     - VB50, VB75 and their capacitors are removed from bias_gen, whose freed output carries VG. tune_dac has no AVDD pin, and spice/core.spice calls the low-pass third order.
     - No bench of its own. The benches that place bias_gen or tune_dac use the new pin lists.
     - Built, no figure.
   * - BR8
     - The reset bench held RST_N low from time zero without an edge and reported the unknown outputs before the first falling edge of CLK without counting them. A SAR whose asynchronous reset did not reach CODE, DONE or DET_EN would have passed.
     - Serious
     - tb/ulliq_sar_reset_tb.sv asserts RST_N at time zero with an edge that the flip-flops see, samples the outputs every 1 ns from 0.1 ns on and counts each unknown bit of CODE, the tap and group selects, DONE and DET_EN. It also applies reset pulses between clock edges, during a search and with CLK stopped. Any unknown fails the logic_reset row.
     - logic_reset row (Icarus), and the planted fault logic_done_unreset, which drops DONE from the reset branch and must fail logic_reset.
     - Met, and the planted fault is caught.
   * - BR9
     - About 28 calibration-length runs stand in CI. A budget of 240 CPU-minutes (30 minutes on 8 cores) leaves about 5 CPU-minutes for each, against about 12 measured on the first build.
     - Serious
     - The whole-circuit benches use trapezoidal integration at reltol 1e-3 with abstol 1e-10 and KLU, and a step ceiling of 8 ps up to 5 GHz and 1/32 LO period rounded down to whole picoseconds above (5 ps at 6 GHz). The setting was compared with a 1 ps, reltol 1e-5 reference at eight corner and frequency points (doc/accuracy.md). The tune DAC decoder moved into the SAR, which took the macro from 437 to 361 MOS devices. trim_check runs the calibration and the steps to k-1 and k+1 in one transient through a bench-side wrapper of the SAR (tb/ulliq_trim_check.sv).
     - The datasheet, section Run time, records the CPU time of one calibration and of make test. make accuracy gives the error of each solver setting.
     - Met in the clean-clone CI runs of f1bb91a and bf9b9af (26.8 and 23.3 minutes, 187 and 164 CPU-minutes); an earlier run took 50 minutes, so the margin depends on the machine.

2. Results
==========

The table below gives the present result of each finding and the run that made it. Unless a cell says otherwise, make test means the clean-clone run of .ci/run at commit bf9b9af (2026-12-23), which gave every figure of the run of f1bb91a that the datasheet, section Results, reports. It simulated the whole circuit (signoff/ulliq.toml) with the core as its extracted layout (capacitance only), the other blocks from their schematics and the SAR in Icarus, and the block rows (signoff/blocks.toml) from schematics. Block figures are the worst over the corners each row names. Its solver carried abstol 1e-10 and a 1 Tohm node shunt (doc/failures/cosim_time_grid.md), and an 8 ps step ceiling up to 5 GHz. Runs outside CI named below as made before that commit took 6 ps at 5 GHz.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Id
     - Result
     - Source
   * - DR1
     - Ripple at the comparator input at 2.4 GHz is at most 0.77 mV (fast) against 1 mV, and settling after an 8 degree phase step at most 6.86 ns (slow) against 8 ns, so both rows are met. The calibration at 2.4 GHz and 0.3 Vpp gives code 26 both with CLK shifted by 104.17 ps and without (0.224 and 0.198 degree). No clock-shift run on the extracted core is recorded.
     - det_ripple and det_settle, detector_block, make test, schematic. make clock_shift, tt, schematic (Recorded runs outside CI, section 1).
   * - DR2
     - The worst time to 2 mV on both tune lines is 6.86 ns at tt and 7.86 ns at slow against 8 ns, and the static tap error is at most 0.19 mV, so settling is met. trim_check reaches k-1 and k+1 by transient steps. done_bracket is 1 at tt (code 32) and fast (code 28) but 0 at slow (code 36), where the last decision lies within its 0.3 mV settling error of zero. The row stands in signoff/pending (doc/failures/done_bracket_settling.md).
     - dac_settle and dac_tap_error, tune_dac_settle, signoff sim at tt and slow and make test, schematic. done_bracket, trim_check, 3.5 GHz, 0.3 Vpp, make test, extracted core.
   * - DR3
     - The span is at least 9.07 degrees (fast), the largest step 0.71 degree (slow), with no reversal, so the rows are met. The drawn filter's I/Q error at code 32 and 3.5 GHz is 1.023, 1.018 and 1.055 degrees at tt, slow and fast against 2.0. The full-drive transient sweep of every code is not written and stands in signoff/pending.
     - ppf_span, ppf_step and ppf_reversals, ppf_codes, make test, schematic, small-signal with ideal tap voltages. core_filter_phase, core_phase, signoff run of signoff/core.toml, extracted core, small-signal.
   * - DR4
     - One calibration at tt, 3.5 GHz and 0.3 Vpp took 275 s of CPU with the adopted solver, against about 900 s with the first build's setting. The clean-clone CI run of bf9b9af took 23.3 minutes of wall time and 164 CPU-minutes on 8 cores (f1bb91a: 26.8 minutes, 187 CPU-minutes) against 240 CPU-minutes, with 28 calibration-length runs in the locked rows. The run before it took 50 minutes and 363 CPU-minutes, and CPU times on this machine vary between runs, so the margin is uncertain.
     - calibrate, tt, signoff sim run alone at commit f1bb91a, extracted core. .ci/run under /usr/bin/time.
   * - DR5
     - Output imbalance from 140 mVpp with 6.5 dB more on the other limiter is 0.019 dB at 5 GHz and 0.004 dB at 2.4 GHz against 0.3 dB, met. The whole-circuit imbalance after calibration is 0.103 dB at tt, 0.062 dB at slow and 0.241 dB at fast against 0.5 dB. The AM-to-PM between the two limiters (4.4 to 6.5 degrees) was measured on the first build and is not recorded for the present limiter.
     - lim_imbalance_5g (tt, slow) and lim_imbalance_2g4 (tt, fast), lim_buf_imbalance, make test, schematic. amplitude_imbalance, calibrate, 0.3 Vpp, make test, extracted core .
   * - DR6
     - The worst clock-to-output delay at 0.5 mV of overdrive is 2.12 ns (slow) over common modes of 0.55 to 0.9 V, with no wrong decision. The comparator offset is at most 1.94 mV sigma against 3.3 mV. All three rows are met.
     - cmp_decision and cmp_errors, comparator_cm, and cmp_offset, comparator_offset (16 seeds), make test, schematic.
   * - DR7
     - The logic bench searches against a comparator stuck at each level, requires the railed code, DONE within 160 ns and the detector off, and gives 0 failures. With the LO starting 100 ns after release the code ends at 7 with 11.3 degrees of error, not railed, because the LO arrived before the fourth decision. The railed signature covers only an LO that is absent for the whole search, and the case stands in signoff/pending. A trim check of that run was not made. The datasheet, section Operation, asks for the LO 20 ns before release, and the whole-circuit benches start it 11 ns before.
     - logic_bench, make test, Icarus. make late_lo, tt, 3.5 GHz, 0.3 Vpp, schematic (Recorded runs outside CI, section 2).
   * - R2-1
     - The third harmonic of the filter drive at 600 mVpp and 2.4 GHz is 0.75 percent at tt, 1.37 at slow and 0.53 at fast against 3, met. The whole circuit calibrates from 0.6 Vpp at 3.5 GHz, tt, to code 32 with 0.42 degree of error. From 0.6 Vpp at slow and fast, 2.4 and 5.0 GHz, the whole circuit calibrates to 0.42 to 0.69 degree (make full_drive, extracted core, Recorded runs outside CI, section 5).
     - inbuf_hd3, inbuf_harmonics with the filter as load, make test, schematic (corner figures from doc/failures/inbuf_ripple.md). main_function_typical, calibrate, make test, extracted core.
   * - BR1
     - The ripple modulation of the whole circuit is 0.48 degree at tt and 0.66 at slow against 1.0, met. The least limiter tail drain voltage at slow is 0.202 V at 2.4 GHz and 0.241 V at 5 GHz against 0.25 V, and lo_inbuf's tails keep 0.251 V, so tail_drain is unmet at slow and stands in signoff/pending. The limiters alone give 0.347 degree at tt and 0.484 at slow against 0.3 each, so lim_ripple_pm is unmet and pending. The smaller limiter swing is 0.98 Vpp at fast and 85 C against 0.9, and the compression rows hold (DR5).
     - supply_ripple, ripple, 5 GHz, 0.3 Vpp, extracted core, make test. tail_drain, cml_tails, 0.6 Vpp, make test, schematic (doc/failures/lim_buf_headroom.md, doc/failures/inbuf_ripple.md). lim_ripple_pm, lim_buf_ripple, and lim_swing, lim_buf_swing, make test, schematic.
   * - BR2
     - The front end gives 0.242 degree at tt and 0.195 at slow against its 0.2 share, so frontend_ripple_pm is unmet at tt and pending. The driven inputs carry 28 mVpp of common-mode ripple. In a test run of a buffer variant with TUNE_I driven by an ideal copy of that common mode, I fell from 0.23 to 0.06 degree at tt, which puts this path at about 0.15 degree on I. The split of the whole-circuit figure into I and Q is not recorded for the present build.
     - frontend_ripple_pm, frontend_ripple, 5 GHz, code 32, schematic (signoff/pending). Common mode and test run from doc/failures/inbuf_ripple.md, schematic, a variant with 80 um pairs and 200 ohm of degeneration, not the built buffer.
   * - BR3
     - detector_offset is 0.356 degree sigma at tt over 16 seeds against 0.7, met. signoff runs a row with samples at the typical corner only, so CI gives no slow or fast figure. The last recorded figures at slow and fast are 0.40 and 0.59 degree, from before the bench took the 8 ps trapezoidal step. The tcltest suite runs ahead of the sign-off in make test, and its pass count is not recorded.
     - detector_offset, offset, 3.5 GHz, 0.3 Vpp, make test, schematic (the bench includes the Gilbert and low-pass schematics). Slow and fast from doc/failures/detector_offset_sigma.md, attempt 4, schematic.
   * - BR4
     - The largest excursion of VBN while DET_EN switches is 0.009 mV against 1 mV, met. VBN_DET with DET_EN low is at most 5.3 uV (fast) against 0.01 V. The drift of doc/failures/detector_drift.md was measured on the first build, and no measurement since the change is recorded.
     - bias_vbn_kick, bias_gen_switch, and bias_detector_off, bias_gen_op, make test, schematic.
   * - BR5
     - The smaller output swing at 5 GHz from 0.3 Vpp with the reset held is 0.90 Vpp at tt, 0.88 at slow and 0.85 at fast (worst of -40 and 85 C) against 0.8, met. doc/calibration.png shows code 32 from time zero, with the second trial code applied at 71.3 ns, and DONE 160.3 ns after the release.
     - main_function_swing, swing, make test, extracted core. doc/calibration.png, make plots (calibrate, tt, 3.5 GHz, 0.6 Vpp), extracted core, 2026-12-23.
   * - BR6
     - The ripple modulation over the new window is 0.48 degree at tt and 0.66 at slow, met (BR1). Without ripple the same window gave 0.038 degree at tt and 0.033 at slow (with the 6 ps step at 5 GHz, before commit f1bb91a), so the figure is ripple modulation and not settling after DONE.
     - supply_ripple, ripple, 5 GHz, 0.3 Vpp, extracted core, make test. make ripple_drift, tt and slow, 5 GHz, 0.3 Vpp, extracted core (Recorded runs outside CI, section 3).
   * - BR7
     - No VB50 or VB75 net remains in the schematics, netlists or benches, tune_dac has no AVDD pin, and the comment reads third order. No figure belongs to this finding.
     - Schematics of bias_gen and tune_dac and spice/core.spice since commit 73a9a96, netlisted in make test.
   * - BR8
     - logic_reset gives 0 unknowns over every sample from 0.1 ns after the power-on edge, met. The planted fault logic_done_unreset was caught by logic_reset with 2058 unknowns.
     - logic_reset, logic bench, and the faults check of signoff/ulliq.toml, make test, Icarus.
   * - BR9
     - One calibration at tt, 3.5 GHz and 0.3 Vpp took 275 s of CPU run alone against the aim of 300 s, met in that run. In a 24 ns run the tune DAC and its select drivers took about half the CPU, so the DAC is still about half of each calibration. The clean-clone CI runs of f1bb91a and bf9b9af took 187 and 164 CPU-minutes against 240 and 26.8 and 23.3 minutes of wall time against 35, met in both. An earlier clean-clone run, before the 8 ps step at 5 GHz, took 363 CPU-minutes and 50 minutes, and CPU times on this machine vary between runs by more than the solver settings move them, so the margin is uncertain. The numerical uncertainty of the adopted setting is 0.09 degree of phase and 0.018 dB of imbalance.
     - calibrate, tt, signoff sim run alone at commit f1bb91a, extracted core. DAC share, tt, extracted core, with the DAC replaced by two fixed sources. .ci/run under /usr/bin/time, commits f1bb91a and df0815d. make accuracy, front end at code 32, schematic (doc/accuracy.md).
