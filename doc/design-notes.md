# Design notes

Each design failure met while building Saccade-Sigma: what failed, its cause, its fix. Figures say the
run that made them; all are schematic simulations unless marked.

## Bias (cells/bias.sch)
- VBPC came out 0.1 V, leaving 0.52 V across the unit stack's main device. Cause: the VBPC diode
  (1/4) was too weak for its 5 uA. Fix: a 2/2 diode; 0.21-0.29 V across the main device.
- The unit current was 4 % low at ss. Cause: the NMOS mirror's output (drain 0.35 V) against its
  diode (0.86 V) with L = 2. Fix: L = 4, now within 2.5 %. No NMOS cascode fits at ss (VBP about
  0.35 V). The unit stack still loses up to 2.5 % at a drain of VDD - 0.35 V (edge of saturation).
- In power-down, minimum-length PMOS leaked 48 nA at ff, 85 C. Fix: 0.42/1 inverter PMOS, L = 0.5
  pull-ups.

## Comparator (cells/comparator.sch)
- +1 mV decided wrongly. Cause: the NAND SR latch hung directly on the StrongARM outputs loaded them
  unequally with its state. Fix: inverters between the StrongARM and a NOR SR latch; ±0.02 mV decides.
- Buffer PMOS (L = 0.15) leaked 97 nA at ff, 85 C. Fix: L = 0.35; the cell leaks 3.9 nA.
- The offset search (benches/cmpoffset.sp, V9) moved its trip point by up to 3 mV from run to run at
  the project's tolerance (reltol 1e-3). Cause: numerical; the StrongARM's regeneration from a sub-mV
  imbalance is below that tolerance. Fix (bench): reltol 1e-6, vntol 1 nV, abstol 1 fA in the deck;
  the nominal offset reads -0.016 mV at tt, ss_cold, ff_hot and at ff, 1.7 V, 85 C (`signoff sim
  benches/crossings.toml cmpoffset --corner x_ff_1v7_hot --samples 0`).
- Record (V9), input offset over mismatch, 200 fixed seeds at tt (schematic, `make cmpoffset200`, that
  is `signoff sim signoff/saccade.toml cmpoffset --corner tt --samples 200`): mean 0.31 mV, sigma
  8.64 mV, -24.2 to +26.6 mV; |offset| median 5.4 mV, 90th percentile 14.2 mV, 6 of 200 over 20 mV,
  1 over 25 mV (sample 153, 26.6 mV). CI's 20 samples (row comparator_offset, at most 30 mV) read
  sigma 5.3 mV, worst 11.4 mV. The model takes sigma 8.6 mV.
- At the crossing ff, 1.7 V, 85 C (V8) the comparator bench decided all four 1 mV cycles the wrong way,
  while the ±100 mV cycles were right (`signoff sim benches/crossings.toml comparator --corner
  x_ff_1v7_hot --samples 0`, before the fix). Cause: the same numerical trip point: with a 1 Ohm source
  instead of 1 kOhm it stayed wrong (so not kickback), with reltol 1e-6 it decided right, 1.07 ns.
  Fix (bench): the deck's tolerances as in cmpoffset, and every run decides at the corner's supply and
  at 1.7 V; the row comparator_decision runs at ss_cold and ff_hot, so the crossing stays a row.
  In the whole-macro decks (reltol 1e-3) a decision on a sub-mV y2 is therefore numerical; inside the
  loop it acts as a comparator offset or hysteresis of about a millivolt, which the loop's noise shaping
  suppresses (the comparator's own offset over mismatch is several mV, below).
- With the trim DAC and the bias redrawn for W1 and W3 (628bbba), the comparator's SR latch did not
  settle one way in the dc bench at ss, -40 C; its nodes D, DB, SP and SN had no load but the
  devices'. Fix: estimated wire loads, 5 fF on D and DB, 2 fF on SP and SN, until the comparator is
  drawn.

## Switched-capacitor networks (cells/scnet1.sch, scnet2.sch)
- scnet2's transmission gates at 1.3/2.6 um gave Ron·C of 4.15 ns at ss, -40 C (R2 allows 5). Cause:
  narrow low-Vt devices lose more at ss. Fix: 1.5/3 um; 3.52 ns worst.

## First OTA and the trim DAC (cells/ota1.sch)
- Bits sized by width broke the binary ratio: bit 2 came out 49 % low. Cause: the kit's model picks its
  bin, and a width-dependent Vt term, from the total W (R8's failure). Fix: every bit, the reference
  and the tail are one unit instance times `mult`; the kit's mismatch scales as 1/sqrt(l·w·mult), one
  draw a bit. Carries are now within 0.99-1.04 LSB at every corner.
- A CMFB that sensed the output CM and drove the first-stage loads was positive feedback through the
  inverting second stage (found by reading the loop). Fix: the CMFB acts on the second stage's PMOS
  sources; the first stage's CM is set by its own loads.
- The output CM sat +23 mV off against VBP as the CMFB reference. Cause: the second stage's source
  lost 12 % of its current at low Vds against the reference's 0.66 V. Fix: a replica reference.
- With the pair's n-well at its source, the pair had 46 mV of Vsd. Fix: n-well at VDD.
- Loop gain 55 dB at tt and 33 dB at ff, 85 C (first cut). Cause: the first stage's output CM at
  0.80 V left the pair (source about 0.97 V) 0.15 V of Vsd, and the L = 0.6 pair had a low output
  resistance. Fix: loads 4/1 (X at 0.63 V) and pair L = 1.5: 75-76 dB at every corner.
- A second stage with an NMOS tail had no headroom once X was lowered. Fix: plain common-source output
  devices mirrored from the loads (24 units), with a CMFB reference copied from them.
- Phi1 ringing of 27-34 % with Cc = 0.8 pF (feedback factor about 0.95, light load), and 16-23 % at
  ss, -40 C with a 2/0.5 nulling device. Fix: Cc = 1.25 pF and a 2.5/0.5 nulling device.
- The offset search found 5 of 20 mismatch seeds "not alive": output CM 10.5-15.0 mV off its
  reference at code 0 (R7 allows 10 mV; `signoff run signoff/saccade.toml`, trimsearch, tt). Cause,
  from a deck written for the purpose and not kept (the trimsearch circuit at code 0 printing CMC, VPR
  and the output CM, run with `signoff sim` over 20 samples at tt, schematic):
  the switched-capacitor CMFB copies the replica's error to the output 1:1, so the replica's mismatch
  (one M6 unit and two M7 units, sigma 4.7 mV) and the CMFB switches' charge injection (4 mV: at the
  0.45-0.55 V of VCMREF and VPR in this bench the 1/0.15 NMOS carries 6 times the PMOS's channel
  charge) stood in full. Fix: a replica of 8 units a side (40 uA, so ota1 draws about 174 uA against
  the plan's 150; the idd row is 400) and 0.42/0.15 NMOS in the CMFB gates: CM error -0.3..6.7 mV,
  sigma 2.0 mV over the same 20 seeds (that deck, schematic, tt). Over every point of the search and
  the held points (-40/85 C, 1.7/1.9 V) trimsearch now prints cm_err_worst_mv: 3.9-9.87 mV over the 20
  samples (`signoff run signoff/saccade.toml`, schematic), so the worst sample passes the 10 mV alive
  check by 0.13 mV (V7).
- On ota1's extraction the same check refused a sample: trimsearch at tt, sample 18, "output CM error
  11.16 mV at code 0: OTA not alive" (`signoff run signoff/saccade.toml`, extracted ota1 with 2/2
  CMFB devices and 10x10 um refresh caps). Cause, from a deck written for the purpose and not kept
  (the trimsearch circuit at code 0 for 3.5 us, printing the output CM error and CMC - VPR, run with
  `signoff sim` over 20 samples at tt): the error is k·(CMC - VPR) + c within 0.1 mV, where CMC - VPR
  is the replica's mismatch in current over the CMFB devices' gm, k grows with the ratio of sense to
  refresh capacitance and with the gate capacitance on CMC (schematic: 1.18 with 10x10 refresh caps,
  1.02 with 14x14), and c is the switches' charge (CMFB gates of 0.42, 0.63 and 0.84 um hardly move
  it). Attempts (CM error at code 0 over the 20 samples, that deck):
  1. CMFB devices 2/2, refresh 10x10 (extracted): -5.0..+11.16 mV, sigma 3.81 mV.
  2. CMFB devices 8/2, four times the gm per current (extracted): -1.5..+7.07 mV, sigma 2.19 mV.
  3. CMFB devices 8/2 and refresh caps 14x14 (extracted): -1.43..+5.83 mV, sigma 1.85 mV. Kept.
  Schematic variants that gave less for their cost (sigma over the 20 samples; 3.18 mV at attempt 1):
  devices 4/1 2.35, 4/2 2.36, 2/1 3.11, 6/1.5 2.02, 8/2 1.93 mV; a half-scale replica 1.88 mV but
  50 uA more (idd about 398 of 400 uA); 8/2 with a 3/8 replica 1.70 mV (a count the layout's paired
  rows cannot draw). Over every point of the search and the six held points trimsearch now prints
  cm_err_worst_mv 0.31-6.49 mV over the 20 samples, worst sample 18 (`signoff sim
  signoff/saccade.toml trimsearch --corner tt --samples 20 -j 4`, extracted): 3.51 mV of margin
  against the 10 mV alive check. The CMFB devices' gate capacitance on CMC (2-3 pF, estimated, against the
  0.2 pF sense caps) left the margins in place: stability_dm_trim 60.87 deg, stability_cm 96.90 deg at
  ff_hot (`signoff sim signoff/saccade.toml stab --corner ff_hot --samples 0`), settle 166.9 ns and
  settle_trim 173.4 ns at ss_cold 85 C (`signoff sim signoff/saccade.toml settle settle_trim --corner
  ss_cold --samples 0`), all extracted.
- GBW about 12 MHz (estimated from gm and Cc; plan 24 MHz) and a full-scale step that settled in
  167 ns at ss, 1.7 V, 85 C (schematic), with the second stage 24 copies of the load unit: about 1 pF on
  each first-stage node (V6). Fix: the second stage on PMOS unit stacks of the bias convention with
  its own 4/1 output unit (M6), no copy of the load unit on X, a CMFB on NMOS devices beside M6 and a
  quarter-scale replica. On the extraction the phase margin at trim +/-127 then fell to 53.7 deg at
  ff, -40 C (M6 16 units, nulling device 2.5/0.5). Attempts (stability_dm_trim at ff_hot -40 C and
  settle at ss_cold 85 C, extracted, `signoff sim signoff/saccade.toml stab --corner ff_hot` and
  `settle --corner ss_cold`):
  1. M6 16 units, nulling 2.5/0.5: 53.7 deg, 173 ns. Nulling 1.5/0.5: 56.3 deg, 160.6 ns; with Cc
     29x29 um: 64.3 deg but 234.8 ns.
  2. M6 24 units (stacks 40, replica 20), nulling 2.5/0.5: 60.3 deg, 157.0 ns; 1.5/0.5: 63.0 deg,
     179.6 ns; Cc 26x26 with 2.5/0.5: 62.5 deg, 176.9 ns; with 2.2/0.5: 63.05 deg, 181.3 ns.
  3. M6 24 units, nulling 2/0.5, Cc 25x25: 61.3 deg, 166.4 ns. Kept: the margin at ff, -40 C against
     the settling at ss, 85 C; the 160 ns aim is missed by 7 ns, the row (200 ns) is met.
  ota1 now draws about 266 uA at tt (an estimate from its sizes in cells/ota1.sch: tail 10, second
  stage 2x100, replica 50, trim reference 2.5, cascode biases 3.75); the idd row measures 348.1 uA for
  the whole macro (`signoff run signoff/saccade.toml`, extracted ota1).
- 1/f noise of the loads was over the plan's budget: ota1's in-band input-referred noise (differential,
  10 Hz-7.8 kHz, .noise) was 34.4 uV rms at tt with 4/1 standard NMOS loads, 99 % of it their 1/f
  noise (V2; .noise on ota1 alone, schematic). Fix: low-Vt 2/4 load units, split 5:4 between the diode and the cross-coupled half (the
  cross half 0.8 of the diode half, so the first stage's gain is defined: V3): L = 4 and low Vt give
  3x less 1/f current than the standard device for the same area and 4x less than L = 1; low Vt also
  puts X about 0.11 V lower, which the pair gets as headroom. Now 5.01-5.91 uV rms at
  every corner and both temperature ends (1/f 4.64-5.23 uV, thermal 1.89-2.75 uV; worst ss_cold 85 C),
  with each pair device's Vsd - Vdsat at least 353 mV (ff_hot 85 C) (noise bench, row ota1_noise at
  most 10 uV, `signoff run signoff/saccade.toml`, extracted ota1). The largest contributors at tt,
  85 C are the loads (2.68 and 2.40 uV each) and the pair devices (2.04 uV each).
- Record (V3), open-loop DC gain over mismatch, 200 fixed seeds at tt, ss_cold and ff_hot (ota1
  extracted, ota2 schematic; `make gain200`, that is `signoff sim signoff/saccade.toml gain --corner C
  --samples 200 -j 2` for C in tt, ss_cold and ff_hot; the bench runs one temperature a corner: 27,
  -40 and 85 C; 2026-12-25, with the 8/2 CMFB devices). Min, median, max: ota1 79.12, 80.51,
  82.00 dB at tt; 75.91, 77.49, 79.32 dB at ss_cold; 81.58, 82.83, 84.17 dB at ff_hot. ota2 76.73,
  78.01, 79.67 dB at tt; 73.70, 75.18, 77.09 dB at ss_cold; 79.08, 80.24, 81.71 dB at ff_hot. Of 200
  samples at each corner, none of either OTA is negative (at or below 0 dB) and none is under 50 dB.
  The least ota1 is sample 195 at every corner; the least ota2 is sample 160 at tt and ff_hot and 110
  at ss_cold.

- The trim DAC's carries were not binary under mismatch (design review W1): over 20 samples at tt the
  63-64 carry stepped -0.12 to 2.00 LSB, one sample backwards. Cause: 0.9/5 unit sinks at about 16 nA
  run in weak inversion (gm/Id about 27/V), so each unit's current varied by about 4 %. Fix: unit 1.5/20
  (gm/Id about 18/V, 30 um2 a unit, about 1.5 % a unit), the reference MR 152 such units for 2.5 uA;
  the bits, sign switch, cascode and tail scaling as before. The trimdac bench (ota1 at unity gain by a
  DC servo, codes 0 and each carry 2^k - 1 -> 2^k of both signs) judges the least and largest carry
  step over 20 samples (rows trim_step_min, trim_step_max). Record, `make trim200` (`signoff sim
  signoff/saccade.toml trimdac --corner tt --samples 200 -j 2`, ota1 extracted, 2026-12-26): every
  step of all 200 samples between 0.075 mV (sample 199, -63 -> -64: 0.45 LSB) and 0.2474 mV (sample 34,
  63 -> 64: 1.47 LSB); the least step falls at +/-63 -> 64 in 67 samples and at +/-31 -> 32 in 48;
  monotonic in every sample, none over the 0.30 mV row. About 5 min of wall time on two threads.
- The trim reference added 2.4 uV of ota1's noise at code 127 (W4): one 2/2 PMOS unit, its noise
  current scaled to the DAC. Fix: the reference unit as four 4/2 units in series (a 16/8 device, the
  same current), for about 1 uV at code 127; the noise row's figures are under Integration and benches.
- The PMOS unit stacks' lower devices sat at or below the edge of saturation (W3: tail 0 mV of
  Vds - Vdsat at tt, -10 mV at ss, -40 C; the half unit MCB1 -30 mV). Cause: 2/2 units at 2.5 uA have a
  Vdsat close to the cascode's gate drop. Fix: 4/2 units (Vdsat about 0.1 V lower at the same current)
  in ota1, ota2 and bias, 2/2 for the half unit MCB1, and the bias cell's VBPC diode MP3 2/2 against
  them. The opmargin bench prints the least |Vds| - |Vdsat| of every mirror, cascode and signal device
  of bias, ota1 and ota2 at codes 0 and +/-127 and outputs 0 and +/-0.7 V (own row op_margin, at
  least 50 mV, every corner, -40 and 85 C): least 63.1 mV, xo2.xm6cb at ff_hot, -40 C, output
  +0.7 V (`signoff sim signoff/saccade.toml opmargin --corner C --at temp=-40,85`, ota1 extracted);
  with MP3 drawn as the 4/2 unit (fault vbpc_diode_copied_unit) ota1's MCB1 falls to -4.4-17.9 mV
  (schematic, every corner). The first cut of the bench judged outputs about 0.45 V, the input common
  mode: there a 0.7 V differential swing put OUTN at 0.1 V and the output cascode at -203 mV; the
  bench now holds VCMREF at 0.85 V, as the macro does.
- With the trim reference's gate VN pulled to VSS in power-down, the trim would come back with the
  reference's gate capacitance (152 units of 1.5/20) charged from 2.5 uA after PD's release. Fix:
  IREF flows into MR (MPK, MPV) in power-down, so VN stays near its level (a new port IREF on ota1,
  joined to the macro's IREF; the bias cell's mirrors take IREF through MSW, open in PD). From a deck
  written for the purpose and not kept (the wake bench's start a at code 127, ss_cold 85 C, schematic,
  v(xdut.xi1.xota.vn) saved; `ngspice -b` on signoff's run.sp): VN's cycle mean comes within 0.3 mV
  (about 0.1 mV of offset at code 127, at gm/Id 18/V) of its level before RDY about 6 us after PD's
  release, before RDY at 7.6 us; when conversion starts at RDY it steps by 6 mV and is back within
  0.3 mV about 2.5 us (5 clock cycles) later, against the 384 cycles a sinc3 decimator at OSR 128
  takes to its first settled output. No row judges the trim at wake.
- The trim search never crossed a major carry (its codes stayed at 23 or under). Fix (deck): after the
  native search and its held points the deck adds an input offset (vadd) that puts Vos at code 0 at
  63.5 LSBs and searches again, so the code lands at the 63-64 carry (-63 or -64 in every sample of
  the run below); the residual row judges the worse of the two searches. The first cut's added
  offset did not take: an alter before the deck's reset was undone by it; it is now set after the
  reset. Figures, 4 samples at tt, schematic (`signoff sim signoff/saccade.toml trimsearch --corner tt
  --schematic --samples 4 -j 2`): code at the carry -64..-63, residual there 0.021-0.071 mV, native
  0.018-0.030 mV.

## Second OTA (cells/ota2.sch)
- ota2 is ota1's topology scaled to its load (the same 10 uA tail, a sixth of the second stage) and
  had the same 1:1 cross-coupled loads in the first cut: the same fix as ota1 (V3), split low-Vt 2/4
  loads with the cross half 0.8 of the diode half; the gain bench's record is under the first OTA.
- With the second stage on unit stacks the phase margin in phi1 fell to 38.95 deg at ss, -40 C (Cc
  16x16 um, nulling device 2/0.5; stab bench, `signoff sim signoff/saccade.toml stab --corner
  ss_cold`). Fix: Cc 22x22 um (0.97 pF) and a 0.7/1 nulling device: least stability_dm 67.3 deg at
  ff, -40 C.
- The common-mode kick of the stab bench came back only to 17 mV off VCM in integ2 at ff, -40 C (the
  bench allows 10 mV). Cause: the channel charge of the 1/0.15 CMFB gates at VCMREF and VPR. Fix:
  minimum gates, 0.42/0.42, as in ota1.

## Layout of ota1 (layout/ota1.tcl, layout/merge.py)
- Magic's extraction lists every finger as its own device (815), so neither the rows' decks nor the
  stab bench's node names matched the schematic. Fix: layout/merge.py merges parallel fingers of one
  gate, source and drain net into one instance with mult, as the schematic writes them, and names each
  after its schematic instance (815 -> 114 devices, 106 named), with tests.
- merge.py read the extraction's perimeters with float() and failed on ps=1.0281k once the layout
  grew. Fix: SPICE numbers are read with their scale suffix, with a test of a garbled one.
- On the extraction the stab bench's differential loop read a margin from a common-mode response: the
  drawn halves are not equal, and Tian's one-sided injection mixed the two loops. Fix (bench): the
  differential loop is read from the two halves' difference, the common-mode loop at the outputs'
  mean.
- Area: the first full drawing took 49,566 um2; rows ordered by their nets, capacitors in two strips
  and shared spine columns gave 34,377 um2; after the redesign (split loads, M6 with its replica,
  40 PMOS stacks, CMFB devices 8/2, 14x14 refresh caps) ota1 was 54,391 um2 (`signoff run
  signoff/ota1.toml`, figure ota1.area_um2); redrawn, 28,098 um2 (below).
- The extraction of the generators' subcells, not flattened, counted junction areas unequally between
  mirrored nodes (W2: OUTP 37.8 against OUTN 19.5 um2, YB 63.8 against YA 36.0 um2), and two builds of
  one commit wrote it in different orders (W13: the generators name their subcells at random, Magic
  writes in its own order), which the chaotic loop turned into other bit patterns. Fix: extract.tcl
  flattens before extracting; merge.py writes one canonical order, each device under its schematic
  name (or XU1... by its nodes), capacitors C1... by their nodes; tests/test_layout_build.py builds
  twice from clean folders and compares the bytes (about 6 s). On the old drawing, flat, every pair's
  junction areas agreed within 0.8 % and the total capacitances moved under 1 % but OUTN's (+3.4 %).
- The old drawing missed the mirrored-net check (layout/symmetry.py, `make symmetry`: junction area and
  total capacitance within 2 %, each coupling within 2 % or 1 fF): 0 of 9 pairs, OUTN-VPR 31.62 fF
  against OUTP-VPR 0.44 fF, OUTP/OUTN total 15.3 % apart (W5). Fix: ota1 redrawn (below).
- The redraw (W5), layout/ota1.tcl drawing every device itself, flat: the right half is the left half
  mirrored with each net for its partner; the loads' diode and cross halves, the pair and M6
  common-centroid (each pair of devices' centroids coincide); the trim array 31 rows of 9 units 1.5/20
  with dummy fingers at both row ends and dummy rows top and bottom, each bit and MR point-symmetric
  about the centre unit (bit 0 the centre, bit 1 above and below it, bit 2 the centre column, bit 3
  round them); tracks mirrored about a supply (X1/VSS/X2 in the loads, X1/VDD/X2 over the pair,
  YA/VSS/YB in M6); VPR between VDD lines along its length; guard rings strapped in metal 1; the
  capacitors over the trim array. ota1.area_um2 = 28,098 um2 (227.7 x 123.4 um; 54,391 before).
  Failures on the way, each found by LVS or the symmetry check: a cluster's lowest track on N2's tap
  line (VSS shorted to VCASN; the cluster raised 0.4 um); the SK riser's via on the stack row's VBPC
  line (riser ended 0.5 um lower); ports dropped from the extraction as point labels (each on a
  0.2 um box); the VDD shield over the pair drawn before the tail stacks got no vias (drawing order);
  first cut 5 of 9 pairs: INP-VSS 3.63 against INN-VSS 4.68 fF (a VDD line either side of the input
  lines), OUTP/OUTN, RBP/RBN and RTP/RTN couplings to VSS and RSR 1.3-3.7 fF apart, since the
  point-symmetric array is not mirror-symmetric under the capacitors (a VSS metal-2 shield over the
  array), VPR-PREB 9.9 fF (full-length VDD lines beside VPR: 0.48 fF). Now 9 of 9 pairs (`make
  symmetry`, extracted): worst total capacitance X1/X2 142.60/143.12 fF (0.4 %), worst coupling X1-TS
  1.44 against X2-TSB 0.61 fF; OUTP-VPR 2.00 against OUTN-VPR 1.90 fF.
- The small devices' wiring tracks were first assigned by packing each net's span onto the fewest
  tracks in the script, a channel router in all but name. Fix: each cluster's tracks are a hand-written
  table in the script; the drawing is the same to the byte (the merged extraction compared with
  `cmp`, the GDS record by record apart from its dates).

## Clock generator and wake (cells/clkgen.sch)
- The hd library's delay cells are too fast for a 3 ns gap at ff (dlygate4sd3_1: 0.34 ns; about 8 a
  phase would be needed, past the 30-cell budget). Fix: each phase's NAND4 discharges a MIM capacitor
  (0.93 pF in all, about 450 um^2) to set the gap; a second NAND4 with a capacitor ends P1/P2 later
  so that P1E/P2E fall first. Gap 3.8 ns at ff, 1.9 V, 85 C and 3.5 ns at ff, -40 C (clkgen bench).
- CKC gave a runt as RDY rose (the clkgen bench caught it at every corner). Cause: CKC = not(AN1)·L1·RDY
  and RDY rose before the capacitor-loaded AN1 had settled. Fix: CKC = CLKB·L1·RDY, 1-2 ns of margin.
- buf_4 drivers gave 1.4 ns edges at ss on 0.2 pF. Fix: buf_8/inv_8 on P1, P2 and their inverses.
- The kit's xschem symbols nand4b_*/nand4bb_* drop the A_N pin when netlisted; CLKB is a separate
  inv_1 instead.
- Wake from a power-down entered while converting failed at -40 C: RDY rose 7 ns after PD's release
  instead of 16 cycles later (wake bench, start b). First read as trapezoidal integration corrupting a
  dfrbp latch at the release of its reset (the same deck with a 0.02 ns step, or with Gear
  integration, reset cleanly), and every deck ran with Gear integration for a while. The cause was the
  one found later for the miscount at ff, -40 C (V1, under Integration and benches): Gear only hid it.

## Integration and benches
- Whole-macro decks ran at 14 s a clock cycle. Cause: ngspice's largest step defaults to the .tran
  step (0.2-2 ns). Fix: a largest step of 5 ns (1 ns for settle and stab); the dc bench runs 342 cycles
  in 6.5 min at tt, 1.1 s a cycle, and settle figures agree within 2 ns with a 0.2 ns largest step.
- The settle bench first read a step of -0.013 V. Cause: the measure took the step's start at phi2's
  rise itself, where the switches kick y1 by -0.5 V; the kick is physical. Fix (measurement): the step
  starts 2 ns before phi2's rise.
- The stab bench read 33.5 deg for int2 in phi1 at ss, 85 C after a change in ota1 alone (64.3 deg
  before). Cause (measurement): the phi1 window of y2 ended 2 ns before P1E's mid-swing, inside the
  kick of the comparator's reset and the early phase's edge, which starts 3.5 ns earlier; the kick set
  the final value, and the estimator read the flat tail as ringing. Fix: windows end 10 ns before the
  early phase falls (meas/stab.py), with a test built on that record's shape; the same records now read
  65.6-73.8 deg at every corner and temperature (`python3 -m meas.stab RECORD` on the stab records of
  `signoff run signoff/saccade.toml`). The estimator's docstring said it used the decrement once the
  first overshoot reached 10 % of the excursion; the code, and the test of a kick's own overshoot, use 1 %;
  the docstring now says 1 %.
- The wake bench at ff, 1.9 V, -40 C never finished: its first start (VDD ramped from 0 with PD high)
  sat in ngspice's gmin stepping for 33 min of CPU at the operating point (`signoff run
  signoff/saccade.toml`). Cause (bench): the bench's references, VCM and input stood at full level on a
  macro whose VDD was 0 V, forward-biasing the switches' junctions (3 mA at the operating point), and the
  supply-charge integrator (a current into a capacitor alone) had no DC path. Fix (benches/macro.inc):
  every bench level ramps with VDD, as circuits on the same supply would, and the integrator starts at
  0 V with a 1 TOhm path; the operating point now converges at once.
- The wake bench at ff, 1.9 V, -40 C passed with RDY after 4, 8 and 12 clocks in three of its six
  starts (a127, am127, c1), so those starts looked fast (`signoff run signoff/saccade.toml --only
  faults`, its clean run). Fix of the measurement first: meas/wake.py refuses a run whose RDY does not
  rise on the 16th clock after PD's fall, so a wrong count can no longer pass as a fast wake. Attempts
  that did not find the cause (the wake deck at ff, schematic): largest step 2 ns and 1 ns, reltol
  1e-4, trtol 1, the .ic line dropped; each moved which starts miscounted. Cause (V1): a simulation
  artefact, not the counter. The kit's SPICE of the sky130_fd_sc_hd cells has no junction areas and no
  wiring capacitance, so a latch's internal nodes hold about 2 fF and Newton lands a master latch in
  its other state at the first steps after a clock breakpoint (clkgen alone at ff, 1.9 V, -40 C with
  an ideal supply: 3 of 8 starts, offset by k x 37 ps, miscounted; with 1 fF on every node all
  counted right). Fix: the hd cells simulate from the kit's layout extracted with capacitance (ad/as,
  pd/ps and wire capacitors; signoff/saccade.toml lists each as a cell with parasitics "c"), and
  clkgen is a level above them. With trapezoidal integration and the KLU solver the wake bench puts RDY
  on the 16th clock in all six starts at ff, 1.9 V, -40 C (7.63 us each) and at 85 C (`signoff run
  signoff/saccade.toml`, wake, ff_hot); the startup row is met at every corner and both temperature ends: 8.62-8.63 us, RDY's
  16th clock, with ota1 extracted.
- stability_cm could not fail (V4): the ringing estimator printed its 73.8 deg bound whenever it saw
  no ringing, so a CMFB that did not act read the same. Fix (bench): the loops are measured in .ac,
  each OTA in its integrator with the loads of phi1 and of phi2 and the CMFB control node given a DC
  path for the operating point only: Tian's injections break the differential loops; the CMFB loop,
  which closes inside the cell through the sense capacitors, is read from the closed-loop response to
  a common-mode signal injected at the outputs, and a transient common-mode kick must move the output
  common mode by at least 30 mV and come back within 10 mV of VCM after 10 cycles, or the run fails.
  The same bench and settle_trim run at trim codes +127 and -127 (V5).
- The Ron·C rows ran at -40 C only (V10); mobility-limited switches are slowest hot. They now run at
  ss_cold at -40 and 85 C: 3.52 ns worst at -40 C (transmission gates and clamps) and 3.77 ns at 85 C (VREFP),
  VCMI 3.71 and VREFN 3.01 ns at 85 C, each worse hot than cold but the gates (`signoff run
  signoff/saccade.toml`, switch bench, schematic).
- The crossings (V8), each block's shortest bench at ss, 1.7 V, -40 C; ff, 1.7 V, 85 C with res and
  cap low; ss, 1.7 V, 85 C with res and cap low; ff, 1.9 V, -40 C with res and cap high (`make
  crossings`, that is `signoff sim benches/crossings.toml BENCH --corner C --at temp=T --samples 0`
  with T the crossing's temperature):

  | crossing | ss, 1.7 V, -40 C | ff, 1.7 V, 85 C, RC low | ss, 1.7 V, 85 C, RC low | ff, 1.9 V, -40 C, RC high |
  |---|---|---|---|---|
  | clk_gap, ns (at least 3) | 7.59 | 4.30 | 7.14 | 3.99 |
  | ronc tg / clamp / vcmi / vrefp / vrefn, ns (at most 5) | 3.52 / 3.52 / 2.99 / 3.44 / 2.40 | 1.49 / 1.49 / 2.57 / 2.78 / 2.04 | 2.34 / 2.34 / 3.71 / 3.77 / 3.01 | 1.09 / 1.09 / 1.39 / 2.37 / 1.24 |
  | comparator_decision, ns (at most 50) | 1.95 | 1.07 | 1.54 | 1.20 |
  | comparator offset, nominal, mV | +0.016 | -0.016 | -0.016 | -0.016 |
  | trim_range, mV (at least 15) | 20.19 | 24.83 | 24.62 | 19.86 |
  | settle, ns (at most 200) | 116.9 | 110.4 | 119.3 | 116.0 |
  | stability_dm / _trim, deg (at least 60) | 75.32 / 70.52 | 71.01 / 66.98 | 74.16 / 69.77 | 69.64 / 65.55 |
  | stability_cm / _trim, deg (at least 45) | 100.63 / 104.75 | 97.13 / 100.72 | 97.97 / 101.77 | 99.55 / 103.58 |

  Every block works and meets its rows at every crossing, and the common-mode kick came back within
  its band at each (2026-12-25; trim, settle and stab on ota1's extraction, the rest schematic; each
  run at the crossing's own temperature: the target first ran without `--at`, so the rows' `at`
  lists replaced it; fixed in the Makefile). Before the comparator's fix below, its 1 mV decisions came out inverted at
  ff, 1.7 V, 85 C. That case is under the comparator; the row comparator_decision runs at ff_hot and at 1.7
  V in each run, so it stays a row.
- The planted fault (the trim sign switch steering both signs to X1) raised an error instead of failing
  trim_range: the trim bench's alive check demanded the right sign on both sides (-16 as well as +16),
  so it refused the run, and its LSB was the mean over -127..+127, about 0 under that fault. Fix: the
  trim bench proves the OTA and the DAC alive on the positive side (a mean step of at least 0.02 mV and
  a +16-code step of 16 LSB +/-30 %, right sign) and lets range_mv judge the negative side, where a
  wrong sign gives a negative range; trimsearch keeps the two-sided check.
- The whole macro took 2.3 s per clock cycle on one thread (conv at tt alone: 536 clock periods in
  20.8 min of CPU, `time make convert`), against the plan's 1.5 s (R12) and 1.2 s with its parasitics
  (V14). Cause: Gear integration, chosen for the wake decks (above), is slower than the trapezoidal
  runs. Attempts (conv at tt, CPU seconds per clock cycle, one thread, with other runs beside it):
  1. Gear, schematic ota1: 2.3 s; Gear with ota1 extracted: 4.7 s.
  2. Trapezoidal integration with the default sparse solver once V1 was fixed at its cause: 2.3-3.2 s.
  3. Trapezoidal integration with KLU (signoff/saccade.toml, [spice] options "method=trap klu"):
     about 1.8 s under a whole run's load on an earlier machine of this kind; the extracted and the
     schematic ota1 ran alike, so the time is the whole macro's, not the extraction's.
  The latest machine is slower: a whole run took 46.8 min of wall time and 329 CPU-minutes (`time
  signoff run signoff/saccade.toml`, 8 cores; 147 CPU-minutes on the earlier machine for the same
  decks before the last ota1 change, which costs nothing measurable: idd at tt ran 3.8 min before it and
  3.95 min after, side by side). There the whole macro takes 3.3 s a cycle on one thread (idd at tt,
  72 cycles in 3.9 min); 3.0 min without the hd cells' extraction and 2.9 min with every block
  schematic (`signoff sim signoff/saccade.toml idd --corner tt -j 1`, three runs side by side).
  Also tried: the clkgen bench (48 CPU-minutes in a whole run, its 0.2 ns largest step over 14.5 us)
  with a 0.5 ns largest step ran in 5.0 min instead of 7.6 min at ff_hot -40 C, but read the gap as
  3.067 instead of 3.204 ns (`signoff sim signoff/saccade.toml clkgen --corner ff_hot --at
  temp=-40`, on a copy): the step moves the figure by more than its margin's tenth, so it stayed
  at 0.2 ns until attempt 6 below.
  Where the time goes (idd at tt with `rusage all` added to a copy of the deck, through `signoff sim`):
  14,029 time points for about 72 cycles (195 a cycle against the 100 that the 5 ns largest step
  forces; 2,026 rejected), 61,232 Newton iterations (4.4 a point), and device evaluation 173 s of the
  224 s (2.8 ms an iteration; factoring 23 s, solving 6 s). Next: fewer iterations a point and fewer
  rejected points, not the solver.
  4. Largest step of the whole-macro decks (idd at tt through `signoff sim` on copies of benches/idd.sp
     with `rusage all`, one thread, 2026-12-25): 5 ns (as built) 14,004 time points, 61,096 Newton
     iterations, 237 s; 20 ns 9,627 points, 48,639 iterations, 190 s; 50 ns 8,729 points, 45,245
     iterations, 191 s; idd_ua 348.06-348.07 in all three. With 20 ns, vntol 1e-5 and abstol 1e-10
     as well: 47,196 iterations (no gain); with trtol 14: 38,039 iterations and 6,517 points, but idd
     349.65 uA (+0.45 %). Rejected: the wake bench with a 20 ns largest step at ff_hot, -40 C
     (`signoff sim` on a copy of benches/wake.sp) raised RDY after 14 clock edges from PD's fall
     instead of 16 (the three starts from a VDD ramp counted right; the start from a power-down entered
     while converting did not): the counter's flops lose a state at the larger step, as in V1. The 5 ns
     step stays; it is part of what makes the hd cells count right at ff, -40 C.
  5. Device bypass (`bypass=1`: ngspice skips a device whose terminal voltages moved less than the
     tolerances; `ngspice -b run.sp` with `rusage all` on copies of the decks of the last whole run,
     build/signoff/saccade/spec/BENCH/CORNER/run.sp, so ota1 and the hd cells extracted, one thread,
     2026-12-26): idd at tt over 30 cycles 62 s instead of 90 s alone, idd_ua 348.066
     against 348.069 over the deck's 72 cycles; clkgen at ff_hot, -40 C 6.4 min, gap 3.202 ns.
     Rejected: on the trim search (tt, sample 4) it moved the residual by up to 0.008 mV, the held
     points by up to 0.027 mV and the worst common-mode error from 0.87 to 2.0 mV, where the same
     deck without bypass gives every offset within 0.1 uV (and the common-mode error within 0.013 mV)
     at 0.5, 1 and 5 ns largest steps. The skipped evaluations are as large as what the offset rows
     read.
  6. The block benches' steps, each against a finer run of the same deck (copies run as in attempt
     5, side by side, 2026-12-26; ota1 extracted in trim and trimsearch, the hd cells extracted in
     clkgen and the whole macro, as in the whole run):
     - trimsearch, 5 ns largest step instead of 1 ns: code, residual, correction and the six held
       points within 0.1 uV of a 0.5 ns run (tt, sample 4); 1.1-1.9 min a sample through `signoff sim
       signoff/saccade.toml trimsearch --corner tt --samples 3`, against 3.0-3.7 min in the last whole
       run, and samples 1-3 read the same held offsets to 0.01 uV.
     - trim, 5 ns: range and steps within 0.001 LSB of the 1 ns run (tt, 85 C), 1.8 min to 0.5 min;
       `signoff sim signoff/saccade.toml trim --corner tt --at temp=85` reads 24.6399 mV as before.
     - clkgen, trtol 1 (the edges held to a tighter truncation error) with a 2 ns largest step instead
       of a fixed 0.2 ns step: gap 3.207 ns at ff_hot, -40 C against 3.204 ns at 0.2 ns and 3.210
       ns at a fixed 0.05 ns step; RDY within 0.02 ns, the clock generator's current within 0.1 % and
       its power-down current (0.7 nA) within 2 %; 2.2 min instead of 7.6 min. `signoff sim
       signoff/saccade.toml clkgen --corner tt --at temp=-40`: 2.7 min (10.6 min in the last whole
       run), gap 5.11 ns (5.14). The earlier 0.5 ns step without trtol read 3.067 ns.
     - settle, trtol 1 with a 5 ns largest step: 166.54 ns against 166.89 ns at 1 ns (ss_cold, 85 C)
       in the same time (3.2 and 3.4 min): no gain, kept at 1 ns.
     - the whole macro at a 10 ns largest step (wake at ff_hot, -40 C, all six starts): 8.9 min
       instead of 10.0 min, RDY on the 16th clock in every start but read 3.4 ns earlier: 11 % for a
       step that attempt 4 showed to be near where the counter miscounts; kept at 5 ns.
  The 1.2 s a cycle is not met: pending row runtime_per_cycle, with its best figure.
- The noise deck failed under KLU: ngspice's .noise does not run on that solver. Fix: the deck sets
  the default sparse solver back after the configuration's options (.option sparse), and says so.
- The settle measure took y1 at the normal end of phi2 as the final value and called a step settled
  once it moved by under half the band over the window's last 10 ns, so a slow tail of up to about 1 %
  of the step passed (design review W10). Fix (decks and measurement): settle.sp runs to RDY's rise,
  then on to a quarter cycle into the next clock's high half (the step's phi2), and there sets CLK's
  source to its high level (ngspice's stop, alter and resume: the netlist is the one before), so that
  phase lasts to the run's end, 0.75 us past its normal end; the run ends 18.25 cycles after PD instead
  of 21. A stop at a fixed time failed at ff, -40 C on the schematic, where RDY rises on the 15th
  clock, not the 16th (the step's phi2 there is held 1.25 us). settle_trim.sp holds every phase line
  at its phase-2 level from 900 ns, inside that phi2 (0.01 Ohm against the line's 100 Ohm, no current
  before). meas/settling.py takes
  the held record's end as the final value and the 0.1 % band about it from phi2's rise; it returns
  the whole held phase when y1 still moves by more than a tenth of the band over the hold's last
  third, and meas/settle.py refuses a record whose phi2 falls or whose phi1 rises after the step, or
  whose hold is under 500 ns past the normal end. Each prints the error at the normal end as
  p2end_err_ppm. A step of 10 ns with 0.5 % of it still to come at 1 us (0.40 % short at the normal
  end; the old rule read 69 ns) now reads the whole phase, and the same tail at 150 ns reads 241 ns
  (tests/test_meas.py, tests/test_windows.py). Figures, schematic (`signoff sim signoff/saccade.toml
  settle --schematic`, and `settle_trim --corner ss_cold --at temp=85 --schematic`): settle 103.95
  and 130.50 ns at tt, -40 and 85 C (103.95 and 130.51 ns by the old deck and measure), 138.02 and
  164.21 ns at ss_cold (163.94 ns at 85 C), 109.82 and 100.67 ns at ff_hot (109.81 and 100.69 ns);
  settle_trim 170.94 ns (170.87 ns); the error at the normal end of phi2 is at most 20 ppm of the
  step in every run.
- A 0 V source in series with ota1's INP and phase lines driven through B sources in integ.inc (the
  first attempt at W4 and W10), each harmless alone, together made stab's held operating point fail
  at ss_cold, 85 C (gmin and source stepping both failed; `signoff sim signoff/saccade.toml stab
  --corner ss_cold --at temp=85 --schematic`): that point is fragile to the netlist's order. integ.inc
  keeps its elements as they were for stab (only the DC paths' conductance became a parameter, gdc);
  the hold lives in settle_trim.sp and the noise deck's input is VREFP's bench source. stab reads the
  same figures as before to the last digit.
- ota1's noise row ran .noise on ota1 alone at trim code 0 with ideal sources at its inputs (design
  review W4: at code 127 the trim reference added 2.4 uV, and in the integrator's capacitive network
  ota1 read 5 % more). Fix (bench): benches/noise.sp runs ota1 in its integrator (integ.inc, both
  integrators and the comparator) at phase 2, where Cs1 is on the summing nodes, at codes 0, +127 and
  -127; ota1's and the bias's generators at y1 are referred to ota1's input through the ideal noise
  gain 1 + Cs1/Ci1 = 1.25, so that the pair's input capacitance and the summing nodes' parasitics in
  the feedback factor count against ota1 (the real noise gain, |y1/(INP - INN)| for a current into
  the outputs, 1.306-1.325, printed as noise_gain_TAG); the worst code is the row's figure, each
  code's printed too. integ.inc's 1 GOhm DC paths are off in this deck (gdc = 0): at 10 Hz their 1 nS
  is twice Ci1's admittance and the servo acts through them; the deck puts 1 GOhm behind 1e18 H in
  their place (bare 1e18 H, shorts at DC, failed the operating point at ss_cold, -40 C). The record's
  gain from VREFP, a1 = 0.2497-0.2500 flat over 10 Hz-10 kHz, shows the loop closed; the band now ends
  at 7.8 kHz (the old record stopped at 7.5 kHz, its last point at 40 a decade). Figures, schematic,
  every corner at -40 and 85 C (`signoff sim signoff/saccade.toml noise --schematic`): 5.29-6.21 uV,
  worst 6.21 uV at ss_cold 85 C (1/f 5.48, thermal 2.92), at code 0 at every corner (5.01-5.91 uV by
  the old bench: +5 %, from the noise gain); codes +/-127 read 2.5 % less: their 1/f is 7 % lower
  (the diode loads XM3A and XM4A 2.42-2.44 against 2.83 uV each at tt, 85 C), more than the trim path adds
  in quadrature at +127: the trim reference 1.06-1.34 uV, the DAC's sinks 1.04-1.33 uV (-40 to 85 C).
- Run time of the benches changed for W4 and W10, each against 628bbba's deck side by side on one
  machine, one run at ss_cold, 85 C, schematic (`signoff sim signoff/saccade.toml BENCH --corner
  ss_cold --at temp=85 --schematic -j 1`, whole-process CPU time, medians of runs taken in turn): noise
  8.3 s against 3.3 s (the netlist read once, the codes set at the trim pins' sources; its post
  script finds the generators in one pass, 1.5 s instead of 9.5 s); settle_trim 26.8 s against 20.3 s;
  settle 84.0 s against 107.3 s (ratios 0.78-1.00 in two sessions on a noisy machine; 20.25 clock
  cycles instead of 23); stab 44.3 s against 47.4 s (the same circuit, identical figures). In CI
  (noise, settle and stab 6 runs each, settle_trim 1) about +0.6 CPU-minutes at most, and less where
  settle's shorter run counts.

## Behavioural model (model/)

The loop of Architecture and budgets, section Block diagram, cycle by cycle (model/loop.py), with
its coefficients from the netlist's capacitors (model/netlist.py) and its non-idealities from block
runs at the corner (model/blocks.py); the `model` bench (`python3 -m model.bench`) runs both and
prints SNDR for a -6 dBFS tone at 33 fs/2^16 = 1007.1 Hz over 2^16 cycles (Hann window, in-band
bins 3-256, harmonics 2-9 as distortion).

- What the model holds: each integrator's charge balance with the OTA's finite DC gain (leak and
  gain error); settling in phi2 (240 ns), slewing at the OTA's differential slew then linear with
  tau = 1/(2 pi beta GBW), beta = Ci/(Ci + the Cs it integrates); kT/C of Cs1, Cs2 and Cd2 at the
  run's temperature (4kT/C a sample, input-referred); each OTA's input-referred noise, fitted as a
  white density plus kf/f over 10 Hz-7.8 kHz from .noise and injected as seeded noise (white part
  over the closed loop's noise bandwidth, pi/2 beta GBW): an estimate, since ngspice has no
  periodic noise analysis; the comparator's offset and hysteresis; each capacitor instance's
  mismatch drawn with the kit's sigma 2.8 %/sqrt(W L MF) (um^2; the czero line of
  libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice); ota1's offset after trim at
  the offset_trimmed row's bound, 0.15 mV; each output clipped at the OTA's saturated differential
  output in the step record (1.63-1.66 V at tt: the rails, not the linear range). Not in it: the
  output stage's distortion before the rails, the summing nodes' parasitic capacitance, ota1's recovery in phi1 while Cs2 samples it, switch
  resistance and charge injection.
- Block runs (model/blocks.py, in $SIGNOFF_DIR, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST): one
  deck with both OTAs open loop as in benches/gain.sp (the same DC paths for the operating point
  only), each output loaded by its phi2 load: .ac from 1 Hz to 1 GHz (DC gain, GBW), a 0.2 V
  differential input step in .tran (slew between 0.2 and 0.6 V of differential output, the slower
  edge), .noise with the default solver; one comparator deck (a ramp of +/-2 mV in 0.25 mV steps up
  and down, one strobe a cycle: offset and hysteresis to 0.25 mV).
- Figures (model, ota1 extracted, the rest schematic; `make sndr`, which runs `signoff sim
  signoff/saccade.toml model --corner C --samples 0 -j 2` at tt, ss_cold and ff_hot, each at -40,
  27 and 85 C, 2026-12-25):

  | corner | -40 C | 27 C | 85 C |
  |---|---|---|---|
  | tt | 82.71 dB | 82.93 dB | 83.34 dB |
  | ss_cold | 83.78 dB | 82.83 dB | 83.65 dB |
  | ff_hot | 83.79 dB | 83.38 dB | 82.58 dB |

  Worst 82.58 dB (ff_hot, 85 C): the sndr row (78 dB) is met; the 84 dB stretch is missed at every
  point. Block figures over the nine runs: ota1 A0 77.5-82.8 dB, GBW 8.8-13.2 MHz, slew 6.2-8.1
  V/us differential; ota2 A0 75.2-80.3 dB, GBW 11.5-15.0 MHz, slew 7.5-9.8 V/us; ota1 white
  density 21.8-31.7 nV/sqrt(Hz), 1/f at 1 kHz 56.5-63.5 nV/sqrt(Hz); comparator offset 0 mV and
  hysteresis 0.25 mV (no mismatch sample; both at the ramp's resolution); peak |y1| 0.61 V and
  |y2| 0.47 V differential (0.31 and 0.24 V a side, inside the 0.36 V a side of the plan).
  One run: about 30 s of ngspice CPU and 3 s of Python (cpu_ngspice_s, cpu_python_s in the bench's
  output), 27-30 s of ngspice in that run, 64 s once with another run beside it.
- The spread of one record: the same tt, 27 C parameters over seeds 1-20 give 82.19-83.81 dB (mean
  82.96, sigma 0.48 dB; model.report's run_model in a loop, not a make target); the bench keeps seed 1.
- What each part costs (model, `make spectrum64k`, tt 27 C, seed 1; in-band noise): the ideal loop
  alone 85.29 dB (quantization 2.35e-10 V^2, above the plan's 1.5e-10); with kT/C only 83.73 dB;
  with OTA noise only 84.84 dB; with finite gain and settling only 84.04 dB; all together 82.93 dB.
  The stretch (84 dB) has about 1.3 dB over the ideal loop for every circuit noise: out of reach on
  this loop with these capacitors. doc/plots/model_spectrum64k.png.
- SNDR against the level (model, `make sndr-sweep`, tt 27 C): -60 dBFS 29.7, -40 48.7, -20 70.8,
  -12 77.8, -9 81.0, -6 82.4, -4 83.2, -3 83.7 (peak), -2 82.8, -1 78.1 dB; the noise floor is about
  -90 dBFS at low levels. At -2 and -1 dBFS peak |y2| is 0.74 and 0.99 V differential, past the
  0.72 V of the plan's swing: the model clips only at the rails (about 1.6 V), so these two points
  are optimistic. (This sweep ran before the clipping was added; with y2 below 1 V it does not
  reach it.)
- Fault cd2_copied_from_ci2 (Cd2p and Cd2n given Ci2's MF=4, b2 = 1): the model reads b2 = 1 and
  SNDR falls to 70.48-71.89 dB at the nine points (`signoff run signoff/saccade.toml --only faults
  -j 2`, the fault's own run; the check's clean run was stopped before it ended, see below).
- The first slew deck reversed its step at 500 ns and stopped at 1 us: at ss_cold, -40 C the output
  left its rail late and never crossed -0.6 V in the record, so the bench failed there. Fix: the
  reverse step at 300 ns and 1.2 us of transient.
- The comparator ramp first held a level at 0 V, where the decision is the simulator's: hysteresis
  read 0.5 mV at one point and 0 at another. The levels now sit at half steps (+/-0.125 mV, ...).
- The comparator's offset in the model was its nominal figure (0 mV at every corner, the ramp's
  resolution), while the comparator_offset row allows 30 mV over mismatch. Fix (model): the
  comparator's offset is the nominal figure plus 30 mV, as ota1's offset is the offset_trimmed row's
  bound; SNDR at tt, 27 C went from 82.93 to 82.49 dB, and the nine points of the sndr row read
  82.49-83.94 dB (`signoff run signoff/saccade.toml`, 2026-12-25). The agreement bench runs the model
  without it (below).

## Agreement of the model with the transistors (model/agree.py)
- The agree bench runs the dc row's deck (benches/dc.sp, read as it is, with the corner's header and
  the whole macro's cells: ota1 extracted, the hd cells from the kit's layout) and the model with the
  same corner's block runs, both from RDY's rise for 320 cycles at +FS/2, and prints the difference of
  the two bitstream means in % of the 1.8 V span. The transistors' devices are silent in a transient
  and their nominal run draws no mismatch, so the model runs quiet (no kT/C, no OTA noise) with no
  capacitor mismatch, no ota1 offset and the comparator's nominal offset. First bits of the ideal loop
  and of the dc records (`signoff run signoff/saccade.toml`, tt, ss_cold, ff_hot): the same pattern
  from the first bit, which is 0 (d = 0 in the first DAC cycle), so the two records need no shift.
- Figures: agree.diff_pct 0 % at tt, ss_cold and ff_hot (both means 0.5 or both 0.49375: the same
  320-bit count; `signoff run signoff/saccade.toml`, 2026-12-25). One run takes 18-24 min, as long as
  the dc run; the model's share is under a minute.

## Offset reader (rtl/offset_reader.sv, tb/, flow/)
- The stuck flag at exactly ± the cycle count never rose on a full-scale input: the first counted bit
  follows the forced d = 0 of the first DAC cycle, and a railed loop leaving reset flips once more, so
  the ideal loop at ±0.9 V counts the cycle count less 2. Fix: stuck rises with done when |count| is
  within 4 of the cycle count (STUCK_SLIP = 2 bits); ±0.9 V raise it in the bench, ±15 mV do not.
- Figures: logic.failures 0 over 122,356 checked clock edges (the model's bitstreams at 0, +5 mV,
  -15 mV with RDY low for 300 cycles, ±0.9 V, a restart and a reset mid-count), logic.unknown_outputs
  0 over 18 checks after reset; the stock flow routed with 0 violations, setup slack 34.60 ns at the
  slow corner and hold slack 0.186 ns at the fast corner, each with the 5 % derate, at 20 MHz
  (`signoff run signoff/saccade.toml`, 2026-12-25). The hold slack is thin against the SDC's clock
  uncertainty (0.25 ns): the flow repairs hold with a 0.2 ns margin (flow/config.mk).
- Fault logic_count_up_both (the sample counter counts up on both bit values): logic.failures
  105,828 (the faults check of that run).
- The datasheet's production trim kept a code a whole LSB from the best. The trimcal bench (the
  procedure from 9 start states of the tester's timing, each count made by this RTL in Icarus on the
  model's ideal loop, whose input is ota1's extracted DC offset at the code in force and whose state
  carries from read to read) read 0.167 mV at sample 10, 0.165 mV at sample 18 and 0.134-0.142 mV at
  samples 1 and 14, against 0.15 mV (`signoff sim signoff/saccade.toml trimcal --corner tt --samples
  20 -j 8`, 2026-12-27). The procedure then made one read a code and kept the smallest |count| of
  the bit search's code and its two neighbours, a tie keeping the bit search's code. Cause: one read
  cannot rank neighbouring codes. An LSB (0.1686 mV) is 3.07 counts of 55 uV; a count over 16,383
  cycles is odd, so it resolves 2 counts, and it carries 4·Δy1/Vref (Δy1 the first integrator's
  change over the read, a1 = 1/4), a few counts set by the loop's state, which production does not
  choose. The trimsearch bench reads ota1's offset directly, so it never showed this. Fix: the final
  code is ranked on sums of 8 back-to-back reads, whose sum carries the state's term once; from the
  bit search's code a walk goes one code at a time until two neighbours' sums have opposite signs,
  and keeps the smaller |sum| (a tie keeps the smaller magnitude); the datasheet's section 6 gives
  the waits, the sign rule and the number of reads. Figures (the same command): at most 0.103 mV
  (sample 15, which keeps code 0 from 2 of its 9 start states, its best code -1 leaving 0.071 mV),
  16-32 reads a calibration. Sums of 4 reads gave up to 0.129 mV in a trial of the same procedure in
  plain Python on the same tables, 600 calibrations with random waits (not kept); 8 reads up to
  0.106 mV in 2,000.
- The sign rule of the procedure (a positive count takes the negative codes) assumes that a positive
  ota1 offset, read as the trim benches read it (OUTP - OUTN in unity gain), makes BS mostly high.
  From a deck written for the purpose and not kept (dc.sp with the input shorted, trim +127 and
  -127, 300 cycles after RDY, tt, ota1 extracted, BS sampled once a cycle): ups - downs over 301
  cycles +9 at code +127 and -7 at -127, against ±7.2 from their DC offsets of ±21.4 mV.
- Icarus 13's $isunknown on the 30-bit concatenation {count, cycles, done} returned 1 with every bit
  0 or 1 (the session bench's first cut reported the reader's outputs unknown after its reset); the
  same call over 31 bits with stuck, and on each output apart, returned 0. The session bench tests
  each output apart.
- The trimcal deck's DC operating point needs gmin stepping at every code (Newton alone did not
  converge: 500 iterations tried on the extraction, the default count also on the schematic, without
  the CMC servo and without the unity-gain sources): 0.15 s an operating point, about 40 s for all
  255 codes. Fix: the deck
  runs code 0, every code of the sign that corrects Vos(0) and, of the other sign, 1 to 8, 16, 32 and
  64, where a first count of the wrong sign sends the bit search: 139 codes, 21 s; the post script
  fails on a code that it needs and does not find.

## Findings not yet acted on
- The tail device MT1 of both OTAs sits just below saturation at tt, -40 C: the stab bench prints
  tail_ota1_mt1_margin_mv = -3.38 and tail_ota2_mt1_margin_mv = -4.32 (Vds - Vdsat; `signoff sim
  signoff/saccade.toml stab --corner tt --samples 0`). No row judges it and every row that uses the
  OTAs is met at -40 C; the tail's current falls with its Vds there. Not changed in this release.
- The conv figure of one circuit differs from run to run: 0.0284 %, 0.0288 %, 0.0392 % and 0.0385 % on
  netlists whose devices are identical (`signoff run signoff/saccade.toml` and CI). A likely cause,
  not tested: Magic's extraction of one layout lists its wiring capacitors in a different order from
  run to run, and four of them differ in the fifth digit (two builds of the same ota1.tcl, compared
  line by line), and a delta-sigma loop's bitstream can follow so small a difference, so the sine's
  tracking error moves within its noise. Every reading is under a fiftieth of the 2 % limit.
- Area: ota1 is drawn at 54,391 um2 against the plan's 15,000 um2 for the drawn core, and the whole
  macro is estimated at about 103,000 um2 (`make area`: the drawn ota1, the other blocks' MIM at 1.3
  times its plate area, their gate area at ota1's ratio of layout to gate area, the hd cells at 1.5
  times their LEF area, and 1.2 for the level above) against the plan's 0.06 mm2. No row bounds the
  area; the datasheet states both.
