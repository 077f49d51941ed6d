# Failure: detector gain short of 6 mV/deg at ff, 85 C and 1.08 V

## 1. What was seen

The detector deck on the extracted core gave 3.56 mV/deg at 5 GHz at ff, 85 C, AVDD = DVDD = 1.08 V with bcs passives in the second build, against the specification's 5 mV/deg. The target for this build was 6 mV/deg there, 20 % above the limit. After the redesign it gives 5.77 mV/deg (commit 436532d, 2026-12-24), so the locked row holds with 15 % margin and the target is missed. At tt, slow and fast every band frequency gives at least 7.86 mV/deg (doc/core_layout.md, section 5).

## 2. Cause

At that crossing the limiter delivers about 0.72 Vpp, and at 5 GHz that is too little to switch either pair fully: with the gates driven straight from the limiter output the second build's cell gave 5.84 mV/deg, with twice the drive on either port about 6.3. The coupling divider (96 fF into about 30 fF of gate node) and the wiring of the gate and common-source nodes took the rest, and the quad ran near triode because its gates sat on VREF over a 0.4 V load drop. Gain scales with the load resistance, but a larger load alone moves the output common mode out of the comparator's range at fast (above 0.9 V) or slow (below 0.55 V).

## 3. Attempts

1. Cell redrawn: 340 fF couplings, switch gates on 0.875 VREF, a local low-density tail (MD, MT) so the tail works from 0.15 V, the pair's gate bias from a replica over 0.2 V, and PMOS bleeds carrying 30 % of the current so the loads could be 1.67 times larger for the same drop. Schematic 7.26 mV/deg, first drawing 5.47 mV/deg: the common-source nodes crossed the cell (10 fF each) and took 0.96 mV/deg.
2. Quad and pair moved side by side over the inner capacitors, bias resistors beside the gate tabs: 5.72 mV/deg.
3. The quad's two gate bars kept apart, so SG_P and SG_N no longer run side by side: 5.77 mV/deg. Removing all detector wiring from this netlist gives 7.21 mV/deg; the gate nodes are worth 0.68, DA and DB 0.80, the outputs 0.37.

Variants measured and not adopted: 17 um couplings, 5.87 mV/deg for 28 % more coupling area; the capacitors turned so the bottom plate faces the limiter, 5.81 mV/deg; a pair with no tail, biased by the replica alone, about 20 % more gain per milliampere but a current that grows with the drive, over 1 mA at tt and fast. Bleeds of 40 % with 1.15 times larger loads would reach about 6.6 mV/deg on this layout, but the 2 f_LO ripple at ff, -40 C and 1.32 V would rise from 0.97 to about 1.1 mV, over det_ripple.
