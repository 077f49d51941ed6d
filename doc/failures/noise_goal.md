# Failure: a goal on a bench that no row ran

## 1. What was seen

The clean-clone CI run of commit f64061b (2026-12-24) ended red at the goals check of signoff/blocks.toml: "this run measured no figure comparator_noise.cmp_noise_uv". Every row passed or stood in signoff/pending, and `make test` exited with status 2 after 39 minutes.

## 2. Cause

The comparator's noise estimate was declared as a [[goal]] with no bound, to print the figure. signoff runs only the benches that a row uses ("not run, as no row uses them: comparator_noise"), and a goal does not make a bench run, so the goal's figure was missing and the check failed as not measured. The single-bench `signoff sim` runs used while the deck was written do run it, which hid the fault until the whole configuration ran.

## 3. Fix

The goal became the project's row cmp_noise: at most 0.3 mV rms, 0.05 LSB at slow and 0.09 LSB at fast at 3.5 GHz. The run of d55609d gave 227 uV at tt, 181 uV at slow and 264 uV at fast, and the blocks configuration ended OPEN with only pending rows failing.
