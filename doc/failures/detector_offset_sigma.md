# Failure: detector offset over mismatch above its limit

## 1. What was seen

The first offset bench gave 0.92 degree sigma over 16 fixed seeds at the typical corner, with a mean of -0.42 degree, against the specification's 0.7 degree sigma (offset deck, schematic, CI run). The bench referred the comparator's trip point to one pair of rising zero crossings of the DC-coupled limiter outputs, and it printed nothing for a seed whose trip point lay beyond 2.95 degrees of source phase.

With the trip point referred to the fundamentals of I and Q, the figure fell to 0.52 degree at tt and 0.43 at slow, but 0.72 at fast still missed the limit (offset deck, schematic, 16 seeds at each corner).

## 2. Cause

A limiter's output offset or duty-cycle error moves its rising zero crossings but not its fundamental, and the detector is AC-coupled at both ports, so the crossing reference moved without the trip point. Over the 16 seeds at tt the crossing reference differed from the fundamental by 0.65 degree sigma and -0.38 degree mean, while the trip points in source phase agreed within the search step (offset deck before and after the change, schematic).

The bench now splits each seed's offset into the comparator's share (its input at the trip over the detector gain) and the detector's (the rest, which includes what the limiters' mismatch presents to the Gilbert cells). The table below gives both, from the bench after the reference was corrected.

| Corner | Detector | Comparator | Comparator input | Detector gain |
|---|---|---|---|---|
| tt | 0.43 deg | 0.37 deg | 3.39 mV | 9.27 mV/deg |
| slow | 0.37 deg | 0.27 deg | 2.39 mV | 8.93 mV/deg |
| fast | 0.53 deg | 0.58 deg | 4.88 mV | 8.34 mV/deg |

The comparator was over its 0.4 degree budget at fast. The comparator_offset deck over 64 seeds gave 2.11 mV sigma at slow, 3.24 at tt and 4.75 at fast (schematic). Runs of the same deck at fast with the kit's mismatch switched off (mm_ok=0) on every device but one group gave 3.7 mV for the latch NMOS, 2.3 mV for the input pair, 2.1 mV for the latch PMOS and 1.2 mV for the precharge devices (64 seeds, schematic, outside signoff). At the fast corner's 0.88 V common mode the strong tail switch let the input pair run at a large overdrive, so the pair had little gain ahead of the latch and every latch device counted almost one to one.

## 3. Attempts

Each attempt below was run over the row's 16 seeds. Figures are sigma and mean in degrees of output phase (offset deck, schematic).

| Attempt | Change | tt | slow | fast |
|---|---|---|---|---|
| 1 | Strobe 10 ns after the operating point, trip point referred to rising zero crossings | 0.92, mean -0.42 | 0.93, mean -0.43 | 0.97, mean -0.38 |
| 2 | Strobe 30 ns after the operating point, to rule out settling | 0.86, mean -0.18 | not run | not run |
| 3 | Trip point referred to the fundamentals of I and Q over 17 LO periods, search out to 16 degrees either side | 0.52, mean -0.05 | 0.43, mean -0.07 | 0.72, mean +0.08 |
| 4 | Comparator tail switch 1/0.5 um instead of 6/0.13 um in two fingers | 0.48, mean -0.08 | 0.40, mean -0.07 | 0.59, mean 0.00 |

The fourth attempt meets the row at every corner. The weaker tail lowers the pair's overdrive, and the comparator_offset deck over 64 seeds gives 1.90 mV at slow, 2.30 at tt and 2.78 at fast. The comparator's share in the offset deck is now 0.28, 0.23 and 0.37 degree at tt, slow and fast. The worst decision time at 0.5 mV grew from 1.59 to 2.12 ns at slow, inside the 3 ns row (comparator_cm deck, schematic).

The detector's share at fast, 0.53 degree, stays above its 0.45 degree budget. The Gilbert cell was not changed, because the row is met without it.
