# Decision error at the comparator strobe

## 1. Comparator

The comparator is a StrongARM latch with an SR output latch and a DVDD output buffer, as in the second build, with a self-timed reset added. A NOR of the two latch outputs (taken after the equal-load inverters) sets a NAND latch, HOLD, as soon as either output has fallen, and HOLD ends the strobe through a third input of the strobe NAND. Low CLK clears HOLD. The StrongARM therefore evaluates for 1 to 2.5 ns after each rising edge of CLK and then sits in reset, a static load on the low-pass output, until the next rising edge. The SR latch holds the decision for the SAR's capture on the falling edge.

This moves both kicks of the input pair (the strobe's and the reset's) to within about 2 ns after the strobe. They decay for about 18 ns before the next strobe, where they decayed for 10 ns before, and the falling edge of CLK, where the SAR applies the next code, no longer carries a kick. The input pair, the latch and their sizes are unchanged, and the new devices follow the old ones in the netlist, so each mismatch seed draws the same offsets as before.

The table below gives the comparator's figures from the comparator_cm, comparator_offset and comparator_noise decks (signoff sim, schematic, 2026-12-24, commit ee853c9). In the column before the change, decision time and offset come from the CI run of commit bf9b9af, and currents and input capacitance from the same copies of the decks with the second build's netlist.

| Figure | Before | Now |
|---|---|---|
| MOS devices | 33 | 47 |
| Supply current while strobing at 50 MHz, DET_EN high (tt, slow, fast) | 13.3, 8.7, 19.0 uA | 11.9, 9.1, 15.4 uA |
| Supply current with DET_EN low (cmp_idle_ua, worst corner) | 0.26 uA | 0.30 uA |
| Static current | none | none |
| Input capacitance per side in reset (slow, 0.56 V, ac at 10 MHz) | 21 fF | 21 fF |
| Decision time at 0.5 mV (cmp_decision, worst, slow) | 2.12 ns | 2.23 ns |
| Wrong decisions at 0.5 mV (cmp_errors) | 0 | 0 |
| Offset, 16 seeds (cmp_offset, tt, slow, fast) | 1.94 mV worst | 1.94, 1.88, 2.26 mV, each seed within 1/32 mV of before |

The supply currents come from a copy of the comparator_cm deck run outside signoff, averaged over 120 ns of strobing, and the input capacitance from an ac run of the comparator with DET_EN high and CLK low. The detector_offset row (offset deck, tt, 16 seeds, schematic Gilbert cells and low-pass) reads 0.346 degree sigma, against 0.356 before, and the comparator's share of it 0.257 degree sigma.

## 2. Causes of the step on the falling CLK edge

The two causes were separated with the first version of the strobe deck at slow, 3.5 GHz and 0.3 Vpp (2026-12-24), with the second build's comparator, the code held at 38 and stepped to 37 on the falling edge at 70 ns. A run with CLK strobing and one with CLK held low (the comparator in reset as a static load) differ only by the comparator's activity. The core was taken from its schematic and, in copies of the run folders, from its extracted layout (capacitance only). The table below gives the low-pass output 0.5 ns after a falling edge and at the next strobe, 10 ns after it.

| Cause | Run | Differential 0.5 ns after the edge | Common mode | At the next strobe |
|---|---|---|---|---|
| Comparator reset, code held | strobing less held | -5.4 mV (schematic) and -6.0 mV (extracted) after a high decision, +5.8 mV (extracted) after a low one | +158 mV (618 to 776 mV), +168 mV extracted | -0.004 to +0.009 mV (schematic), -0.011 to +0.005 mV (extracted) |
| Code change, comparator in reset | held, 38 to 37 | below 0.1 mV, then the step of 5.6 mV | below 0.1 mV | -0.31 mV (schematic), -0.34 mV (extracted) |

Each strobe also pulled the common mode down by about 77 mV. The reset kick decays with about 1.8 ns and was down to about 0.01 mV at the next strobe, while the settling of the tune DAC, filter and low-pass after a one-code step left -0.31 to -0.34 mV, 6 % of the step. The common-mode step of SB3 is the comparator's, but almost all of the error at the strobe is settling.

A preamplifier in front of the StrongARM cut the kick at the strobe to 0.0003 mV but slowed the settling (doc/failures/comparator_preamp.md), so the kick was moved in time instead.

## 3. Decision error at the strobe

The strobe deck (benches/strobe.sp, scripts/strobe.tcl) holds code_from from the operating point, steps to code_to on the falling edge at 50 ns and holds it for 70 ns, once with CLK strobing and once with CLK low. The error of a strobe is the strobed run's low-pass output at the CLK edge less the settled value of its code, the held run's mean over 8 ns before the step or before the end. It splits into the kick (strobed less held at the edge), the 2 f_LO ripple (held at the edge less its mean over two LO periods) and the settling residue. The budget is 0.05 LSB at a one-code step and 0.03 mV of fixed error (kick and ripple) at slow.

The table below gives the figures at 3.5 GHz and 0.3 Vpp (strobe deck, signoff sim, self-timed comparator; the extracted row from a copy of the slow run folder with the extracted core).

| Corner, codes | LSB | Step error (strobe_step_mv) | Residue | Ripple | Kick | Fixed (strobe_fixed_mv) | Limit of the step row |
|---|---|---|---|---|---|---|---|
| slow, 38 to 37, schematic | 5.65 mV | 0.274 mV (0.049 LSB) | -0.307 mV | +0.031 mV | 0.0010 mV | 0.033 mV | 0.3 mV |
| slow, 38 to 37, extracted core | 5.64 mV | 0.319 mV (0.057 LSB) | -0.338 mV | +0.019 mV | 0.0029 mV | 0.020 mV | 0.3 mV |
| fast, 29 to 28, schematic | 3.40 mV | 0.013 mV (0.004 LSB) | -0.027 mV | +0.014 mV | 0.0004 mV | 0.014 mV | 0.11 mV |

The kick at the strobe is now 0.001 to 0.003 mV. The second build's comparator in the same deck (slow, schematic, a copy of the run folder with its netlist) gave 0.009 mV of kick, a fixed error of 0.040 mV and a step error of 0.273 mV. The step error at slow is settling residue and lies at its limit: 0.274 mV on the schematic core, which the strobe_step_slow row holds, and 0.319 mV on the extracted core. The fixed error at slow on the schematic core misses 0.03 mV by the 2 f_LO ripple of the low-pass sampled at the CLK edge, 0.031 mV (doc/failures/strobe_ripple.md). The StrongARM integrates its input for about 550 ps at slow (section 4), about four periods of the 7 GHz ripple, so the ripple that reaches a decision is smaller than its value at the edge; this was not simulated. The benches' LO frequencies are multiples of 50 MHz, so every strobe samples the ripple at one phase, while in use the phase varies from strobe to strobe.

Each deck run takes about 190 s of CPU at slow and 180 s at fast (two 121 ns transients of the front end without the SAR).

## 4. Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator's input noise is an estimate (benches/comparator_noise.sp). The comparator's own transient gives the integration time, from the CLK edge until the pair drains have fallen by 0.35 V, when the latch takes over. A .noise run of the input pair and tail at the bias they have while integrating gives the input noise density at 1 GHz, where it is thermal. An integrator over a time T has a noise bandwidth of 1/(2 T). The latch's noise after the integration, divided by the pair's gain, is not counted, and the detector's and low-pass's own noise is not the comparator's. The deck runs without KLU, which breaks .noise.

The table below gives the estimate at each corner's low-pass common mode (comparator_noise deck, schematic).

| Corner | Density | Integration time | Input noise | Against the LSB at 3.5 GHz |
|---|---|---|---|---|
| tt | 6.4 nV/sqrt(Hz) | 395 ps | 228 uV rms | not measured |
| slow | 6.2 nV/sqrt(Hz) | 554 ps | 186 uV rms | 0.033 LSB |
| fast | 6.9 nV/sqrt(Hz) | 342 ps | 264 uV rms | 0.078 LSB |

The noise is of the order of the budget for the one-code step and several times the fixed-error budget, so a decision whose settled error lies within about 0.4 mV of zero at slow can fall either way. The check of code k+1 takes a second decision at a code that the search has cleared, so a noise-induced wrong last decision is repeated only with the probability of a second wrong decision.

## 5. Check of code k+1 in the whole circuit

trim_check at slow, 3.5 GHz and 0.3 Vpp with the extracted core ended at code 37 with +5.72 mV at code 36 and -5.32 mV at code 38, a bracket of 1, and DONE 180.4 ns after the release (signoff sim, 283 s of CPU, 2026-12-24, commit ee853c9). The sixth trial, code 37 applied at 151.4 ns after code 38, read -0.318 mV at its strobe at 160 ns, so the search cleared the bit and k was 36. The sixth capture applied k+1 = 37, no code step, and the check's strobe at 180 ns read +0.146 mV and kept it. At tt the same run ended at code 32 with a bracket of 1 and DONE at 180.33 ns (274 s of CPU).

calibrate at tt, 3.5 GHz and 0.3 Vpp with the extracted core gave code 32, 0.506 degree of phase error, 0.057 dB of imbalance, DONE 180.33 ns after the release and 19.97 mW (signoff sim, 366 s of CPU, 2026-12-24, commit ee853c9). One point of `make bracket_sweep`, 3.4061 GHz at slow, ended at code 36 with +8.46 mV at code 35 and -2.80 mV at code 37, a bracket of 1 (354 s of CPU). The other 41 points were not run here.
