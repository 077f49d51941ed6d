# Open finding: CI over its 30-minute aim

## 1. What was seen

The clean-clone run of .ci/run at commit 6192ff4 (2026-12-24, /usr/bin/time, empty HOME) took 36.2 minutes of wall time and 263 CPU-minutes (user and system) on the 8-core machine, against the project's aim of 30 minutes and 240 CPU-minutes. The second build's run at commit bf9b9af took 23.3 minutes and 164 CPU-minutes. After the fix below, the run of commit d55609d took 34.1 minutes and 245 CPU-minutes, and the run of 68a5cdb 32.6 minutes and 236 CPU-minutes. The run of ebb6d9a, which changed documents only, took 70.3 minutes and 506 CPU-minutes (user 503.6, system 2.4) and ended green with the same worst figure in every row.

## 2. Cause

By the run folders' wall times in that run, the whole circuit (signoff/ulliq.toml) took about three quarters of the simulation, and its 20 calibrations and 5 calibration-length runs (ripple, trim_check) about 80 % of that. The rest went to signoff/blocks.toml (about 34 CPU-minutes), the two crossing configurations (about 25 CPU-minutes together) and the model bench.

Each calibration costs about 30 % more than in the second build. It runs 212 ns in place of 192 ns for the check of code k+1 (10 %), and the circuit grew: the comparator from 33 to 47 MOS devices, each Gilbert cell from 7 to 15, bias_gen from 10 to 19, and signoff's extraction turns every finger of the redrawn core into a device of its own (164 devices against 34 in the schematic). The step ceiling sets every time step (doc/accuracy.md), so the cost follows the device count. In 40 ns slices of the tt calibration the tune DAC took 38 % of the CPU, the extraction 16 % and the comparator 3 % (Recorded runs outside CI, section 7).

The model bench's filter deck spent about 4 s on each of its 64 operating points in ngspice's transient fallback, because the extracted core's floating dummy resistors left the matrix singular; with three frequencies that was about 13 minutes of run time in that run.

## 3. Fix so far

The filter deck of scripts/model.tcl takes the 1 Tohm node shunt of the whole-circuit benches, which converges each operating point by plain Newton in about 1.3 s and moved the transfer at the codes tried by at most 5e-5. In the run of d55609d the deck took 81 to 98 s of wall time for its 64 codes at each frequency, against about 270 s before, about 9 CPU-minutes in all by this estimate; the runs of 6192ff4 and d55609d differ by 18 CPU-minutes and 2.1 minutes of wall time, and CPU times on this machine vary between runs. The crossing configurations are kept in CI, as the rows that missed there require.

## 4. What is left

In the run of 68a5cdb the CPU time is within 240 CPU-minutes, and the wall time misses 30 minutes by 2.6: signoff starts the runs in the order of the locked rows, so the stretch row's 6 GHz calibration, the most expensive, starts last and runs with most cores idle. The way left is the device count of the tune DAC (170 MOS devices and 67 rppd segments, of which 32 MOS devices are select inverters), and the number of devices that the core's extraction produces, both product changes that need their own benches run again. Neither was attempted here.

The run of ebb6d9a missed the CPU budget as well, by 266 CPU-minutes, with no change to any circuit or bench. A 40 ns slice of its tt calibration at 3.5 GHz, run alone with ngspice, took 131.4 s of CPU; the same slice of the run of 6192ff4, whose circuit sources differ from it by one text line of xschem/bias_gen.sch, took 61.8 s run four at once (Recorded runs outside CI, section 7). This one comparison points to the machine, which ran each simulation about 2.1 times slower that day; the only remedy in the project is the smaller simulation load of the paragraph above.
