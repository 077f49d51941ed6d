# Open finding: detector offset over mismatch above its limit

## 1. What was seen

The offset bench gives 0.92 degree sigma over 16 fixed seeds at the typical corner, with a mean of -0.42 degree, against the specification's 0.7 degree sigma (offset deck, schematic, CI run). The seeds range from -1.99 to +0.97 degree. Block runs of the Gilbert pair, low-pass and comparator alone, with ideal square drive, had given about 0.41 degree sigma.

## 2. Cause

Not found. The bench drives the detector through the two limiters and refers the trip point to the output phase, so limiter mismatch that shifts the output phase itself does not count. What the limiters can still add is mismatch in their output common mode and duty cycle, which the Gilbert cells turn into a DC error. That path is the main suspect and has not been separated yet.

## 3. Attempts

| Attempt | Change | Result (16 seeds, tt) |
|---|---|---|
| 1 | Strobe 10 ns after the operating point | 0.92 degree sigma, mean -0.42 |
| 2 | Strobe 30 ns after the operating point, to rule out settling | 0.86 degree sigma, mean -0.18 |

The settling time is not the cause. The row stays in signoff/pending.
