# Open finding: filter span at ss, 85 C and 1.08 V

## 1. What was seen

The ppf_codes bench (small-signal, ideal tap voltages, schematic) gives a phase reach of 6.82 degrees on the weaker side of quadrature at ss, 85 C, 1.08 V and wcs passives (crossing ss_hot_low), against the project's own 8 degrees of ppf_span. At every corner of CI and at every other crossing the span holds (8.92 degrees or more, make crossings, 2026-12-24).

## 2. Cause

The span is the phase that the triode shunts can add or remove at codes 0 and 63. At ss and 85 C their threshold is high and their mobility low, so the same tap voltages give the least conductance. The largest step between adjacent codes comes at ff, -40 C, 1.32 V and bcs passives (crossing ff_cold_high), where the shunts conduct most: 0.734 degree against 0.75. Span and step scale together with the shunt's strength, and their ratio across these two crossings is about 10.3 codes, so a span of 8 degrees at ss_hot_low needs a step of about 0.78 degree at ff_cold_high.

## 3. Attempts

Each attempt below changes the four filter shunts alike and was run with ppf_codes at both crossings (signoff sim, schematic, 2026-12-24).

| Attempt | Shunts | Span at ss_hot_low | Step at ff_cold_high |
|---|---|---|---|
| built | 4 um / 0.4 um | 6.82 deg | 0.734 deg |
| 1 | 4 um / 0.35 um | 8.06 deg | 0.789 deg |
| 2 | 5 um / 0.4 um | 8.57 deg | 0.856 deg |
| 3 | 6 um / 0.4 um | 10.28 deg | 0.980 deg |

Every attempt that meets the span misses the step row, so the shunts stay as built and the span at ss_hot_low stays unmet in signoff/pending. A tune law whose range follows the shunts' threshold (a tap string whose bottom tracks a replica of the shunt) would narrow the spread between the two crossings; it is a change of the tune DAC and was not made.
