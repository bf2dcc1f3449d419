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
row and both offset rows simulate its extraction. The behavioural model (model/) gives SNDR from block
runs at each corner and agrees with the transistors; the offset reader (rtl/offset_reader.sv) passes
its Icarus benches and the stock OpenROAD flow, and makes the datasheet's production trim on the
model's loop with ota1's extracted offsets (trimcal). The datasheet is doc/datasheet.md. Open: the run time
(signoff/pending).

## Results

Command for every row: `signoff run signoff/saccade.toml` (the whole table, each row at every corner
it names: tt is 1.8 V, 27 C; ss_cold is ss, 1.7 V, -40 C, res and cap high; ff_hot is ff, 1.9 V,
85 C, res and cap low; rows with "-40 and 85 C" run both at each corner); one row while working:
`signoff sim signoff/saccade.toml BENCH --corner CORNER`. Figures are from that run in CI's run of
2026-12-27 (`.ci/run` on a clean clone of 92e3dfe, which runs `make test`;
build/signoff/saccade/spec/table.md): SPEC PASS, every one of the 38 rows met, the stretch SNDR row
printed and missed; each of the other 37 rows gave the figure of the run of 2026-12-26, to the digits
printed here.

Kind: "model" is the behavioural model with its parameters from block runs at the same corner (ota1
extracted in those runs); "extracted" is a run with ota1's extraction (Magic, capacitance only) and every other block from
its schematic, the hd cells from the kit's layout with capacitance; "schematic" is a run of blocks that
are not drawn (the tool's table says "met on the schematic" for every row, since it lists the blocks
that are not drawn).

| row (limit) | figure | worst, where | range over corners | kind |
|---|---|---|---|---|
| settle (at most 200 ns, -40 and 85 C) | settle.settle_ns | 166.2 ns, ss_cold 85 C | 100.1-166.2 ns; y1 at phi2's normal end within 24-51 ppm of the held value (W10) | extracted |
| settle_trim (own, V5: at most 200 ns, codes +/-127, ss_cold 85 C) | settle_trim.settle_trim_ns | 170.9 ns | ss_cold 85 C only | extracted |
| trim_range (at least 15 mV, -40/27/85 C) | trim.range_mv | 18.29 mV, ff_hot -40 C | 18.29-23.30 mV | extracted |
| trim_step_min (own, W1: greater than 0, 20 samples, tt) | trimdac.step_min_mv | 0.119 mV, sample 4 | 0.119-0.163 mV | extracted |
| trim_step_max (own, W1: at most 0.30 mV, 20 samples, tt) | trimdac.step_max_mv | 0.217 mV, sample 5 | 0.170-0.217 mV | extracted |
| offset_trimmed (at most 0.15 mV, 20 samples, tt) | trimsearch.resid_mv | 0.085 mV, sample 20 | 0.0058-0.085 mV, the worse of the native search and the search at the 63-64 carry (codes -63 to -66) | extracted |
| offset_trimcal (own: at most 0.15 mV, 20 samples, 9 start states each, tt) | trimcal.resid_mv | 0.103 mV, sample 15 | 0.0010-0.103 mV: the code that the datasheet's production procedure keeps, each count made by the offset reader's RTL on the model's loop; 16-32 reads a calibration | extracted ota1, model loop, RTL |
| offset_held (at most 2 mV, 20 samples) | trimsearch.held_mv | 0.411 mV, sample 9 | 0.017-0.411 mV | extracted |
| offset_held_stretch (at most 1 mV; gates nothing) | trimsearch.held_mv | 0.411 mV: met | as above | extracted |
| ipd (at most 2 uA, 85 C) | pd.ipd_ua | 0.0126 uA, ff_hot | 0.0038-0.0126 uA | extracted |
| idd (at most 400 uA, tt) | idd.idd_ua | 349.8 uA | tt only | extracted |
| convert (at most 2 %, tt) | conv.track_err_pct | 0.051 % | tt only | extracted |
| convert_swing (at least 0.25 V, tt) | conv.headroom_v | 0.454 V | tt only | extracted |
| dc_convert (at most 2 %) | dc.mean_err_pct | 0.3125 %, tt | 0.000-0.3125 % (one count in 320) | extracted |
| dac_hold (own, C1: 0) | dc.dac_moves | 0 | 0 at every corner | extracted |
| stability_dm (at least 60 deg, -40 and 85 C) | stab.pm_dm_deg | 65.24 deg, ff_hot -40 C | 65.24-78.93 deg | extracted |
| stability_cm (at least 45 deg, -40 and 85 C) | stab.pm_cm_deg | 95.77 deg, ff_hot 85 C | 95.77-99.83 deg | extracted |
| stability_dm_trim (own, V5: at least 60 deg, codes +/-127) | stab.pm_dm_trim_deg | 61.33 deg, ff_hot -40 C | 61.33-75.00 deg | extracted |
| stability_cm_trim (own, V5: at least 45 deg, codes +/-127) | stab.pm_cm_trim_deg | 98.53 deg, ff_hot 85 C | 98.53-103.53 deg | extracted |
| startup (at most 10 us, -40 and 85 C) | wake.settle_us | 8.626 us, tt 85 C | 8.623-8.626 us; RDY on the 16th clock in every start | extracted |
| op_margin (own, W3: at least 50 mV, -40 and 85 C) | opmargin.margin_mv | 63.14 mV, ff_hot -40 C (ota2's M6CB, output +0.7 V) | 63.14-100.54 mV | extracted (ota1; bias and ota2 schematic) |
| ota1_noise (own, V2, W4: at most 10 uV, -40 and 85 C) | noise.vn_uv | 6.26 uV, ff_hot 85 C | 5.33-6.26 uV, worst at code 0 at every corner (codes +/-127: 5.18-6.11 uV); 1/f 4.93-5.52, thermal 2.03-2.97 uV | extracted |
| ota1_gain (own, V3: at least 50 dB, 20 samples) | gain.ota1_db | 85.24 dB, sample 1 | 85.24-86.69 dB | extracted |
| ota2_gain (own, V3: at least 50 dB, 20 samples) | gain.ota2_db | 82.51 dB, sample 11 | 82.51-84.54 dB | schematic |
| ronc_tg, ronc_clamp, ronc_vcmi, ronc_vrefp, ronc_vrefn (own, R2, V10: at most 5 ns, ss_cold -40 and 85 C) | switch.ronc_*_ns | 3.77 ns (vrefp, 85 C) | 3.52, 3.52, 3.71, 3.77, 3.01 ns (worst of -40 and 85 C) | schematic |
| comparator_decision (own, R3: at most 50 ns at 1 mV, ss_cold and ff_hot) | comparator.tdec_ns | 2.13 ns, ss_cold | 1.18-2.13 ns | schematic |
| comparator_offset (own, V9: at most 30 mV, 20 samples) | cmpoffset.offset_mv | 11.42 mV, sample 14 | 0.11-11.42 mV | schematic |
| clk_gap (own: at least 3 ns, -40 and 85 C) | clkgen.gap_ns | 3.21 ns, ff_hot -40 C | 3.21-8.91 ns | hd cells extracted |
| sndr (at least 78 dB, -40/27/85 C) | model.sndr_db | 82.55 dB, ss_cold 27 C | 82.55-83.63 dB | model |
| sndr_stretch (at least 84 dB; gates nothing) | model.sndr_db | **missed**: 82.55 dB | as above | model |
| model_agree (at most 2 %) | agree.diff_pct | 0.3125 %, ss_cold and ff_hot | 0-0.3125 % (one count in 320) | model and extracted |
| logic_bench (0) | logic.failures | 0 | no corner (Icarus) | RTL |
| logic_reset (0) | logic.unknown_outputs | 0 | no corner (Icarus) | RTL |
| flow_routed (0) | flow.route_violations | 0 | stock OpenROAD flow | routed |
| flow_setup (at least 0 ns, slow, 5 % derate, 20 MHz) | flow.setup_slack_ns | 34.60 ns | ss, 1.60 V, 100 C | routed |
| flow_hold (at least 0 ns, fast, 5 % derate) | flow.hold_slack_ns | 0.186 ns | ff, 1.95 V, -40 C | routed |

![conv at tt, ota1 extracted: sinc3-filtered bitstream against the same filter on the input](doc/plots/convert.png)

*conv at tt (ota1 extracted), from the conv run of `make test` above (plotted by `python3 -m
meas.plot_conv build/signoff/saccade/spec/conv/tt/conv.dat doc/plots/convert.png`, as `make convert`
does): the filtered bitstream lies on the filtered input (0.051 % rms of the 1.8 V span in that run;
the chaotic loop gives another bit pattern for each netlist: 0.028-0.039 % on the drawing before the
redraw, see doc/design-notes.md).*

Planted faults, each a patch that signoff applies to a copy (tests/faults/): trim_sign_both_views (the
trim DAC's sign switch steering both signs to one load node, in the schematic cells/ota1.sch and
the layout script together, so that LVS still matches) fails trim_range; cd2_copied_from_ci2 (scnet2's
DAC capacitors given Ci2's multiplier, b2 = 1) moves the model's SNDR to 70.5-71.8 dB and fails sndr;
logic_count_up_both (the offset reader's sample counter counting up on both bit values) fails
logic_bench; vbpc_diode_copied_unit (the bias cell's VBPC diode drawn as the mirrors' 4/2 unit) fails
op_margin; pair_finger_swapped (one input pair finger's drain strapped to the other side's load node
in layout/ota1.tcl) fails LVS. In the run above each fault failed its row (faults check: 4 of 4;
trim_range -18.29 to -23.30 mV, sndr 70.5-71.8 dB, logic.failures 105,828, op_margin -4.19 to
18.14 mV, ota1's MCB1 the least at every point); the layout fault failed LVS in `signoff run
signoff/ota1.toml`.

## ota1 layout

![ota1 layout](doc/plots/ota1_layout.png)

ota1 (amplifier, CMFB and trim DAC) drawn by layout/ota1.tcl, every device and wire in the script,
flat, the right half the left mirrored net for net: loads, input pair and second stage
common-centroid, the trim sinks point-symmetric about the array's centre with dummies, tracks mirrored
about a supply, the capacitors over the trim array: **ota1.area_um2 = 28,098** (227.7 x 123.4 um;
54,391 before the redraw), from `signoff run signoff/ota1.toml` in `make test`, which also gave zero
DRC errors in KLayout and Magic, an LVS match against the schematic (116 devices, 25 ports), and the
trim row on the extraction (18.29 mV at ff_hot, -40 C): SIGNOFF PASS. `make layout` builds
build/layout/ota1.gds, `make pex` its extraction (flat, capacitance only, in one canonical order: two
builds give the same bytes, tests/test_layout_build.py), `make symmetry` compares its mirrored nets
(9 of 9 pairs within 2 % in junction area and total capacitance and 2 % or 1 fF in each coupling;
worst X1/X2 142.60/143.12 fF; CI runs it), `make layout-png` the plot above.

## Set-up and commands

Two commands do everything on a fresh machine that has the kit's tools (ngspice, xschem, Magic,
Netgen, KLayout, the SKY130 kit under $PDK_ROOT) and the project's sign-off command; each installs the
Python packages that the project imports (requirements.txt) itself:

- `make convert`: netlists the cells, draws and extracts ota1, runs the conv bench at typical (a
  -6 dBFS sine at fs/256, one period of 256 cycles, through 1 kOhm, whole macro on transistors),
  prints its figures and writes doc/plots/convert.png (the sinc3-filtered bitstream against the same
  filter on the input).
- `make test`: what CI runs (.ci/run): netlists every cell from its xschem source, draws and
  extracts ota1, runs the unit tests of the measurement and layout code (pytest), checks the
  extraction's mirrored nets (`make symmetry`), then `signoff run` on each configuration in
  signoff/, and prints signoff/pending.

`signoff` is a tool this project needs: it is the project's tested sign-off command (read
`signoff help`). The project writes no check of its own for what it judges. Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints.

Outside CI, each recorded in doc/design-notes.md or doc/datasheet.md:

| command | what it runs |
|---|---|
| `make sndr` | the model bench at tt, ss_cold and ff_hot, each at -40, 27 and 85 C, and doc/plots/model_spectrum.png |
| `make sndr-sweep` | the model's SNDR against the input level (tt, 27 C) |
| `make spectrum64k` | one 2^16-point spectrum at tt, 27 C, with each noise's share, and doc/plots/model_spectrum64k.png |
| `make trim-plot` | the trim bench at tt (-40, 27, 85 C) and doc/plots/trim_curve.png |
| `make area` | the whole macro's area, estimated from the drawn ota1 (doc/area.py) |
| `make logic-bench`, `make logic-flow` | the offset reader's Icarus benches and its stock OpenROAD flow, as signoff runs them |
| `make gain200`, `make cmpoffset200` | each OTA's open-loop gain and the comparator's offset over 200 mismatch seeds |
| `make trim200` | the trim DAC's carry steps over 200 mismatch seeds at tt (trimdac bench) |
| `make crossings` | each block's shortest bench at the crossing corners |

## Repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, clkgen, ota1 (with CMFB and trim DAC), ota2, comparator, scnet1, scnet2: the sources, edited in xschem or as text |
| layout/ | ota1.tcl (Magic script that draws ota1), extract.tcl (its flat extraction, capacitance only), merge.py (parallel fingers merged as the schematic writes them, one canonical order and device names), symmetry.py (mirrored nets' junction area and capacitance), plot.py |
| spice/ | the levels above, hand-written SPICE: integ1, integ2, saccade (the top cell) |
| benches/ | plain ngspice decks, one for each row, macro.inc (the bench around the whole macro), integ.inc (the short deck of integ1 loaded by integ2), crossings.toml (the crossing corners) |
| meas/ | measurement code that the benches' post scripts run (sinc filter, tracking error, settling, ringing, loop margins, wake, noise, trim DAC steps, trim search, production trim, operating-point margins), with tests in tests/ |
| model/ | the behavioural model: the loop cycle by cycle (loop.py), its parameters (params.py) from the netlist's capacitors (netlist.py) and block runs at the corner (blocks.py), the spectrum and SNDR (spectrum.py), the model bench (bench.py), the agree bench (agree.py), the records outside CI (report.py) |
| rtl/ | offset_reader.sv, the offset reader (synthesisable SystemVerilog) |
| tb/ | its Icarus benches (stream and reset) on the model's bitstreams, the expected outputs, the logic bench's command; the production trim procedure (trim_procedure.py), the tester that makes it on the model's loop (trimcal.py) and the reader in Icarus fed edge by edge (reader_session.py, offset_reader_session_tb.sv) |
| flow/ | the offset reader through the kit's stock OpenROAD flow: config.mk, constraint.sdc, run.sh, the per-corner report and its reader |
| signoff/ | saccade.limits.toml and ota1.limits.toml (the locked limits, copied unchanged), saccade.toml, ota1.toml, pending |
| tests/ | unit tests of the measurement, model, logic, flow and layout code; cases/ (the project's own test inputs); faults/ (planted faults, as patches that signoff applies to a copy) |
| doc/ | the datasheet (datasheet.md), design notes, the review table (design_review.rst), plots (convert.png from `make convert`, ota1_layout.png from `make layout-png`, model_spectrum.png from `make sndr`, model_spectrum64k.png from `make spectrum64k`, trim_curve.png from `make trim-plot`), runtimes.py (the run-time table below), area.py (`make area`) |

## Run times

Design review R12 and V14. Measured side by side on one 8-core machine on 2026-12-27, one ngspice thread
a run, with nothing else running: `time signoff run signoff/saccade.toml` on a clean clone of 521e8b0
(before the production trim bench), then at once on a clean clone of this tree: 19.3 min of wall time
and 138.8 CPU-minutes, then 19.0 min and 143.4 CPU-minutes (SIGNOFF PASS both). The trimcal bench's own
runs took 10.5 CPU-minutes; the whole run grew by 4.6, the other benches' runs taking about 6 fewer in
the second run (wake 4.2 fewer): the machine's speed drifts between runs, and it ran faster on this day
than on 2026-12-26, when the same pair for d7ae2b2 and 521e8b0's circuits read 170 and 180
CPU-minutes. The whole of CI (.ci/run, `time bash .ci/run`) on a clean clone of 92e3dfe, with an empty
HOME and nothing else running, was green, both configurations SIGNOFF PASS, in 22.0 min of wall time
and 158.9 CPU-minutes. The table comes from `python3 doc/runtimes.py build/signoff/saccade` after each run of the
pair (a run's time is from its deck's or command's start to the last file it wrote, under the load of
the runs beside it, so it stands for CPU-minutes; the faults from their own folders), with the budget
for each bench beside it:

| bench | runs | longest run | at | all runs together (CPU-min) | 521e8b0 (CPU-min) | budget (CPU-min) |
|---|---|---|---|---|---|---|
| agree | 3 | 10.3 min | ss_cold | 28.1 | 28.5 | 21 |
| clkgen | 6 | 0.7 min | tt_temp_-40 | 4.2 | 4.3 | 15 |
| cmpoffset | 20 | 0.1 min | tt_sample_12 | 2.3 | 2.3 | 3 |
| comparator | 2 | 0.2 min | ss_cold | 0.4 | 0.4 | 1 |
| conv | 1 | 7.2 min | tt | 7.2 | 7.6 | 6 |
| dc | 3 | 9.0 min | ff_hot | 26.2 | 27.6 | 21 |
| flow | 1 | 1.3 min | tt | 1.3 | 1.3 | 3 |
| gain | 20 | 0.0 min | tt_sample_14 | 0.3 | 0.3 | 1 |
| idd | 1 | 1.5 min | tt | 1.5 | 1.8 | 2 |
| logic | 1 | 0.0 min | tt | 0.0 | 0.0 | 1 |
| model | 9 | 0.3 min | ss_cold_temp_27 | 2.8 | 2.5 | 18 |
| noise | 6 | 0.1 min | tt_temp_-40 | 0.6 | 0.6 | 1 |
| opmargin | 6 | 0.1 min | tt_temp_-40 | 0.4 | 0.5 | 1 |
| pd | 3 | 0.2 min | ff_hot_temp_85 | 0.6 | 0.7 | 2 |
| settle | 6 | 1.5 min | tt_temp_-40 | 8.4 | 7.0 | 12 |
| settle_trim | 1 | 0.3 min | ss_cold_temp_85 | 0.3 | 0.4 | 1 |
| stab | 6 | 0.6 min | tt_temp_-40 | 3.2 | 3.2 | 8 |
| switch | 2 | 0.0 min | ss_cold_temp_85 | 0.0 | 0.0 | 1 |
| trim | 9 | 0.3 min | tt_temp_-40 | 2.5 | 2.5 | 10 |
| trimcal | 20 | 0.6 min | tt_sample_12 | 10.5 | - | 12 |
| trimdac | 20 | 0.1 min | tt_sample_4 | 1.4 | 1.4 | 3 |
| trimsearch | 20 | 0.6 min | tt_sample_11 | 10.8 | 11.0 | 30 |
| wake | 6 | 4.9 min | ff_hot_temp_-40 | 25.0 | 29.2 | 25 |
| faults: cd2_copied_from_ci2 (model again) | 9 | 0.3 min | ff_hot_temp_27 | 2.3 | 2.4 | 18 |
| faults: logic_count_up_both (logic again) | 1 | 0.0 min | tt | 0.0 | 0.0 | 1 |
| faults: trim_sign_both_views (trim again) | 9 | 0.3 min | ff_hot_temp_-40 | 2.3 | 2.4 | 10 |
| faults: vbpc_diode_copied_unit (opmargin again) | 6 | 0.1 min | tt_temp_-40 | 0.4 | 0.4 | 1 |
| whole run | | | | 143.0 | 138.3 | 228 (of 240: 12 held back) |

Budget basis: whole-macro decks at the aim of 1.2 s a clock cycle on one thread (dc and agree 3 x 342
cycles each, conv 280, idd 72; wake and pd in proportion to today's figures), clkgen at a third of
its figure with a fixed 0.2 ns step, trimcal at its figure, the other block benches at about half.
The block benches are within their budgets, and so are the whole-macro decks settle, idd, pd and wake;
agree, dc and conv are not. They
hold about 3,770 clock cycles a run (dc and agree 3 x 344 each, wake 6 x 194, conv 280, settle 6 x 20,
idd 72, pd 3 x 16). Whole macro on transistors (conv at tt): 280 clock cycles in 7.2 min, 1.55 s per
clock cycle of wall time under the run's load; 3.3 s alone on an earlier machine (idd at tt, `signoff
sim signoff/saccade.toml idd --corner tt -j 1`), against the aim of 1.2 s (signoff/pending:
runtime_per_cycle; attempts in doc/design-notes.md).
