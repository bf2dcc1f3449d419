Design review cases of issue 4
==============================

Cases from a second review of the plan (architecture.md), found by reading and entered here because
each held for the plan as written. The run that shows each, and its result, is in docs/review.md.

Case 1: the comparator strobe and the DAC gates
-----------------------------------------------

The plan's Timing section strobed the comparator at the fall of the early phase phi2e, while its Blocks
table held the comparator in reset through phi2. Followed as in Timing, a fast decision could change d
while phi2 and the d·phi2 gates were still on: the reference switches of Cs1 swap mid-transfer, a
bottom plate moves by 0.9 V, a floating top plate is driven below ground and its NMOS switch takes
charge from Ci1. The error depends on the bit pattern, so it harms SNDR, and neither the model nor the
2 % dc_convert row would see it.

Resolution in the design: the comparator clock CKC is phi1 gated by RDY, and the clock generator lets it
rise only once phi2 and both d·phi2 gates are low; it falls before any phi2 signal rises. d therefore
changes only inside phi1. The conv and dc benches count the edges of d that fall while phi2 or a
d·phi2 gate is high (figure dac_moves), and the project's row dac_hold holds that count at 0 at every
corner.

Case 2: output clamps and the CMFB during wake
----------------------------------------------

With the integrator outputs clamped to VCM until RDY, the output CMFB sees no error and leaves the
loads at their preset current. With a large trim code the sinks take up to 3.3 uA from one side of a
10 uA tail; the first stage collapses, the second stage turns off, and the OTA recovers only after the
clamps open at RDY, while conversion has already started. A wake bench at trim code 0 alone would pass.

Resolution in the design: the outputs are clamped to VCM only in power-down and wake cycles 1-8 (with
the CMFB capacitors preset); in cycles 9-16 the two outputs are shorted together instead, so the CMFB
sets the real common mode with the trim applied before RDY. The wake bench starts at trim codes 0, +127
and -127 (and from the other starts of R4) and times the last exit from the 10 mV band.
