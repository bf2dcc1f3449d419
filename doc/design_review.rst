.. ==========================================================================
.. design_review.rst: review findings, fixes and covering runs
.. ==========================================================================

Design review table
===================

Every finding of the design reviews of Saccade-Sigma: the review of the plan (R1-R12), the second
review of the plan (C1, C2), the review of the first circuit (V1-V14) and the review of the drawn
core and the model (W1-W13, each as its fix lands), and findings of the project's own runs (P1, P2).
Each row gives the failing
case, its severity, the fix in the design (or the reason for none), and the run that covers it with its
result. Figures are from runs that simulate ota1's extraction (capacitance only) with every other
block from its schematic, where ota1 is in the bench, and schematic elsewhere; "signoff run" is
``signoff run signoff/saccade.toml``, its figures from the run in ``make test`` of 2026-12-26 on the
circuits of rows W1-W5, W10 and W13 (where a row names another run, that run's); corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap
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
     - settle, stab and dc rows at ss_cold and at -40 C (``signoff run``): settle 166.2 ns worst (ss_cold 85 C; 137.5 ns at ss_cold -40 C); stability_dm at least 65.2 deg; dc_convert 0.0000 % at ss_cold; ota1 pair devices keep at least 349 mV of Vsd - Vdsat at every corner and temperature end (noise bench); extracted ota1
   * - R2
     - mid-rail switches do not conduct at ss, -40 C (ordinary operation)
     - serious
     - low-Vt transmission gates on moving nodes; NMOS at VCMI; low-Vt PMOS at VREFP, NMOS at VREFN
     - switch bench, rows ronc_tg, ronc_clamp, ronc_vcmi, ronc_vrefp, ronc_vrefn (each at most 5 ns): 3.52, 3.52, 3.71, 3.77, 3.01 ns, the worst of -40 and 85 C (V10 added 85 C); met
   * - R3
     - comparator decision squeezed into the non-overlap gap (ordinary operation)
     - serious
     - strobe CKC = phi1 gated, rising only after phi2 and both d·phi2 gates fall; decision in phi1; SR latch holds d
     - comparator bench (row comparator_decision, at most 50 ns at ss_cold, 1 mV): 1.95 ns at ss_cold, 1.07 ns at ff_hot (decided at the corner supply and at 1.7 V); met
   * - R4
     - common modes and CMFB charge undefined across power-down and wake (limits and mode changes)
     - serious
     - clamps to VCM/VCMI in power-down and wake cycles 1-8 with the CMFB preset, outputs shorted in cycles 9-16 (C2), release with RDY
     - wake bench, startup row (at most 10 us, -40 and 85 C), six starts: VDD ramp with PD high at trim 0, +127, -127; PD entered while running; each rail as initial state: 8.62-8.63 us at every corner and both temperature ends, RDY on the 16th clock in every start (extracted ota1, hd cells extracted); met
   * - R5
     - comparator and SR latch undefined in power-down and wake (limits and mode changes)
     - serious
     - comparator in reset and SR latch reset (d = 0) while PD = 1 or RDY = 0; the first DAC cycle uses d = 0
     - pd bench: every latch node within 50 mV of a rail before the current is read (row ipd, 85 C): every latch node at a rail; ipd 0.0041-0.0129 uA (row 2 uA); met
   * - R6
     - forced-low wake bits counted (limits and mode changes)
     - serious
     - measurement windows start at RDY's rise; a deck whose RDY never rises fails
     - dc and conv read from RDY's rise; meas/wake.py refuses an RDY that is not on the 16th clock: dc_convert 0.000-0.3125 % from RDY's rise; wake records refused unless RDY rises on the 16th clock (tests/test_meas.py); the offset reader that counts only while RDY is not built yet (signoff/pending: offset_reader)
   * - R7
     - a dead OTA reads as zero offset (limits and errors)
     - serious
     - offset benches with the CMFB reference at VCMI, every point from its own initial state, alive checks (output CM within 10 mV) before any figure
     - trim and trimsearch decks; planted fault trim_sign_both_views (fails trim_range; it replaced the schematic-only trim_sign_one_node, V12): every run passed its alive checks; trimsearch's worst output CM error 6.49 mV over the 20 samples (3.51 mV under the 10 mV check, V7); the faults check passed
   * - R8
     - binary weights set by width give DNL gaps (budgets)
     - serious
     - every bit from one unit finger (W 0.9, L 5) as mult = 2^k in its own instance
     - trim bench prints the step at each carry: carries 0.99-1.00 LSB at tt, 27 C; per sample, resid at most 0.085 mV (``signoff run``, 2026-12-26)
   * - R9
     - first OTA too slow with a weak-inversion pair (budgets)
     - serious
     - PMOS low-Vt pair 170/1.5 (16 fingers) at 10 uA, Miller Cc 25x25 um with a 2/0.5 nulling device, second stage on PMOS unit stacks with its own 4/1 output units (24 a side, about 66 uA), no copy of the load unit on the first-stage nodes (V6)
     - settle (at -40 and 85 C) and stab rows: settle 100.0-166.2 ns, settle_trim 170.9 ns (row 200; the 160 ns aim missed); stability_dm 65.2-78.9 deg, stability_dm_trim at least 61.33 deg; extracted ota1
   * - R10
     - trim range and LSB at the edge of both rows (budgets)
     - serious
     - 152 unit fingers make the 2.5 uA reference: LSB 0.180 mV at tt
     - trim_range (at -40, 27, 85 C) and offset_trimmed rows: trim_range 18.29-23.30 mV (row 15); offset_trimmed 0.0058-0.085 mV over 20 samples (row 0.15); extracted ota1
   * - R11
     - held-code drift budget left out terms the row measures (budgets)
     - serious
     - held = residual + PTAT share of the correction + supply + native, each printed per sample
     - trimsearch, six held points (-40/27/85 C x 1.7/1.9 V) per sample, row offset_held: offset_held 0.017-0.411 mV over 20 samples (row 2, stretch 1: met); extracted ota1
   * - R12
     - CI time (budgets)
     - serious
     - clkgen of hd cells; conv 512 cycles with a coherent fs/512 sine; only measured nodes saved; long decks first
     - README, Run times: whole run 19.0 min on 8 cores, 143.4 CPU-minutes (2026-12-27; 25.8 min and 180 CPU-minutes on 2026-12-26, after W1-W5; 43.9 min and 305 CPU-minutes on an earlier machine before them); the whole macro 3.3 s a clock cycle alone on that earlier machine: over the aims on a machine of two cores (signoff/pending: runtime_per_cycle, ci_wall_minutes; V14)
   * - C1
     - the strobe at the fall of the early phase could change d while phi2 and the d·phi2 gates are on: a bottom plate moves by 0.9 V mid-transfer, a pattern-dependent error the dc_convert row would not see (second review of the plan)
     - serious
     - CKC rises only once phi2 and both d·phi2 gates are low and falls before any phi2 signal rises, so d changes only inside phi1
     - own row dac_hold: edges of d while phi2 or a d·phi2 gate is on, 320 cycles from RDY (dc at each corner, conv at tt): dac_moves 0 at tt, ss_cold and ff_hot (dc) and at tt (conv); met
   * - C2
     - outputs clamped to VCM until RDY leave the CMFB at its preset; at a large trim code the first stage collapses and recovers only after RDY, while conversion has begun (second review of the plan)
     - serious
     - outputs clamped only in power-down and wake cycles 1-8; shorted together in cycles 9-16 so the CMFB sets the common mode with the trim applied before RDY
     - wake bench starts at trim 0, +127 and -127, timing the last exit from the 10 mV band (startup row): startup 8.62-8.63 us in every start, codes +127 and -127 among them; met
   * - V1
     - wake counter miscounts at ff, 1.9 V, -40 C (RDY after 4, 8 or 12 clocks in 3 of 6 starts): a simulation artefact of the hd cells' SPICE, which has no junction areas or wiring capacitance
     - serious
     - the hd cells simulate from the kit's layout extracted with capacitance (each a [[cell]] with parasitics "c"; clkgen a level above them); no blanket shunt capacitance
     - wake bench, startup row at ff_hot -40 C: RDY on the 16th clock in all six starts, 8.624 us; met
   * - V2
     - ota1's in-band input-referred noise 34.4 uV rms at tt, 99 % 1/f of the 4 um2 NMOS loads, against about 7 uV for the stretch SNDR
     - serious
     - low-Vt 2/4 load units split 5:4 (diode:cross); pair 170/1.5; noise bench (.noise, default solver) printing 1/f and thermal apart and each pair device's Vsd - Vdsat
     - own row ota1_noise (at most 10 uV, every corner, -40 and 85 C): 5.33-6.26 uV in ota1's integrator, worst of codes 0 and +/-127 (1/f 4.93-5.52, thermal 2.03-2.97), pair headroom at least 349 mV; extracted ota1
   * - V3
     - 1:1 cross-coupled loads leave the first stage's differential gain to mismatch (its sign changed in 4-14 of 200 samples)
     - serious
     - cross half 4/5 of the diode half in both OTAs; gain bench with a DC servo for the operating point only
     - own rows ota1_gain, ota2_gain (at least 50 dB, 20 samples): 85.24 and 82.51 dB least; `make gain200` (before 628bbba's 4/2 units, not rerun): 200 seeds at tt, ss_cold, ff_hot, none under 75.91 dB (ota1, extracted) or 73.70 dB (ota2), none negative
   * - V4
     - stability_cm could not fail: the ringing estimator printed its 73.8 deg bound whenever it saw no ringing
     - serious
     - loops measured in .ac in their integrators with the loads of both phases: Tian's injections for the differential loops, an injected common-mode signal for the in-cell CMFB loops; a transient common-mode kick that must come back within 10 mV of VCM
     - stab bench, rows stability_dm and stability_cm: 65.24 and 95.77 deg least; the kick check passes at every corner; extracted ota1
   * - V5
     - settle and stab at trim code 0 only; at +/-127 the sinks take 2.1 uA from the loads
     - serious
     - settle at +127 and -127 on the short deck integ.inc, stab at +127 and -127
     - own rows settle_trim 170.9 ns (ss_cold 85 C, row 200), stability_dm_trim 61.33 deg (ff_hot -40 C, row 60), stability_cm_trim 98.53 deg; extracted ota1
   * - V6
     - second stage of 24 load-unit copies: about 1 pF on each first-stage node, GBW about 12 MHz, settle 167 ns before layout
     - serious
     - second stage on PMOS unit stacks with its own 4/1 output unit (24 a side), CMFB on NMOS devices beside it, 2/0.5 nulling device; three recorded attempts on the margin at +/-127 against the settling (doc/design-notes.md)
     - settle 166.2 ns at ss_cold 85 C on the extraction (row 200 met; the 160 ns aim missed by 6 ns), stability_dm_trim 61.33 deg
   * - V7
     - output CM error 9.87 mV against the offset benches' own 10 mV alive check (11.16 mV on the extraction)
     - serious
     - CMFB devices 8/2 (four times the gm per current) and 14x14 um refresh caps (the error follows CMC - VPR times a factor set by sense/refresh capacitance); the check is unchanged
     - trimsearch cm_err_worst_mv 1.07-5.47 mV over the 20 samples and every held point: 4.53 mV of margin; extracted ota1
   * - V8
     - corners that cross supply, temperature and the passives against the transistors not run
     - unstated
     - benches/crossings.toml and `make crossings` (outside CI); the comparator's 1 mV decisions at ff, 1.7 V, 85 C came out inverted (numerical trip point): deck tolerances fixed, comparator_decision runs at 1.7 V in every run and at ff_hot
     - the table in doc/design-notes.md (Integration and benches), every block working at every crossing
   * - V9
     - no mismatch where matching matters besides the offset rows
     - unstated
     - comparator offset bench (cmpoffset), 200 seeds recorded outside CI (`make cmpoffset200`), a 20-sample row in CI
     - own row comparator_offset (at most 30 mV): 11.42 mV worst; 200 seeds (before the wire loads of 628bbba, not rerun): sigma 8.64 mV, -24.2..+26.6 mV
   * - V10
     - Ron·C rows at -40 C only
     - minor
     - the five rows run at ss_cold at -40 and 85 C
     - 3.52-3.77 ns worst of both ends (VCMI, VREFP, VREFN worse hot); met
   * - V11
     - measurement code without known-answer tests of its windows, step sign and cycle index; missing records not refused
     - minor
     - tests of windows(), the settle and stab windows, the step sign and the cycle index; a missing or garbled record exits non-zero; meas/wake.py reads no working folder; pd's worst from its readings
     - `make unit` (pytest, tests/): every test passes
   * - V12
     - with ota1 extracted in saccade.toml a patch to its schematic alone no longer reaches the rows
     - serious
     - the trim-sign fault planted in the schematic (cells/ota1.sch) and the layout script together (trim_sign_both_views), so LVS matches and trim_range fails
     - faults check of `signoff run signoff/saccade.toml` passed; the layout fault pair_finger_swapped fails LVS (`signoff run signoff/ota1.toml`)
   * - V13
     - a configuration that lists ota1 alone has no bias cell for its trim bench
     - serious
     - signoff/ota1.toml's trim bench includes the bias cell's schematic netlist as bench circuitry and says so
     - `signoff run signoff/ota1.toml`: SIGNOFF PASS (DRC, LVS, trim row)
   * - V14
     - CI time with the extracted core and hd cells: 49 min on another machine, past the 30 min aim
     - serious
     - trapezoidal integration with KLU (Gear was 2x slower), conv one period of 256 cycles, time-outs at twice the longest run; the budget table in README.md; a 20 ns largest step in the whole-macro decks saved a fifth of the Newton iterations but made the wake counter miscount at ff, -40 C, so the 5 ns step stays (doc/design-notes.md, attempt 4); device bypass rejected, as it moved the offset figures (attempt 5); clkgen steps by its truncation error and trim and trimsearch take a 5 ns step, each reading the same figures as a finer run (attempt 6)
     - whole run with the model, agree, logic and flow benches 43.9 min, 305 CPU-minutes on the machine of that review (SIGNOFF PASS; 63.3 min and 423 CPU-minutes before attempt 6; 25.8 min and 180 CPU-minutes on the machine of W1-W5, README); the whole-macro decks alone need 207 CPU-minutes at 3.3 s a clock cycle: unmet, pending rows runtime_per_cycle and ci_wall_minutes with these figures
   * - W1
     - over 20 mismatch samples at tt the trim DAC's 63-64 carry stepped -0.12 to 2.00 LSB (one backwards); 0.9/5 unit sinks in weak inversion, about 4 % a unit; the trim search never crossed a major carry
     - serious
     - unit sinks 1.5/20 (gm/Id about 18/V, about 1.5 % a unit), reference 152 units; trimdac bench (DC servo, every carry of both signs); the trim search also runs with an added input offset that puts its code at the 63-64 carry, and the residual row takes the worse search
     - own rows trim_step_min (greater than 0) and trim_step_max (at most 0.30 mV), 20 samples at tt, ``signoff run``: least step 0.119 mV (sample 4), largest 0.217 mV (sample 5), extracted; ``make trim200`` (200 samples, tt, extracted): every step 0.075-0.2474 mV, monotonic in every sample; offset_trimmed at most 0.085 mV, the carry search's codes -63 to -66 and its residual at most 0.074 mV
   * - W2
     - the generators' subcells extracted apart counted junction areas unequally between mirrored nodes (OUTP 37.8 against OUTN 19.5 um2; YB 63.8 against YA 36.0 um2)
     - serious
     - extract.tcl flattens before extracting (capacitance only); layout/symmetry.py checks every mirrored pair: junction area and total capacitance within 2 %, each coupling within 2 % or 1 fF; CI runs it before signoff (``make symmetry``)
     - ``make symmetry`` on the redrawn ota1, extracted: 9 of 9 pairs, junction areas equal in every pair, worst total capacitance X1/X2 142.60/143.12 fF (0.4 %), worst coupling X1-TS 1.44 against X2-TSB 0.61 fF; the old drawing, flat: 0 of 9; tests/test_layout_symmetry.py fails each of its own asymmetric netlists (junction area, total capacitance, one coupling) and a garbled one
   * - W3
     - every PMOS unit stack's lower device at or below the edge of saturation (tail 0 mV of Vds - Vdsat at tt, -10 mV at ss, -40 C; the half unit MCB1 -30 mV)
     - serious
     - PMOS units 4/2 in ota1, ota2 and bias (MCB1 2/2), the VBPC diode 2/2 against them; the opmargin bench: every mirror, cascode and signal device of bias, ota1 and ota2 at codes 0 and +/-127, outputs 0 and +/-0.7 V; the fault vbpc_diode_copied_unit (MP3 as the 4/2 unit) must fail it
     - own row op_margin (at least 50 mV, every corner, -40 and 85 C), ``signoff run``: least 63.14 mV (ota2's M6CB at ff_hot -40 C, output +0.7 V; ota1 extracted, bias and ota2 schematic); the fault fails it at every corner (faults check: -4.19 to 18.14 mV, ota1's MCB1 the least)
   * - W4
     - the noise row ran ota1 alone at trim code 0 with ideal sources at its inputs; at code 127 the trim reference added 2.4 uV, and in its integrator's network ota1 read 5 % more
     - moderate
     - the noise bench runs ota1 in its integrator (integ.inc, phase 2) at codes 0, +127 and -127, its output noise referred through the ideal 1 + Cs1/Ci1, so the pair's capacitance and the summing nodes' parasitics count; the worst code is the figure; a quieter trim reference (628bbba)
     - ota1_noise at every corner, -40 and 85 C (``signoff run``, extracted): 5.33-6.26 uV, worst 6.26 uV at ff_hot 85 C, code 0 at every corner (+/-127: 5.18-6.11 uV); schematic (``signoff sim signoff/saccade.toml noise --schematic``): real noise gain 1.306-1.325, trim reference 1.06-1.34 uV at +127; met (at most 10 uV); tests/test_noise.py
   * - W5
     - matching partly not in the geometry: the diode load halves' centroids 18 um apart, bit 3 and the low bits off the trim array's centre, routing per half unequal (OUTN-VPR 31.6 against OUTP-VPR 0.4 fF), guard rings of local interconnect tied at one contact, 54,391 um2 with much of it empty
     - serious
     - ota1 redrawn (layout/ota1.tcl, one Magic script, every device drawn in it, the right half the left mirrored): loads, pair and M6 common-centroid; trim array point-symmetric about its centre unit with dummy fingers and rows; tracks mirrored about a supply; VPR between VDD lines; guard rings strapped in metal 1; capacitors over the trim array; each small-device cluster's tracks a hand-written table
     - ``signoff run signoff/ota1.toml``: SIGNOFF PASS (DRC clean in KLayout and Magic, LVS match, trim_range 18.29 mV at ff_hot -40 C); ota1.area_um2 = 28,098; ``make symmetry`` 9 of 9 (W2); the layout fault pair_finger_swapped fails LVS
   * - W6
     - the model-agreement row cannot tell a wrong model from a right one: the mean of 320 bits at DC is fixed by charge balance (b2 = 1, a 100 mV comparator offset or ota1 at 26 dB all stay within 0-0.31 % of 2 %)
     - serious
     - open: no fix built yet; planned: own rows comparing the model's one-cycle update with the transistors' next states on the agree and conv records, failed by the cd2 fault
     - none yet: the locked row model_agree still runs (0-0.3125 %, ``signoff run``, model and extracted), and cannot fail on these cases
   * - W7
     - the model's block runs (OTA decks kept as Python strings) load each OTA with Ci in series with Cs only, without its integrator network or its input capacitance in the feedback factor
     - moderate
     - open: no fix built yet; planned: plain decks in benches/ loading each OTA with its integrator network, as the settle deck does
     - none yet
   * - W8
     - nothing checks linearity on transistors; the model has no gain over swing, so its harmonics are no prediction
     - moderate
     - open: no fix built yet; planned: each OTA's gain over its output swing into the model, THD printed beside SNDR
     - none yet
   * - W9
     - every bench gives the reference 20 ohm and 1 nF, so no run shows the error of a weaker reference
     - moderate
     - open: no fix built yet; planned: the dc and sine decks with a weaker reference, and the datasheet's reference requirement from that run
     - none yet
   * - W10
     - the settle measure took the end of phase 2 as the final value: a slow tail up to about 1 % of the step passed
     - moderate
     - settle.sp stops the clock in the step's phi2, found from RDY's rise, and settle_trim.sp holds its phase lines: the phase lasts 0.75 us past its normal end; the 0.1 % band is about that held final value; a record without the hold is refused
     - settle at every corner, -40 and 85 C (``signoff run``, extracted): 100.0-166.2 ns, worst at ss_cold 85 C; settle_trim 170.9 ns; met (at most 200 ns); error at phi2's normal end at most 51 ppm of the step (settle) and 55 ppm (settle_trim); a 0.5 % tail at 1 us, which the old measure read as 69 ns, reads the whole held phase (tests/test_meas.py, tests/test_windows.py)
   * - W11
     - CI's CPU-minutes differ by 2.2 times between machines of one kind; a two-core machine would pass CI's 120 minutes
     - serious
     - open: no fix built yet; planned: at most 60 % of the CPU-minutes, measured side by side
     - the run times in README (19.0 min, 143.4 CPU-minutes on 8 cores on 2026-12-27, side by side with 521e8b0's 138.8; 180 and d7ae2b2's 170 on 2026-12-26); pending rows runtime_per_cycle and ci_wall_minutes
   * - W12
     - house slips: a test input held machine paths; review rows R6 and R12 stale; the trim deck prints volts under mV names; figures typed into four documents by hand
     - minor
     - partly: tests/cases/logic_flow_route.log names the flow's folders relative to the repository; the rest open (the tables' generator, trim.sp's units, R6)
     - tests/test_flow_report.py reads the mended input and passes (``make unit``); the rest none yet
   * - W13
     - two builds of one commit gave ota1's extraction in different orders (random subcell names, Magic's own order), and the chaotic loop turned the roundoff into other bit patterns (conv 0.0369 % against 0.0419 %)
     - serious
     - the redrawn ota1 has no subcells; merge.py writes one canonical order, devices under their schematic names or XU1... by their nodes, capacitors C1... by their nodes
     - tests/test_layout_build.py builds the layout and its extraction twice from clean folders and compares the bytes (identical; it failed with the old merge.py swapped back in)
   * - P1
     - production trim ranked neighbouring codes on one read each, whose loop-state error spans an LSB: 0.167 mV
     - serious
     - final ranking on sums of 8 back-to-back reads (datasheet, section 6)
     - row offset_trimcal: 0.103 mV at most; met
   * - P2
     - datasheet omitted the trim reference's step at RDY: offset off by millivolts for about five cycles
     - minor
     - datasheet section 7 states it
     - none: documents only (the wake deck in doc/design-notes.md)
