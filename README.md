# Saccade-Sigma

Saccade-Sigma is a hard macro for a microcontroller's precision ADC on SKY130: a second-order,
single-bit, fully differential switched-capacitor delta-sigma modulator clocked at 2 MHz with OSR 128
(signal band 7.8 kHz), full scale ±0.9 V differential from a bench reference. The offset of its first
integrator's OTA is trimmed by seven binary-weighted NMOS current sinks and a sign bit at the active
loads of the OTA's PMOS input pair (the technique of W. J. Kim, S. Sompur, Y.-B. Kim, "A Novel Digital
Controlled Technique For Operational Amplifier Compensation", section II). It has power-down and a
16-cycle wake-up to RDY.

```
 VINP/VINN ─► SC int. 1 (scnet1+ota1) ─y1─► SC int. 2 (scnet2+ota2) ─y2─► comparator ─► BS
  (Rsrc)        a1 = b1 = 1/4   ▲ TRIM[6:0],TRIM_S   a2 = 1/2, b2 = 1/4      StrongARM+SR
                 ▲  DAC ◄───────┼──────────────────────── ▲  DAC ◄────────────── d, /d
 VREFP/VREFN, VCM, VCMI (bench) ┘                          │
 CLK ─► clkgen (hd cells): φ1, φ1e, φ2, φ2e (+ inverses), CKC, d·φ2 gating, wake counter, RDY
 PD  ─► clkgen/bias: clock stopped, BS low, integrators clamped to VCM/VCMI, bias off   IREF ─► bias
```

Status: the whole modulator converts on transistors (every block is transistors; the clock generator
is sky130_fd_sc_hd cells, simulated from the kit's layout extracted with capacitance). The first OTA
(ota1: amplifier, output CMFB and trim DAC) is drawn in Magic (layout/ota1.tcl) and every whole-macro
row and both offset rows simulate its extraction. The behavioural model, the offset reader and the
datasheet are not built yet: see signoff/pending.

## Results

Command for every row: `signoff run signoff/saccade.toml` (the whole table, each row at every corner
it names: tt is 1.8 V, 27 C; ss_cold is ss, 1.7 V, -40 C, res and cap high; ff_hot is ff, 1.9 V,
85 C, res and cap low; rows with "-40 and 85 C" run both at each corner); one row while working:
`signoff sim signoff/saccade.toml BENCH --corner CORNER`. Figures are from that run of 2026-12-25 on
this commit's circuits (build/signoff/saccade/spec/table.md).

Kind: "extracted" is a run with ota1's extraction (Magic, capacitance only) and every other block from
its schematic, the hd cells from the kit's layout with capacitance; "schematic" is a run of blocks that
are not drawn (the tool's table says "met on the schematic" for every row, since it lists the blocks
that are not drawn).

| row (limit) | figure | worst, where | range over corners | kind |
|---|---|---|---|---|
| settle (at most 200 ns, -40 and 85 C) | settle.settle_ns | 166.9 ns, ss_cold 85 C | 100.4-166.9 ns | extracted |
| settle_trim (own, V5: at most 200 ns, codes +/-127, ss_cold 85 C) | settle_trim.settle_trim_ns | 173.4 ns | ss_cold 85 C only | extracted |
| trim_range (at least 15 mV, -40/27/85 C) | trim.range_mv | 19.86 mV, ff_hot -40 C | 19.86-24.69 mV | extracted |
| offset_trimmed (at most 0.15 mV, 20 samples, tt) | trimsearch.resid_mv | 0.087 mV, sample 8 | 0.0015-0.087 mV | extracted |
| offset_held (at most 2 mV, 20 samples) | trimsearch.held_mv | 0.458 mV, sample 12 | 0.016-0.458 mV | extracted |
| offset_held_stretch (at most 1 mV; gates nothing) | trimsearch.held_mv | 0.458 mV: met | as above | extracted |
| ipd (at most 2 uA, 85 C) | pd.ipd_ua | 0.0129 uA, ff_hot | 0.0041-0.0129 uA | extracted |
| idd (at most 400 uA, tt) | idd.idd_ua | 348.1 uA | tt only | extracted |
| convert (at most 2 %, tt) | conv.track_err_pct | 0.0284 % | tt only | extracted |
| convert_swing (at least 0.25 V, tt) | conv.headroom_v | 0.488 V | tt only | extracted |
| dc_convert (at most 2 %) | dc.mean_err_pct | 0.3125 %, ss_cold | 0.000-0.3125 % (one count in 320) | extracted |
| dac_hold (own, C1: 0) | dc.dac_moves | 0 | 0 at every corner | extracted |
| stability_dm (at least 60 deg, -40 and 85 C) | stab.pm_dm_deg | 65.10 deg, ff_hot -40 C | 65.10-78.93 deg | extracted |
| stability_cm (at least 45 deg, -40 and 85 C) | stab.pm_cm_deg | 96.90 deg, ff_hot 85 C | 96.90-101.36 deg | extracted |
| stability_dm_trim (own, V5: at least 60 deg, codes +/-127) | stab.pm_dm_trim_deg | 60.87 deg, ff_hot -40 C | 60.87-74.76 deg | extracted |
| stability_cm_trim (own, V5: at least 45 deg, codes +/-127) | stab.pm_cm_trim_deg | 100.46 deg, ff_hot 85 C | 100.46-105.78 deg | extracted |
| startup (at most 10 us, -40 and 85 C) | wake.settle_us | 8.626 us, tt 85 C | 8.623-8.626 us; RDY on the 16th clock in every start | extracted |
| ota1_noise (own, V2: at most 10 uV, -40 and 85 C) | noise.vn_uv | 5.91 uV, ss_cold 85 C | 5.01-5.91 uV (1/f 4.64-5.23, thermal 1.89-2.75); pair Vsd - Vdsat at least 353 mV | extracted |
| ota1_gain (own, V3: at least 50 dB, 20 samples) | gain.ota1_db | 79.64 dB, sample 12 | 79.64-81.78 dB | extracted |
| ota2_gain (own, V3: at least 50 dB, 20 samples) | gain.ota2_db | 77.48 dB, sample 16 | 77.48-78.93 dB | schematic |
| ronc_tg, ronc_clamp, ronc_vcmi, ronc_vrefp, ronc_vrefn (own, R2, V10: at most 5 ns, ss_cold -40 and 85 C) | switch.ronc_*_ns | 3.77 ns (vrefp, 85 C) | 3.52, 3.52, 3.71, 3.77, 3.01 ns (worst of -40 and 85 C) | schematic |
| comparator_decision (own, R3: at most 50 ns at 1 mV, ss_cold and ff_hot) | comparator.tdec_ns | 1.95 ns, ss_cold | 1.07-1.95 ns | schematic |
| comparator_offset (own, V9: at most 30 mV, 20 samples) | cmpoffset.offset_mv | 11.42 mV, sample 14 | 0.11-11.42 mV | schematic |
| clk_gap (own: at least 3 ns, -40 and 85 C) | clkgen.gap_ns | 3.20 ns, ff_hot -40 C | 3.20-8.94 ns | hd cells extracted |
| sndr (at least 78 dB) | model.sndr_db | **unmet: not built** (the behavioural model comes later) | - | model |
| sndr_stretch (at least 84 dB; gates nothing) | model.sndr_db | **unmet: not built** | - | model |
| model_agree (at most 2 %) | agree.diff_pct | **unmet: not built** | - | model |
| logic_bench, logic_reset (0) | logic.* | **unmet: not built** (the offset reader comes later) | - | logic |
| flow_routed, flow_setup, flow_hold | flow.* | **unmet: not built** | - | flow |

![conv at tt, ota1 extracted: sinc3-filtered bitstream against the same filter on the input](doc/plots/convert.png)

*conv at tt (ota1 extracted), from `make convert`: the filtered bitstream lies on the filtered input
(0.028 % rms of the 1.8 V span; 19.6 min on one thread).*

Planted faults, each a patch that signoff applies to a copy (tests/faults/): trim_sign_both_views (the
trim DAC's sign switch steering both signs to one load node, in the schematic cells/ota1.sch and
the layout script together, so that LVS still matches) fails trim_range; pair_finger_swapped (one input
pair finger's drain strapped to the other side's load node in layout/ota1.tcl) fails LVS. Both faults
checks passed in the runs above.

## ota1 layout

![ota1 layout](doc/plots/ota1_layout.png)

ota1 (amplifier, CMFB and trim DAC) drawn by layout/ota1.tcl from the kit's device generators and
routed by hand: **ota1.area_um2 = 54,391** (`signoff run signoff/ota1.toml`, which also gave zero DRC
errors in KLayout and Magic, an LVS match against the schematic, and the trim row on the extraction:
SIGNOFF PASS). `make layout` builds build/layout/ota1.gds, `make pex` its extraction,
`make layout-png` the plot above.

## Set-up and commands

Two commands do everything on a fresh machine that has the kit's tools (ngspice, xschem, Magic,
Netgen, KLayout, the SKY130 kit under $PDK_ROOT) and the project's sign-off command; each installs the
Python packages that the project imports (requirements.txt) itself:

- `make convert`: netlists the cells, draws and extracts ota1, runs the conv bench at typical (a
  -6 dBFS sine at fs/256, one period of 256 cycles, through 1 kOhm, whole macro on transistors),
  prints its figures and writes doc/plots/convert.png (the sinc3-filtered bitstream against the same
  filter on the input).
- `make test`: what CI runs (.ci/run): netlists every cell from its xschem source, draws and
  extracts ota1, runs the unit tests of the measurement and layout code (pytest), then `signoff run`
  on each configuration in signoff/, and prints signoff/pending.

`signoff` is a tool this project needs: it is the project's tested sign-off command (read
`signoff help`). The project writes no check of its own for what it judges. Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints.

Outside CI: `make gain200` and `make cmpoffset200` (each OTA's open-loop gain and the comparator's
offset over 200 mismatch seeds), `make crossings` (each block's shortest bench at the crossing
corners); their records are in doc/design-notes.md.

## Repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, clkgen, ota1 (with CMFB and trim DAC), ota2, comparator, scnet1, scnet2: the sources, edited in xschem or as text |
| layout/ | ota1.tcl (Magic script that draws ota1), extract.tcl (its extraction, capacitance only), merge.py (parallel fingers merged as the schematic writes them), plot.py |
| spice/ | the levels above, hand-written SPICE: integ1, integ2, saccade (the top cell) |
| benches/ | plain ngspice decks, one for each row, macro.inc (the bench around the whole macro), integ.inc (the short deck of integ1 loaded by integ2), crossings.toml (the crossing corners) |
| meas/ | measurement code that the benches' post scripts run (sinc filter, tracking error, settling, ringing, loop margins, wake, noise), with tests in tests/ |
| signoff/ | saccade.limits.toml and ota1.limits.toml (the locked limits, copied unchanged), saccade.toml, ota1.toml, pending |
| tests/ | unit tests of the measurement and layout code, with their inputs built in the tests, and faults/ (planted faults, as patches that signoff applies to a copy) |
| doc/ | design notes, the review table (design_review.rst), plots (convert.png from `make convert`, ota1_layout.png from `make layout-png`), runtimes.py (prints the run-time table below from a run's folders) |

## Run times

Design review R12 and V14. From `time signoff run signoff/saccade.toml` on 2026-12-25, on 8 cores,
one ngspice thread a run: 46.8 min of wall time and 329 CPU-minutes, over the aim of 30 min and about
240 CPU-minutes (signoff/pending: ci_wall_minutes). The whole of CI (.ci/run) on a clean clone of the
same circuits, `signoff run signoff/ota1.toml` (about 6 min: DRC 17 s, LVS 6 s, its trim bench 5 min)
and the unit tests included, took 59.4 min of wall time and 409 CPU-minutes (`time bash .ci/run`,
2026-12-25). Generated by `python3 doc/runtimes.py
build/signoff/saccade` after that run (a run's time is from its deck's creation to the last file it
wrote, under the load of the runs beside it, so it stands for CPU-minutes), with the budget for each
bench beside it:

| bench | runs | longest run | at | all runs together (CPU-min) | budget (CPU-min) |
|---|---|---|---|---|---|
| clkgen | 6 | 8.8 min | tt_temp_85 | 48.2 | 15 |
| cmpoffset | 20 | 0.3 min | tt_sample_5 | 4.7 | 3 |
| comparator | 2 | 0.4 min | ss_cold | 0.7 | 1 |
| conv | 1 | 18.2 min | tt | 18.2 | 6 |
| dc | 3 | 22.4 min | ss_cold | 66.3 | 21 |
| gain | 20 | 0.0 min | tt_sample_4 | 0.4 | 1 |
| idd | 1 | 4.8 min | tt | 4.8 | 2 |
| noise | 6 | 0.0 min | ff_hot_temp_-40 | 0.2 | 1 |
| pd | 3 | 1.0 min | ff_hot_temp_85 | 2.4 | 2 |
| settle | 6 | 4.4 min | ff_hot_temp_-40 | 22.7 | 12 |
| settle_trim | 1 | 0.8 min | ss_cold_temp_85 | 0.8 | 1 |
| stab | 6 | 2.1 min | ff_hot_temp_-40 | 9.7 | 8 |
| switch | 2 | 0.0 min | ss_cold_temp_85 | 0.0 | 1 |
| trim | 9 | 2.9 min | tt_temp_27 | 20.7 | 10 |
| trimsearch | 20 | 3.6 min | tt_sample_15 | 54.0 | 30 |
| wake | 6 | 13.1 min | ff_hot_temp_-40 | 67.3 | 25 |
| faults (trim_sign_both_views: trim again) | 9 | 2.6 min | ff_hot_temp_-40 | 20.4 | 10 |
| model (to come: 9 runs of up to 2 min) | - | - | - | - | 18 |
| agree (to come: 336 cycles at each corner) | - | - | - | - | 21 |
| faults to come (model and logic faults rerun their rows) | - | - | - | - | 20 |
| whole run | | | | 341.5 | 208 (of 240: 32 held back) |

Budget basis: whole-macro decks at the aim of 1.2 s a clock cycle on one thread (dc 3 x 342 cycles,
conv 280, agree 3 x 336, idd 72; wake and pd in proportion to today's figures), clkgen at a third of
today's (it steps 0.2 ns over 14.5 us), the other block benches at about half. Whole macro on transistors (conv at tt): 280 clock cycles in 18.2 min, 3.89 s per
clock cycle of wall time under the run's load; 3.3 s alone (idd at tt, `signoff sim
signoff/saccade.toml idd --corner tt -j 1`), against the aim of 1.2 s (signoff/pending:
runtime_per_cycle; attempts in doc/design-notes.md).
