# Open finding: comparator error at the strobe at two crossings

## 1. What was seen

The det_kick figure of detector_block (the error that the clocked comparator leaves on the low-pass output at its strobe) was 0.007 to 0.016 mV at tt, slow and fast and at five crossings with the second build's comparator, but 0.111 mV at ff, 85 C, 1.32 V with wcs passives (ff_wcs) and 0.547 mV at tt with AVDD 1.32 V and DVDD 1.08 V (dvdd_low), against 0.03 mV (schematic, commit 436532d).

## 2. Cause and fix

The second build's comparator reset on the falling edge of CLK, 10 ns before the strobe, and its reset kick had not decayed by then at these two crossings. The self-timed reset (doc/decision_error.md) resets the StrongARM within about 2 ns after the strobe, so its kick decays for about 18 ns. With it, make crossings (schematic, 2026-12-24) gives 0.011 mV at dvdd_low, which is met, and 0.069 mV at ff_wcs and 0.043 mV at ss, -40 C, 1.08 V with bcs passives (ss_bcs), which are not. At ff_wcs the low-pass resistors are largest and the comparator strongest, so the kick is largest and decays slowest. In LSB at the fast corner's gain (5.5 mV at 3.5 GHz) the error at ff_wcs is 0.013 LSB, and at ss_bcs about 0.005 LSB. The row stands at both crossings in signoff/crossing_blocks.toml and in signoff/pending.
