# Design review table

One row for each finding of the design review of the plan (R1-R12, ../shared/design-review.md of the
project's start, by title "Design review of the plan") and each case of issue 4 (doc/design_review.rst):
the run that shows it and its result now. Every figure is a schematic simulation (no layout is
extracted yet), from `signoff run signoff/saccade.toml` unless the row names another command; the
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C), and rows with
`at temp` run both ends of -40..85 C at each corner.

| finding | fix in the design | shown by | result now |
|---|---|---|---|
| R1 input pair headroom at ss, -40 C | pfet_01v8_lvt pairs in both OTAs; summing nodes at VCMI = 0.45 V, signal and outputs at VCM = 0.85 V | settle, stab and dc rows at ss_cold and at -40 C; stab prints each tail device's Vsd - \|Vdsat\| | settle 158.5 ns at ss_cold -40 C (row 200); PM(dm) 66.5 deg at ss_cold -40 C (row 60); dc 0.000 % at ss_cold. Tail cascodes (MT2) keep 182 mV (ota1) and 84 mV (ota2) over Vdsat at ss_cold -40 C; the main tail devices (MT1, L = 2, held by VBPC at about 0.2-0.3 V Vsd) sit 11-12 mV under the BSIM Vdsat there, at the edge of saturation, as the bias cell's unit stack sets them (docs/design-notes.md, Bias) |
| R2 mid-rail switches at ss, -40 C | low-Vt TGs on moving nodes; NMOS at VCMI; low-Vt PMOS at VREFP, NMOS at VREFN | switch bench (ss, 1.7 V, -40 C; rows ronc_tg, ronc_clamp, ronc_vcmi, ronc_vrefp, ronc_vrefn, each at most 5 ns) | 3.52, 3.52, 2.99, 3.44, 2.40 ns. Not in the bench: the CMFB's own gates inside ota1/ota2 (0.2 pF, estimated about 1 ns); their settling is seen in the wake and stab rows only |
| R3 comparator decision in the gap | strobe with CKC = phi1 gated after phi2 and both d·phi2 gates fall; decision during phi1; SR latch holds d | comparator bench (1 mV, ss_cold; own row comparator_decision, at most 50 ns); dc and conv count d's edges while phi2 or a d·phi2 gate is on (own row dac_hold = 0) | 1.89 ns at ss_cold; dac_moves 0 at tt, ss_cold and ff_hot (dc) and at tt (conv) |
| R4 common modes across power-down and wake | clamps to VCM/VCMI in power-down and wake cycles 1-8 with the CMFB preset, output short in cycles 9-16 (issue 4 case 2), release with RDY | wake bench, startup row (at -40 and 85 C), six starts: VDD ramp with PD high at trim 0, +127, -127; PD entered while running; .ic at each rail | 8.62-9.12 us at tt, ss_cold and ff_hot 85 C (row 10). Still open and pending: at ff_hot -40 C the wake counter miscounts in 3 of 6 starts (RDY after 4, 8 or 12 clocks), which the bench now refuses; cause not found (docs/design-notes.md) |
| R5 comparator and latch in power-down | comparator in reset and SR latch reset (d = 0, BS = 0) while PD = 1 or RDY = 0; the first DAC cycle uses d = 0 | pd bench: every latch node within 50 mV of a rail before the current is read (ipd row, 85 C) | all latch nodes at a rail; ipd 0.168, 0.172, 0.243 uA at tt, ss_cold, ff_hot (row 2) |
| R6 forced-low wake bits counted | windows start at RDY's rise; a deck fails when RDY never rises | dc (dc_convert row) and conv read from RDY's rise; meas/wake.py also refuses an RDY that does not rise on the 16th clock | dc 0.000 % at every corner, RDY at 8.63 us (16 clocks after PD's fall at 1 us). The offset reader (15-bit counter, stuck flag, counting only while RDY) is not built yet (signoff/pending: offset_reader) |
| R7 a dead OTA reads zero offset | offset benches with the CMFB reference at VCMI, every point from .ic, alive checks before any figure, cleared measures | trim and trimsearch decks; planted fault trim_sign_one_node ([[fault]], fails spec:trim_range) | every run of both decks passed its alive checks (output CM within 10 mV: worst 5.8 mV in trim and 9.87 mV in trimsearch, a margin of 0.13 mV, see docs/design-notes.md); the fault fails trim_range (faults check passed; by hand on a patched copy: -19.9 to -24.6 mV at tt). The trim bench proves the DAC alive on its positive side and lets range_mv judge the sign (docs/design-notes.md) |
| R8 binary weights and DNL | every bit from one unit finger (W 0.9, L 5) as mult = 2^k in its own instance | trim bench prints the step at each carry per corner; trimsearch per sample | carries 0.99-1.01 LSB at every corner and temperature (schematic without mismatch); per sample in trimsearch: resid at most 0.092 mV |
| R9 first OTA speed | tail 10 uA, Cc 1.25 pF with a nulling device, second stage 60 uA a side | settle (at -40 and 85 C) and stab rows, both phases | settle 96.1-167.3 ns (row 200); PM(dm) 66.5-71.6 deg, PM(cm) at least 73.8 deg. Still open against the plan's budgets: GBW about 12 MHz (plan 24) and 167 ns at ss 85 C (budget 100); ota1 draws about 174 uA (plan 150) since its CMFB replica grew (docs/design-notes.md) |
| R10 trim range and LSB | 152 unit fingers make the 2.5 uA reference: LSB 0.180 mV at tt, 27 C | trim_range (at -40, 27, 85 C) and offset_trimmed rows | range 19.75-24.65 mV (row 15, plan 16.5); resid 0.0022-0.092 mV over 20 samples (row 0.15) |
| R11 held-code drift | held = residual + PTAT share of the correction + supply + native | trimsearch prints per sample the code, the correction, the residual and the six held points (-40/27/85 C x 1.7/1.9 V) | held 0.034-0.592 mV over 20 samples (row 2, stretch 1: met) |
| R12 CI time | clkgen of hd cells; conv 512 cycles with a coherent fs/512 sine; only measured nodes saved | README, Run times: each bench's time and the whole macro's seconds per clock cycle from the run of `make test` | whole run 25.1 min on 8 cores (158 CPU-min); the whole macro takes 2.24 s a cycle under load and 2.3 s alone, over the plan's 1.5 s (still open, docs/design-notes.md) |
| Issue 4, case 1: strobe vs d·phi2 gates | as R3: CKC rises only after phi2 and both d·phi2 gates are low | own row dac_hold (dc.dac_moves = 0 at every corner) | 0 at tt, ss_cold, ff_hot: fixed |
| Issue 4, case 2: clamps hold the CMFB until RDY | outputs shorted (not clamped) in wake cycles 9-16, so the CMFB settles with the trim applied before RDY | wake bench starts at trim 0, +127, -127, timing the last exit from the 10 mV band | a127/am127 settle in 8.6-9.1 us at tt and ss_cold (row 10): fixed |
