.. ==========================================================================
.. design_review.rst: review findings, fixes and covering runs
.. ==========================================================================

Design review table
===================

Every finding of the design reviews of Saccade-Sigma: the review of the plan (R1-R12), the second
review of the plan (C1, C2) and the review of the first circuit (V1-V14). Each row gives the failing
case, its severity, the fix in the design (or the reason for none), and the run that covers it with its
result. Figures are schematic unless marked extracted; "signoff run" is
``signoff run signoff/saccade.toml``; corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap
high) and ff_hot (ff, 1.9 V, 85 C, res and cap low); rows with ``at temp`` run -40 and 85 C at each.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run that covers it, and its result
   * - R1
     - input pair without headroom at ss, -40 C (ordinary operation)
     - serious
     - pfet_01v8_lvt pairs in both OTAs; summing nodes at VCMI = 0.45 V, signal and outputs at VCM = 0.85 V
     - settle, stab and dc rows at ss_cold and at -40 C (``signoff run``): @R1@
   * - R2
     - mid-rail switches do not conduct at ss, -40 C (ordinary operation)
     - serious
     - low-Vt transmission gates on moving nodes; NMOS at VCMI; low-Vt PMOS at VREFP, NMOS at VREFN
     - switch bench, rows ronc_tg, ronc_clamp, ronc_vcmi, ronc_vrefp, ronc_vrefn (each at most 5 ns): @R2@
   * - R3
     - comparator decision squeezed into the non-overlap gap (ordinary operation)
     - serious
     - strobe CKC = phi1 gated, rising only after phi2 and both d·phi2 gates fall; decision in phi1; SR latch holds d
     - comparator bench (row comparator_decision, at most 50 ns at ss_cold, 1 mV): @R3@
   * - R4
     - common modes and CMFB charge undefined across power-down and wake (limits and mode changes)
     - serious
     - clamps to VCM/VCMI in power-down and wake cycles 1-8 with the CMFB preset, outputs shorted in cycles 9-16 (C2), release with RDY
     - wake bench, startup row (at most 10 us, -40 and 85 C), six starts: VDD ramp with PD high at trim 0, +127, -127; PD entered while running; each rail as initial state: @R4@
   * - R5
     - comparator and SR latch undefined in power-down and wake (limits and mode changes)
     - serious
     - comparator in reset and SR latch reset (d = 0) while PD = 1 or RDY = 0; the first DAC cycle uses d = 0
     - pd bench: every latch node within 50 mV of a rail before the current is read (row ipd, 85 C): @R5@
   * - R6
     - forced-low wake bits counted (limits and mode changes)
     - serious
     - measurement windows start at RDY's rise; a deck whose RDY never rises fails
     - dc and conv read from RDY's rise; meas/wake.py refuses an RDY that is not on the 16th clock: @R6@
   * - R7
     - a dead OTA reads as zero offset (limits and errors)
     - serious
     - offset benches with the CMFB reference at VCMI, every point from its own initial state, alive checks (output CM within 10 mV) before any figure
     - trim and trimsearch decks; planted fault trim_sign_one_node (fails trim_range): @R7@
   * - R8
     - binary weights set by width give DNL gaps (budgets)
     - serious
     - every bit from one unit finger (W 0.9, L 5) as mult = 2^k in its own instance
     - trim bench prints the step at each carry: @R8@
   * - R9
     - first OTA too slow with a weak-inversion pair (budgets)
     - serious
     - @R9FIX@
     - settle (at -40 and 85 C) and stab rows: @R9@
   * - R10
     - trim range and LSB at the edge of both rows (budgets)
     - serious
     - 152 unit fingers make the 2.5 uA reference: LSB 0.180 mV at tt
     - trim_range (at -40, 27, 85 C) and offset_trimmed rows: @R10@
   * - R11
     - held-code drift budget left out terms the row measures (budgets)
     - serious
     - held = residual + PTAT share of the correction + supply + native, each printed per sample
     - trimsearch, six held points (-40/27/85 C x 1.7/1.9 V) per sample, row offset_held: @R11@
   * - R12
     - CI time (budgets)
     - serious
     - clkgen of hd cells; conv 512 cycles with a coherent fs/512 sine; only measured nodes saved; long decks first
     - README, Run times: @R12@
   * - C1
     - the strobe at the fall of the early phase could change d while phi2 and the d·phi2 gates are on: a bottom plate moves by 0.9 V mid-transfer, a pattern-dependent error the dc_convert row would not see (second review of the plan)
     - serious
     - CKC rises only once phi2 and both d·phi2 gates are low and falls before any phi2 signal rises, so d changes only inside phi1
     - own row dac_hold: edges of d while phi2 or a d·phi2 gate is on, 320 cycles from RDY (dc at each corner, conv at tt): @C1@
   * - C2
     - outputs clamped to VCM until RDY leave the CMFB at its preset; at a large trim code the first stage collapses and recovers only after RDY, while conversion has begun (second review of the plan)
     - serious
     - outputs clamped only in power-down and wake cycles 1-8; shorted together in cycles 9-16 so the CMFB sets the common mode with the trim applied before RDY
     - wake bench starts at trim 0, +127 and -127, timing the last exit from the 10 mV band (startup row): @C2@
@VROWS@
