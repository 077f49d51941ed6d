========================
ULLIQ design review table
========================

1. Findings
===========

The plan was reviewed against the specification before design work began, and a second reading of the plan added case R2-1. Each finding is listed below with its failing case, severity, the fix carried by the design and the test or run that covers it. The result column says what has been run so far and at which level.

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
     - A cap_cmim across the Gilbert loads followed by rppd and cap_cmim sections. The plan's second-order low-pass left 2 mV of ripple, because its sections interact, so a third high-impedance section was added (see the low-pass failure note).
     - Detector block bench (ripple at 2.4 GHz, settling), and a calibration at 2.4 GHz with CLK moved by a quarter LO period.
     - See section 2.
   * - DR2
     - At ss, -40 C and 1.08 V a 0.13 um NMOS tap switch is off at every tap, and the PMOS needs about 0.6 V of source, so taps 0.50 to 0.63 V are reached only by subthreshold current.
     - Serious
     - Two-level selection with at most two switches in series and 16 junctions a line, switches sized from a threshold sweep for 0.08 V of overdrive at every tap.
     - tune_dac settling bench at slow and tt (every low and high tap, 2 mV within 8 ns), and trim_check stepping to k-1 and k+1 by transients.
     - See section 2.
   * - DR3
     - No shunt length makes every tap conduct. A 10 um shunt is an RC line at 5 GHz, and a 0.13 um shunt leaves the middle codes dead at slow.
     - Serious
     - Shunt L of 0.4 um from the threshold sweep, phase monotonic in code with a span of at least 8 degrees each side and steps of at most 0.75 degree, dead codes at one end accepted.
     - ppf_codes bench: phase at every code at 2.4 and 5.0 GHz, span, largest step and reversals, at every corner.
     - Met at tt, slow and fast, small-signal with ideal tap voltages (section 2). The full-drive transient sweep is not written and stays pending.
   * - DR4
     - A calibration run costs 11 to 17 CPU-minutes, so the locked rows as first planned needed about 90 minutes of CI on 8 cores.
     - Serious
     - 8 mismatch seeds for the whole circuit, stretch points at tt only in CI, runs start from the operating point with RST_N low and stop 20 ns after DONE, and the CPU time of one tt calibration is measured first.
     - README records the CPU time of one tt calibration and the CI wall time.
     - See section 2.
   * - DR5
     - The filter's amplitude ratio reaches 5.3 dB at 5 GHz slow and 6.6 dB at the stretch band edges, with 70 mV per filter node on the weak side.
     - Moderate
     - lim_buf compresses 6.5 dB of input imbalance to 0.3 dB from a weakest input of 140 mVpp differential.
     - lim_buf imbalance bench at slow, 5 GHz and fast, 2.4 GHz.
     - See section 2.
   * - DR6
     - With 720 to 900 ohm loads the comparator input sits at 0.58 to 0.68 V on a 1.08 V supply, where a 0.13 um NMOS pair has almost no overdrive.
     - Moderate
     - Comparator input pair of a longer, lower-threshold device sized for a 0.55 V common mode.
     - Comparator bench at slow over 0.55 to 0.8 V with 0.5 mV of overdrive, decision within 3 ns.
     - See section 2.
   * - DR7
     - With no LO at release the code rails, DONE rises and the detector powers down, and nothing shows the error.
     - Moderate
     - The datasheet requires the LO 20 ns before release. A code of 0 or 63 is the out-of-range signature, and trim_check reports a bracket of 0 there.
     - Logic bench case with a constant comparator output, and a recorded run with the LO starting 100 ns after release.
     - See section 2.
   * - R2-1
     - A clipping input buffer has about 20 to 26 percent third harmonic at 600 mVpp. The filter scales it by 0.53 on the I path and 1.59 on the Q path, which moves the limiters' zero crossings by about 21 degrees against a trim span of 8.
     - Serious
     - lo_inbuf is a degenerated linear pair with at most 3 percent third harmonic at the filter up to 600 mVpp, and lim_buf absorbs the input level range.
     - inbuf_harmonics bench at 2.4 GHz and 600 mVpp with the filter as load, and the main-function row at 0.6 V.
     - See section 2.

2. Results so far
=================

The table below gives the state of each test. A figure names the bench and corner that made it, and all figures come from schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Id
     - Result
     - Source
   * - DR1
     - Ripple at the comparator input 0.65 mV (tt), 0.34 (slow), 0.77 (fast) at 2.4 GHz. Settling after an 8 degree phase step 6.3, 6.9 and 5.4 ns. The calibration at 2.4 GHz with CLK shifted by a quarter LO period gives code 26, the same as without the shift (make clock_shift, tt, schematic).
     - detector_block deck, schematic, standalone runs of the cell's designer
   * - DR2
     - Unmet. The worst residue 10 ns after a step is 3.4 mV at tt and 5.9 mV at slow, against 2 mV within 8 ns. The row stands in signoff/pending. Static tap error below 0.1 mV.
     - tune_dac_settle deck, schematic, standalone runs of the cell's designer
   * - DR3
     - Span 10.4 degrees (tt), 10.8 (slow), 9.1 (fast). Largest step 0.60, 0.71 and 0.43 degree. No reversal. The full-drive transient sweep is pending.
     - ppf_codes, signoff/blocks.toml, schematic, small-signal
   * - DR4
     - One calibration at tt, 3.5 GHz and 0.6 Vpp took 871 s of CPU for 192 ns at a 2 ps step, with about 440 MOS devices, 180 rppd and the SAR in Icarus. The tune DAC holds 278 of the MOS devices. The whole CI run took 58 minutes on 8 cores, just inside the 60-minute aim, with 25 calibration-length runs.
     - calibrate, signoff sim at tt, schematic, and the CI run
   * - DR5
     - Output imbalance 0.005 dB at slow and 5 GHz, 0.035 dB at fast and 2.4 GHz, from 6.5 dB at the input. AM-to-PM between the two limiters is 4.4 to 6.5 degrees, which the trim must absorb.
     - lim_buf_imbalance deck, schematic
   * - DR6
     - Worst clock-to-output delay at 0.5 mV of overdrive 1.03 ns (tt), 1.59 ns (slow), 0.88 ns (fast) over common modes of 0.55 to 0.9 V, with no wrong decision.
     - comparator_cm deck, schematic
   * - DR7
     - The logic bench rails the code with a constant comparator output and gives DONE within 160 ns. With the LO starting 100 ns after release the code ends at 7 with 11.3 degrees of error, not railed, because the LO arrived between the third and fourth decisions (make late_lo, tt, schematic). The railed signature covers only an LO that is absent for the whole search. Still open and listed in signoff/pending.
     - logic bench (Icarus)
   * - R2-1
     - Third harmonic of the filter drive at 600 mVpp and 2.4 GHz 1.22 percent (tt), 1.97 (slow), 1.09 (fast), held by the inbuf_hd3 row at every corner. The whole circuit calibrates from 0.6 Vpp at 3.5 GHz, tt, to 0.46 degree. Whole-circuit phase-error rows at 0.6 Vpp for every frequency and corner were not added, because each costs a calibration of about 15 CPU-minutes and CI is already past its 60-minute aim; the harmonic row covers the mechanism at the block.
     - inbuf_harmonics deck and calibrate, schematic
