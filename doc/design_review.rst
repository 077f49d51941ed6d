=========================
ULLIQ design review table
=========================

1. Findings
===========

The plan was reviewed against the specification before design work began, and a second reading of the plan added case R2-1. The review of the first build read the schematic netlists, the SAR and the benches against the specification and the operating points of the sign-off run, and added findings BR1 to BR9 (the design review, section Review of the first build). The review of the second build read the drawn core, the bias, the search and a clean-clone CI run of that build, and added findings SB1 to SB6 (the design review, section Review of the second build). Each finding is listed below with its failing case, severity, the fix carried by the design and the test or run that covers it. For BR1 to BR9 and SB1 to SB6 the fix column describes what was built, and it says so where that departs from the fix the review proposed. The result column gives the state in brief, and section 2 gives the figures and the runs that made them.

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
     - Settling met. done_bracket met at every corner since the check of code k+1 (SB3 to SB5).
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
     - supply_ripple met. tail_drain met at slow since the bias of SB1 and SB2, unmet at two crossings; lim_ripple_pm unmet; both pending.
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
   * - SB1
     - The whole circuit held at code 32 gave 0.716 Vpp at 5 GHz from 0.3 Vpp at ff, 85 C, AVDD and DVDD 1.08 V with bcs passives, against 0.8. About 10 % was the bcs resistors, the rest headroom: the gate bias VG fell by less than AVDD, so the pairs ran in triode at the peaks.
     - Serious
     - bias_gen sets the CML tail current as (0.75 VREF - VGS) across an rppd (follower MFOL into RREF), mirrored by a PMOS into the tail master MTAIL, whose drain the pair-density replica MTCAS holds at the tails' own resting voltage, so I times R follows the rppd spread and the VGS left in the path gives the temperature slope. VG is a replica's gate-source voltage plus a VREF-derived offset behind an rppd filter, so it follows the pairs rather than AVDD. The limiter tails are 6 % wider than the bias helper's first cut, for the swing at ss with the detector load. No tenth limiter stage was needed and no amplifier is in a bias loop (doc/failures/bias_tail_slope.md, doc/failures/bias_gate_level.md, doc/failures/lim_buf_headroom.md).
     - main_function_swing at ff_hot_low in signoff/crossings.toml; main_function_swing (locked, every corner, -40 and 85 C); lim_swing in signoff/blocks.toml and at ff_hot_low and ss_bcs in signoff/crossing_blocks.toml; doc/crossings.md.
     - Met at every corner and crossing run.
   * - SB2
     - A tail current flat over temperature cannot hold the slow tails (S at most about 0.93 at ss and -40 C for 0.25 V of tail drain) and the hot crossing's swing (S of 1.0 to 1.12 at ff and 85 C) together.
     - Serious
     - The V/R bias of SB1 raises the tail current by 8 to 13 % from -40 to 85 C at a given process. The bias_gen_scale bench prints S at -40 and 85 C and the rise, held by the project's rows bias_cml_s_cold (at most 0.93), bias_cml_s_hot (at most 1.12) and bias_cml_rise (10 to 20 %).
     - bias_gen_scale with its three rows; tail_drain (cml_tails) at every corner and at ss_bcs, ff_hot_low and avdd_low in signoff/crossing_blocks.toml.
     - S met. The rise met at tt and slow, unmet at fast. tail_drain met at slow and ss_bcs, unmet by 2 and 4 mV at avdd_low and ff_hot_low. The misses are pending.
   * - SB3
     - trim_check at slow ended one code below the crossing, because the sixth trial was decided in the decay of the comparator's reset kick (-0.38 mV at the strobe against about +0.1 mV settled).
     - Serious
     - The comparator's reset is self-timed: a NOR of the latch outputs sets a latch that ends the strobe 1 to 2.5 ns after each rising CLK edge, so both kicks of the input pair fall within about 2 ns after the strobe and decay for about 18 ns, and the falling edge that applies the next code carries none (doc/decision_error.md, sections 1 and 2). The four-section low-pass and the detector's bias changed with SB6. A preamplifier and a stiffer last low-pass section were tried and not kept (doc/failures/comparator_preamp.md, doc/failures/lpf_stiff_output.md). The SAR ends with a check of code k+1 (SB4). The noise is an estimate from .noise (comparator_noise deck), held by the project's row cmp_noise at 0.3 mV rms (doc/decision_error.md).
     - strobe deck at slow and fast (strobe_step_slow, strobe_step_fast, strobe_fixed); det_kick; comparator_noise with cmp_noise; done_bracket at every corner; make bracket_sweep (Recorded runs outside CI).
     - done_bracket met at every corner. strobe_fixed met. strobe_step_slow unmet, pending, and corrected by the check.
   * - SB4
     - The check of code k+1 adds one CLK period, so DONE would come at about 181 ns and the windows of calibrate, ripple and trim_check would fall past their stop times; the testbench still bounded DONE at 160 ns.
     - Minor
     - The sixth capture applies k+1 and the seventh takes the check's decision and raises DONE, 180.3 ns after the release in the benches. calibrate.sp runs 212 ns, ripple.sp 223 ns and trim_check.sp 232 ns, and ulliq_sar_tb.sv, the model's SAR, the loop model, the reset test and the flow follow the RTL.
     - done_time (locked), logic_bench, logic_reset, flow rows.
     - Met.
   * - SB5
     - At k = 63 the check would wrap to code 0, at code 0 the rule referred to a decision never made, and no logic case made the check move the code.
     - Minor
     - At k = 63 the code holds and DONE rises at the seventh capture, and the final code is k+1 when the check keeps the bit. tb/ulliq_sar_tb.sv forces the sixth decision wrong for crossings 0.02 code above odd and even codes and requires the corrected code, and searches crossings beyond both rails.
     - logic_bench.
     - Met.
   * - SB6
     - The detector deck on the extracted core gave 3.56 mV/deg at 5 GHz at ff, 85 C and 1.08 V with bcs passives, against 5, and 5.27 mV/deg at the fast corner (5 % margin); the extraction took about 15 % of the gain at tt.
     - Serious
     - The Gilbert cell has 340 fF couplings, switch gates on 0.875 VREF, a local tail mirror, the pair's gate bias from a replica, and PMOS bleeds that carry 30 % of the current so that the loads are 1.67 times larger for the same drop. The core was redrawn with the quad and pair side by side over the inner capacitors and the quad's gate bars apart (doc/failures/detector_gain_hot_low.md). With the SB1 bias the whole circuit's swing at the crossing, which drives the switching ports, rose from 0.72 to 0.92 Vpp.
     - detector_gain (locked, every corner, extracted core); detector_gain at ff_hot_low in signoff/crossings.toml; det_gain in signoff/blocks.toml; signoff/core.toml (DRC, LVS, extraction and its planted layout fault).
     - Met with at least 58 % margin at every corner and at the crossing.
   * - DC1
     - README: gate-bias settling taken from bias_gen alone; code's validity after a change of band, temperature or supply unstated; phase figures' VREF source unstated.
     - Minor
     - README sections 2 and 4 and doc/failures/bias_power_up.md corrected.
     - None; documents only.
     - Corrected.

2. Results
==========

The table below gives the present result of each finding and the run that made it. Unless a cell says otherwise, make test means the clean-clone run of .ci/run at commit 68a5cdb (2026-12-24), which ended green. It simulated the whole circuit (signoff/ulliq.toml and signoff/crossings.toml) with the core as its extracted layout (capacitance only), the other blocks from their schematics and the SAR in Icarus, and the block rows (signoff/blocks.toml and signoff/crossing_blocks.toml) from schematics. Block figures are the worst over the corners each row names. The runs of 6192ff4 and d55609d before it gave the same whole-circuit figures within 0.005 degree; the block benches changed in 68a5cdb (limiters loaded by the product low-pass, bias_gen_scale on lim_buf itself, the comparator offset behind the product low-pass), which moved the block figures quoted below by at most 0.002 in their units, apart from S, the tail current rise and cmp_offset.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Id
     - Result
     - Source
   * - DR1
     - Ripple at the comparator input at 2.4 GHz is at most 0.84 mV (fast) against 1 mV, and 0.97 mV at ff_cold_high, and settling after an 8 degree phase step takes at most 7.43 ns (slow) against 8 ns, so both rows are met. The calibration at 2.4 GHz with CLK moved by a quarter LO period was recorded on the second build (code 26 with and without the shift) and not run again on this build.
     - det_ripple and det_settle, detector_block, make test, schematic; det_ripple at ff_hot_low and ff_cold_high, signoff/crossing_blocks.toml, make test. make clock_shift, second build, schematic (Recorded runs outside CI, section 1).
   * - DR2
     - The worst time to 2 mV on both tune lines is 6.86 ns at tt and 7.86 ns at slow against 8 ns, and the static tap error is at most 0.19 mV, so settling is met. done_bracket is 1 at tt (code 31), slow (code 35) and fast (code 26). At slow the detected error is +11.68 mV at code 34 and -3.20 mV at code 36. make bracket_sweep gave a bracket of 1 at all 42 points from 3.40 to 3.65 GHz at slow.
     - dac_settle and dac_tap_error, tune_dac_settle, make test, schematic. done_bracket, trim_check, 3.5 GHz, 0.3 Vpp, make test, extracted core. make bracket_sweep, extracted core (Recorded runs outside CI, section 6).
   * - DR3
     - The span is at least 9.07 degrees (fast), the largest step 0.71 degree (slow), with no reversal, so the rows are met at the CI corners. At ss, 85 C and 1.08 V (ss_hot_low) the span is 6.82 degrees, unmet after three attempts and pending (doc/failures/ppf_span_hot.md). The drawn filter's I/Q error at code 32 and 3.5 GHz is 1.023, 1.018 and 1.055 degrees at tt, slow and fast against 2.0. The full-drive transient sweep of every code is not written and stands in signoff/pending.
     - ppf_span, ppf_step and ppf_reversals, ppf_codes, make test, schematic, small-signal with ideal tap voltages; ppf_span at ss_hot_low, signoff/crossing_blocks.toml, make test. core_filter_phase, core_phase, signoff/core.toml in make test, extracted core, small-signal.
   * - DR4
     - One calibration at tt, 3.5 GHz and 0.3 Vpp took 366 s of CPU, against 275 s on the second build and about 900 s with the first build's setting. The run of 68a5cdb took 32.6 minutes of wall time and 236 CPU-minutes on 8 cores, within 240 CPU-minutes and over 30 minutes (BR9).
     - calibrate, tt, signoff sim at commit ee853c9, extracted core. .ci/run of 68a5cdb under time.
   * - DR5
     - Output imbalance from 140 mVpp with 6.5 dB more on the other limiter is at most 0.008 dB at 5 GHz and 0.001 dB at 2.4 GHz against 0.3 dB, and 0.293 dB at ff_hot_low, met. The whole-circuit imbalance after calibration is at most 0.123 dB at tt, 0.148 dB at slow and 0.103 dB at fast against 0.5 dB, and 0.182 dB at ff_hot_low and 5 GHz. The AM-to-PM between the two limiters was measured on the first build only.
     - lim_imbalance_5g and lim_imbalance_2g4, lim_buf_imbalance, make test, schematic, and lim_imbalance_5g at ff_hot_low, signoff/crossing_blocks.toml. amplitude_imbalance, calibrate, 0.3 Vpp, make test, extracted core, and at ff_hot_low in signoff/crossings.toml.
   * - DR6
     - The worst clock-to-output delay at 0.5 mV of overdrive is 2.23 ns (slow) over common modes of 0.55 to 0.9 V, with no wrong decision. The comparator offset is 2.32 mV sigma at tt against 3.3 mV, with the product low-pass between source and comparator. All three rows are met.
     - cmp_decision and cmp_errors, comparator_cm, and cmp_offset, comparator_offset (16 seeds), make test, schematic.
   * - DR7
     - The logic bench searches against a comparator stuck at each level, requires the railed code, DONE within 180 ns and the detector off, and gives 0 failures. With the LO starting 100 ns after release the second build ended at code 7 with 11.3 degrees of error, not railed, because the LO arrived before the fourth decision; the run was not repeated on this build. The railed signature covers only an LO that is absent for the whole search, and the case stands in signoff/pending. The README, section Operation, asks for the LO 20 ns before release, and the whole-circuit benches start it 11 ns before.
     - logic_bench, make test, Icarus. make late_lo, second build, tt, 3.5 GHz, 0.3 Vpp, schematic (Recorded runs outside CI, section 2).
   * - R2-1
     - The third harmonic of the filter drive at 600 mVpp and 2.4 GHz is at most 1.05 percent (slow) against 3, and 2.23 percent at ff_hot_low (make crossings), met. The whole circuit calibrates from 0.6 Vpp at 3.5 GHz, tt, to code 31 with 0.70 degree of error. The full-drive calibrations at the band edges were recorded on the second build and not run again.
     - inbuf_hd3, inbuf_harmonics with the filter as load, make test, schematic; doc/crossings.md. main_function_typical, calibrate, make test, extracted core. make full_drive, second build (Recorded runs outside CI, section 5).
   * - BR1
     - The ripple modulation of the whole circuit is 0.74 degree at tt and 0.67 at slow against 1.0, met. The least CML tail drain voltage at slow is 0.269 V against 0.25 V, met, and at the crossings 0.258 V (ss_bcs), 0.246 V (ff_hot_low) and 0.248 V (avdd_low), the last two pending. The limiters alone give 0.444 degree at tt and 0.355 at slow against 0.3 each, so lim_ripple_pm is unmet and pending. The smaller limiter swing is at least 0.98 Vpp at the CI corners at -40 and 85 C, and 0.97 Vpp at ff_hot_low, against 0.9.
     - supply_ripple, ripple, 5 GHz, 0.3 Vpp, extracted core, make test. tail_drain, cml_tails, 0.6 Vpp, make test (signoff/blocks.toml and signoff/crossing_blocks.toml), schematic. lim_ripple_pm, lim_buf_ripple, and lim_swing, lim_buf_swing, make test, schematic.
   * - BR2
     - The front end gives 0.244 degree at tt and 0.237 at slow against its 0.2 share, so frontend_ripple_pm is unmet and pending. The common-mode ripple on the driven inputs and the test run with an ideal TUNE_I copy were measured on the second build's buffer (doc/failures/inbuf_ripple.md).
     - frontend_ripple_pm, frontend_ripple, 5 GHz, code 32, make test, schematic. doc/failures/inbuf_ripple.md, schematic, a variant buffer, not the built one.
   * - BR3
     - detector_offset is 0.486 degree sigma at tt over 16 seeds against 0.7, met; a signoff sim run of the same bench at commit ee853c9, before the limiter tails were widened, gave 0.346 degree (doc/decision_error.md). signoff runs a row with samples at the typical corner only, so CI gives no slow or fast figure, and none is recorded for this build. The tcltest suite passed 192 of 192 cases in make test.
     - detector_offset, offset, 3.5 GHz, 0.3 Vpp, make test, schematic Gilbert cells and low-pass. tcltest, make test.
   * - BR4
     - The largest excursion of VBN while DET_EN switches is 0.0003 mV against 1 mV, met. VBN_DET with DET_EN low is at most 5.3 uV (fast) against 0.01 V. The drift of doc/failures/detector_drift.md was measured on the first build, and no measurement since is recorded.
     - bias_vbn_kick, bias_gen_switch, and bias_detector_off, bias_gen_op, make test, schematic.
   * - BR5
     - The smaller output swing at 5 GHz from 0.3 Vpp with the reset held is at least 1.02 Vpp at tt, 0.83 at slow and 1.25 at fast (worst of -40 and 85 C) against 0.8, and 0.92 Vpp at ff_hot_low, met. doc/calibration.png was made on the second build (DONE 160.3 ns) and has not been made again.
     - main_function_swing, swing, make test, extracted core, and signoff/crossings.toml. doc/calibration.png, make plots, second build, 2026-12-23.
   * - BR6
     - The ripple modulation is 0.74 degree at tt and 0.67 at slow over the window from 10 ns after DONE, met (BR1). The drift without ripple (0.038 and 0.033 degree) was measured on the second build and not again.
     - supply_ripple, ripple, 5 GHz, 0.3 Vpp, extracted core, make test. make ripple_drift, second build (Recorded runs outside CI, section 3).
   * - BR7
     - No VB50 or VB75 net remains in the schematics, netlists or benches, tune_dac has no AVDD pin, and spice/core.spice names the low-pass's order, now fourth. No figure belongs to this finding.
     - Schematics of bias_gen and tune_dac and spice/core.spice, netlisted in make test.
   * - BR8
     - logic_reset gives 0 unknowns over every sample from 0.1 ns after the power-on edge, met. The planted faults of signoff/ulliq.toml, logic_done_unreset among them, were caught.
     - logic_reset, logic bench, and the faults check of signoff/ulliq.toml (2 of 2), make test, Icarus.
   * - BR9
     - One calibration at tt, 3.5 GHz and 0.3 Vpp took 366 s of CPU against the aim of 300 s, unmet. In 40 ns slices of that calibration (tt, extracted core) the tune DAC took 38 % of the CPU, the extraction of the core (one device for each finger, and the wiring capacitance) 16 % and the comparator 3 %. The run of 68a5cdb took 32.6 minutes and 236 CPU-minutes against 30 and 240, so the wall time is unmet and the CPU time met; in the run of d55609d (34.1 minutes, 245 CPU-minutes) the model bench's filter deck took 81 to 98 s of wall time for its 64 codes, against about 270 s in the run of 6192ff4 (36.2 minutes, 263 CPU-minutes), whose operating points ended in ngspice's transient fallback (doc/failures/ci_time.md). The numerical uncertainty of the adopted setting is 0.09 degree of phase and 0.018 dB of imbalance.
     - calibrate, tt, signoff sim at commit ee853c9, extracted core. CPU shares, copies of a calibrate run folder of the run of 6192ff4 (Recorded runs outside CI, section 7). .ci/run of 6192ff4 and d55609d under /usr/bin/time and of 68a5cdb under time. make accuracy (doc/accuracy.md).
   * - SB1
     - The whole circuit held at code 32 gives 0.92 Vpp at 5 GHz from 0.3 Vpp at ff_hot_low against 0.8, and at least 0.83 Vpp (slow, 85 C) at the CI corners at -40 and 85 C. The limiter alone gives at least 0.97 Vpp at ff_hot_low and ss_bcs and 0.98 Vpp at the CI corners against 0.9. Every row of doc/crossings.md that bears on the swing is met at every crossing.
     - main_function_swing, swing, signoff/crossings.toml and signoff/ulliq.toml, make test, extracted core. lim_swing, lim_buf_swing, signoff/blocks.toml and signoff/crossing_blocks.toml, make test, schematic. make crossings at commit c785394, doc/crossings.md.
   * - SB2
     - S is 0.883 at ss and -40 C (at most 0.93) and 1.015 at ss and 85 C (at most 1.12), and the tail current at rest rises by 10.8 % at tt and 13.1 % at slow (10 to 20 %), met, and 7.99 % at fast, unmet and pending (doc/failures/bias_tail_slope.md, section 4). tail_drain is 0.269 V at slow and 0.258 V at ss_bcs, met, and 0.246 V at ff_hot_low and 0.248 V at avdd_low, unmet by 4 and 2 mV and pending: the limiter current that holds the swing at slow leaves the tails that much short at those two crossings (doc/failures/lim_buf_headroom.md).
     - bias_cml_s_cold, bias_cml_s_hot and bias_cml_rise, bias_gen_scale, make test, schematic. tail_drain, cml_tails, signoff/blocks.toml and signoff/crossing_blocks.toml, make test, schematic.
   * - SB3
     - done_bracket is 1 at every corner, and at all 42 points of make bracket_sweep, across which the crossing moves by about one code (1.04 by linear interpolation). The error at the strobe after a one-code step is 0.477 mV (0.061 LSB) at slow against 0.3 mV, unmet and pending, nearly all of it settling residue; 0.034 mV at fast against 0.11 mV, met. The fixed error (kick and ripple) at slow is 0.0023 mV against 0.03, met. The low-pass output's error from the clocked comparator at a fixed phase is at most 0.008 mV at the CI corners, and 0.069 and 0.043 mV at ff_wcs and ss_bcs, pending. The comparator's estimated input noise is 227 uV rms at tt, 181 at slow and 264 at fast against the project's row cmp_noise (0.3 mV), met.
     - done_bracket, trim_check, make test, extracted core; make bracket_sweep (Recorded runs outside CI, section 6). strobe_step_slow, strobe_step_fast and strobe_fixed, strobe, make test, schematic. det_kick, detector_block, make test, schematic. cmp_noise, comparator_noise, make test, schematic (doc/decision_error.md, section 4).
   * - SB4
     - DONE comes 180.29 to 180.40 ns after the release at the three corners against 200 ns. Every whole-circuit run reached its window after DONE. The logic bench (DONE within 180 ns) and the reset test give 0 failures and 0 unknowns, and the routed SAR has 3.66 ns of setup and 0.091 ns of hold slack.
     - done_time, calibrate, make test, extracted core. logic_bench, logic_reset and the flow rows, make test.
   * - SB5
     - The logic bench, with the sixth decision forced wrong for crossings 0.02 code above odd and even codes and with crossings beyond both rails, gives 0 failures.
     - logic_bench, make test, Icarus.
   * - SB6
     - The detector gain at 2.4, 3.5 and 5.0 GHz is 14.15, 13.62 and 10.48 mV/deg at tt, 13.39, 12.03 and 8.76 at slow and 14.25, 14.42 and 11.68 at fast, and 7.89 mV/deg at 5 GHz at ff_hot_low, against 5, so the least margin is 58 % (at the crossing). The drawn core is DRC and LVS clean, and its planted layout fault fails.
     - detector_gain, detector, make test, extracted core, and signoff/crossings.toml. signoff/core.toml in make test (drc, lvs, pex, spec, faults).
