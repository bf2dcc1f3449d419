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
is sky130_fd_sc_hd cells at transistor level) and the trim DAC is in it. The core is not drawn yet,
the behavioural model and the offset reader are not built yet: see signoff/pending.

## Results

Every figure below is a schematic simulation (no layout is extracted yet), made by the command in its
row; `signoff run signoff/saccade.toml` makes them all at every corner (tt: 1.8 V, 27 C; ss_cold: ss,
1.7 V, -40 C; ff_hot: ff, 1.9 V, 85 C).

Command for every row: `signoff run signoff/saccade.toml` (the whole table, each row at every corner
it names); one row while working: `signoff sim signoff/saccade.toml BENCH --corner CORNER`. Figures are
from the run of `make test` recorded under Run times below.

| row (limit) | figure | worst, where | range over corners | kind |
|---|---|---|---|---|
| convert (at most 2 %, tt) | conv.track_err_pct | 0.0198 % | tt only | schematic |
| convert_swing (at least 0.25 V, tt) | conv.headroom_v | 0.506 V | tt only | schematic |
| dc_convert (at most 2 %) | dc.mean_err_pct | 0.000 % | 0.000 % at tt, ss_cold, ff_hot (bitstream mean 0.500 over 320 cycles from RDY) | schematic |
| dac_hold (project's own: 0) | dc.dac_moves | 0 | 0 at every corner | schematic |
| settle (at most 200 ns, -40 and 85 C) | settle.settle_ns | 167.3 ns, ss_cold 85 C | 96.1-167.3 ns | schematic |
| stability_dm (at least 60 deg, -40 and 85 C) | stab.pm_dm_deg | 66.5 deg, ss_cold -40 C | 66.5-71.6 deg | schematic |
| stability_cm (at least 45 deg, -40 and 85 C) | stab.pm_cm_deg | 73.8 deg (no ringing above 0.1 %: the estimator's bound) | 73.8 deg everywhere | schematic |
| trim_range (at least 15 mV, -40/27/85 C) | trim.range_mv | 19.75 mV, ff_hot -40 C | 19.75-24.65 mV | schematic |
| offset_trimmed (at most 0.15 mV, 20 samples, tt) | trimsearch.resid_mv | 0.092 mV, sample 17 | 0.002-0.092 mV | schematic |
| offset_held (at most 2 mV, 20 samples) | trimsearch.held_mv | 0.592 mV, sample 19 | 0.034-0.592 mV | schematic |
| offset_held_stretch (at most 1 mV; gates nothing) | trimsearch.held_mv | 0.592 mV: met | as above | schematic |
| ipd (at most 2 uA, 85 C) | pd.ipd_ua | 0.243 uA, ff_hot | 0.168-0.243 uA | schematic |
| idd (at most 400 uA, tt) | idd.idd_ua | 251.0 uA | tt only | schematic |
| startup (at most 10 us, -40 and 85 C) | wake.settle_us | **unmet (pending): no figure at ff_hot -40 C**, where the wake counter miscounts in 3 of 6 starts (docs/design-notes.md); elsewhere 9.12 us | 8.62-9.12 us at tt, ss_cold (-40, 85 C) and ff_hot 85 C | schematic |
| ronc_tg, ronc_clamp, ronc_vcmi, ronc_vrefp, ronc_vrefn (project's own, R2: at most 5 ns, ss_cold) | switch.ronc_*_ns | 3.52 ns (tg, clamp) | 3.52, 3.52, 2.99, 3.44, 2.40 ns | schematic |
| comparator_decision (project's own, R3: at most 50 ns at 1 mV, ss_cold) | comparator.tdec_ns | 1.89 ns | ss_cold only | schematic |
| clk_gap (project's own: at least 3 ns, -40 and 85 C) | clkgen.gap_ns | 3.15 ns, ff_hot -40 C | 3.15-8.78 ns | schematic |
| sndr (at least 78 dB) | model.sndr_db | **unmet: not built** (the behavioural model comes later) | - | model |
| sndr_stretch (at least 84 dB; gates nothing) | model.sndr_db | **unmet: not built** | - | model |
| model_agree (at most 2 %) | agree.diff_pct | **unmet: not built** | - | model |
| logic_bench, logic_reset (0) | logic.* | **unmet: not built** (the offset reader comes later) | - | logic |
| flow_routed, flow_setup, flow_hold | flow.* | **unmet: not built** | - | flow |

![conv at tt, schematic: sinc3-filtered bitstream against the same filter on the input](docs/plots/convert.png)

*conv at tt (schematic), from `make convert`: the filtered bitstream lies on the filtered input (0.020 % rms of the 1.8 V span).*

The specification asks settle, offset_trimmed and offset_held of the extracted core; the core is not
drawn yet, so these are schematic figures (signoff/pending: drawn_core). The planted fault
trim_sign_one_node (tests/faults/, the trim DAC's sign switch steering both signs to one load node)
fails its row: the faults check of that run passed (1 of 1), and run by hand on a patched copy
(`signoff sim signoff/saccade.toml trim --corner tt`) trim_range reads -19.9 to -24.6 mV (the negative
side moves the wrong way), against 19.9 to 24.6 mV without it.


## Set-up and commands

Two commands do everything on a fresh machine that has the kit's tools (ngspice, xschem, the SKY130
kit under $PDK_ROOT) and the project's sign-off command:

- `make convert`: netlists the cells, runs the conv bench at typical (a -6 dBFS sine at fs/256, one
  period of 256 cycles, through 1 kOhm, whole macro on transistors), prints its figures and writes
  doc/plots/convert.png (the sinc3-filtered bitstream against the same filter on the input).
- `make test`: what CI runs (.ci/run installs the Python packages first): netlists every cell from
  its xschem source, runs the unit tests of the measurement code (pytest), then `signoff run` on each
  configuration in signoff/, and prints signoff/pending.

`signoff` is a tool this project needs: it is the project's tested sign-off command (read
`signoff help`). The project writes no check of its own for what it judges. Only a last line of
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints.

## Repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, clkgen, ota1 (with CMFB and trim DAC), ota2, comparator, scnet1, scnet2; generated by cells/gen/*.py (each .sch says so) |
| spice/ | the levels above, hand-written SPICE: integ1, integ2, saccade (the top cell) |
| benches/ | plain ngspice decks, one for each row, and macro.inc (the bench around the whole macro) |
| meas/ | measurement code that the benches' post scripts run (sinc filter, tracking error, settling, ringing, wake), with tests in tests/ |
| signoff/ | saccade.limits.toml (the locked limits, copied unchanged), saccade.toml, pending |
| tests/ | unit tests of the measurement code (test_meas.py, with their inputs built in the tests) and faults/ (planted faults, as patches that signoff applies to a copy) |
| docs/ | design notes, the review table, plots (plots/convert.png, written by `make convert`), runtimes.py (prints the run-time table below from a run's folders); doc/design_review.rst holds the cases of issue 4 |

## Run times

Design review R12. From the run of `make test` (.ci/run) on a clean clone, 2026-12-25, on 8 cores, one
ngspice thread a run; the whole run took 25.1 min of wall time and 158 min of CPU (`time make test`).
Generated by `python3 docs/runtimes.py build/signoff/saccade` after that run (a run's time is from its
deck's creation to the last file it wrote, under the load of the runs beside it):

| bench | runs | longest run | at | all runs together |
|---|---|---|---|---|
| clkgen | 6 | 2.4 min | tt_temp_-40 | 13.9 min |
| comparator | 1 | 0.1 min | ss_cold | 0.1 min |
| conv | 1 | 20.0 min | tt | 20.0 min |
| dc | 3 | 13.5 min | ss_cold | 39.2 min |
| idd | 1 | 2.6 min | tt | 2.6 min |
| pd | 3 | 0.3 min | ff_hot_temp_85 | 0.7 min |
| settle | 6 | 1.6 min | ff_hot_temp_-40 | 7.9 min |
| stab | 6 | 1.8 min | ff_hot_temp_-40 | 9.1 min |
| switch | 1 | 0.0 min | ss_cold | 0.0 min |
| trim | 9 | 0.6 min | tt_temp_27 | 5.7 min |
| trimsearch | 20 | 0.9 min | tt_sample_18 | 16.7 min |
| wake | 6 | 7.1 min | ff_hot_temp_-40 | 37.1 min |

Whole macro on transistors (conv at tt): 536 clock cycles in 20.0 min, 2.24 s per clock cycle of wall time under the run's load.

The plan's budget for the whole macro is 1.5 s per clock cycle; conv alone (`time make convert`) took
20.8 min of CPU for the same 536 cycles, 2.3 s a cycle: over the budget (docs/design-notes.md).
