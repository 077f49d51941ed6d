# Failure: the CML tails lost most of the reference's temperature slope

## 1. What was seen

The first cut of the V/R tail reference (follower MFOL on VD3 into RREF, PMOS mirror into a 2 um by 1 um master diode) raised its master current by about 16 % from -40 to 85 C at tt. The tail current of limiter stage 1 at rest rose by only 1.2 % at tt, 5.4 % at slow and fell by 2.9 % at fast (bias_gen_scale, schematic, with the tail then held at a fixed 0.3 V). The second build's bias fell by 7 to 10 % over the same range in the same deck.

## 2. Cause

Two effects in the mirror, both stronger when hot. The tails run at about 28 uA/um with L = 1 um and rest near 0.3 V, close to their triode edge, while the diode master sat at its gate voltage of about 0.64 V. And a 2 um finger carries 15 to 20 % less current per um than the 8 to 10 um fingers of the tails at the same bias, a share that shrinks with temperature (about 22 % at -40 C and 14 % at 85 C, tt).

## 3. Fix

MTCAS, a pair-density replica on VG, holds the master's drain at the tails' own resting voltage, and the master MTAIL is one 10 um finger at 0.28 mA. With the cascode alone the rise was 7.1 % at tt, 7.6 % at slow and 6.2 % at fast; with the 10 um master it is 12.1, 14.5 and 9.1 % (bias_gen_scale, schematic, commit eb69e21 and the runs of its design point on 2026-12-24).

## 4. A stale copy in the bench, and the rise at fast

bias_gen_scale carried its own copy of limiter stage 1 (pair, loads and a 7 um tail). When the limiter tails were made 6 % wider (MT1 7.42 um), the copy kept 7 um, so S and the rise were those of the first cut, not of the built limiter. The deck now instantiates lim_buf itself, reads stage 1's tail current from its tail device and takes I times R as the sum of its two load drops. With the built limiter (signoff sim, schematic, 2026-12-24) S is 0.883 at slow (at most 0.93) and 1.016 at ss and 85 C (at most 1.12), against 0.826 and 0.960 from the copy, and the rise is 10.8 % at tt, 13.1 % at slow and 8.0 % at fast, against 12.0, 14.3 and about 9 %.

The bias_cml_rise row had been held at tt and slow only, with the fast corner left out by a reason; it now stands at every corner, and the miss at fast stands in signoff/pending. The wider tails sit nearer their triode edge at 85 C with ff devices, where the tail current then rises less than the master's. lim_swing and tail_drain, the rows the slope serves, hold at fast.
