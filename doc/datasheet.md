# Saccade-Sigma: second-order delta-sigma modulator, SKY130

Hard macro for a microcontroller's precision ADC: a second-order, single-bit, fully differential
switched-capacitor delta-sigma modulator, 2 MHz, OSR 128 (signal band 7.81 kHz), ±0.9 V
differential full scale from an external reference, with a digitally trimmed first-integrator offset,
power-down and a 16-cycle wake-up. Status: pre-silicon, from simulation only.

Kinds of figure. **model**: the behavioural model (model/), with its parameters from block
simulations made at the same corner. **schematic**: transistor simulation of blocks that are not drawn
(junction areas from the kit's symbols, estimated wire loads). **extracted**: transistor simulation
with ota1 (first OTA, its CMFB and trim DAC) from its drawn layout, extracted with capacitance, the
other blocks from their schematics and the clock generator's sky130_fd_sc_hd cells from the kit's
layout extracted with capacitance. The whole-macro rows are extracted in this sense.

Runs. Unless a figure names another run, it comes from `signoff run signoff/saccade.toml`
(the project's sign-off, every row at every corner it names), in CI's run of 2026-12-27 on this
release's circuits: SIGNOFF PASS, every row of the specification met, the stretch SNDR row missed;
every figure that the run of 2026-12-26 also made is the same to the digits printed here.
Corners: tt is tt, 1.8 V, 27 C; ss_cold is ss, 1.7 V, -40 C, resistors and capacitors high;
ff_hot is ff, 1.9 V, 85 C, resistors and capacitors low. "-40 and 85 C" means that the row runs at
both temperatures at each corner.

## 1. Function and block diagram

The input is sampled on Cs1 in phase 1 and integrated on Ci1 in phase 2, together with the
feedback reference selected by the last decision (delaying integrators: y1[n+1] = y1[n] +
a1·(u[n] - v[n]·Vref), y2[n+1] = y2[n] + a2·y1[n] - b2·v[n]·Vref, v = sign(y2), a1 = b1 = 1/4,
a2 = 1/2, b2 = 1/4). The noise transfer is (1 - z^-1)^2 and the signal transfer a delay of two
cycles. The bitstream BS is 1 for a positive decision.

```
 VINP/VINN ─► SC int. 1 (scnet1+ota1) ─y1─► SC int. 2 (scnet2+ota2) ─y2─► comparator ─► BS
  (Rsrc)        a1 = b1 = 1/4   ▲ TRIM[6:0],TRIM_S   a2 = 1/2, b2 = 1/4      StrongARM+SR
                 ▲  DAC ◄───────┼──────────────────────── ▲  DAC ◄────────────── d, /d
 VREFP/VREFN, VCM, VCMI ────────┘                          │
 CLK ─► clkgen (hd cells): φ1, φ1e, φ2, φ2e (+ inverses), CKC, d·φ2 gating, wake counter, RDY
 PD  ─► clkgen/bias: clock stopped, BS low, integrators clamped to VCM/VCMI, bias off   IREF ─► bias
```

The blocks, each one cell:

| block | content |
|---|---|
| scnet1 | Cs1 = 1.97 pF (input and DAC share it), Ci1 = 7.9 pF a side, low-Vt transmission gates, power-down clamps |
| ota1 | two-stage Miller OTA, low-Vt PMOS input pair, low-Vt NMOS loads, switched-capacitor CMFB; trim DAC of seven binary-weighted NMOS sinks and a sign bit at the loads; drawn (layout/ota1.tcl) |
| scnet2 | Cs2 = 0.49 pF, Cd2 = 0.24 pF, Ci2 = 0.97 pF a side (nominal MIM, 2 fF/µm²) |
| ota2 | ota1's topology scaled to its load, no trim |
| comparator | StrongARM latch, inverters, NOR SR latch; reset in φ2, in power-down and until RDY |
| clkgen | 29 sky130_fd_sc_hd cells: non-overlapping φ1/φ2 with early phases, DAC gating, 4-bit wake counter, RDY |
| bias | cascode mirrors from IREF, power-down switches |

## 2. Pins

The macro's pins (top cell `saccade`):

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7-1.9 V |
| VINP, VINN | analog in | input, common mode VCM, ±0.45 V a side at full scale |
| VREFP, VREFN | analog in | reference, VCM ± 0.45 V |
| VCM | analog in | 0.85 V: input, reference and OTA output common mode |
| VCMI | analog in | 0.45 V: the OTAs' summing-node common mode |
| IREF | analog in | 10 µA into the pin (not counted in the supply current), also in power-down: it then holds the trim reference's gate at its level |
| CLK | digital in | 2 MHz, 50 % duty |
| PD | digital in | 1 = power-down; held at 1 while VDD ramps up |
| TRIM[6:0], TRIM_S | digital in | trim magnitude (binary) and sign; see section 6 |
| BS | digital out | bitstream, 1 = positive; 0 in power-down and until RDY |
| RDY | digital out | 1 from the 16th clock after PD's release; every window "from reset" starts at its rise |

## 3. Operating conditions

The figures of this datasheet hold under these conditions:

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.7 | 1.8 | 1.9 | V |
| ambient temperature | -40 | 27 | 85 | C |
| clock frequency | | 2 | | MHz |
| reference VREFP - VREFN | | 0.9 | | V |
| VCM / VCMI | | 0.85 / 0.45 | | V |
| IREF | | 10 | | µA |
| input source impedance (benches) | | 1 kΩ with 10 pF at the pin | | |

The benches drive every level through a real source impedance: references through 20 Ω with 1 nF at
the pin, logic through 100 Ω with 1 ns edges.

## 4. Electrical characteristics

Each row of the specification, at each corner. Limits are the specification's; "own" rows are the
project's checks from its design reviews.

Where a row runs at two or three temperatures at a corner, the cell lists them in the order -40, 27,
85 C (or -40, 85 C). The comparator, switch and clock-gap rows are the design review's checks of
blocks that are not drawn (schematic; the clock generator's cells extracted from the kit's layout).

| parameter | limit | tt | ss_cold | ff_hot | unit | kind |
|---|---|---|---|---|---|---|
| first integrator settling, full-scale step to 0.1 % of the held final value | ≤ 200 | 125.5 / 129.8 | 137.5 / 166.2 | 118.3 / 100.0 | ns | extracted |
| the same at trim codes ±127 (own) | ≤ 200 | - | 170.9 | - | ns | extracted |
| phase margin, differential loops, least (both OTAs, both phases) | ≥ 60 | 69.6 / 73.1 | 77.6 / 78.9 | 65.2 / 69.0 | deg | extracted |
| phase margin, common-mode loops, least | ≥ 45 | 98.2 / 96.7 | 99.8 / 97.8 | 97.0 / 95.8 | deg | extracted |
| phase margin, differential, trim codes ±127 (own) | ≥ 60 | 65.5 / 69.4 | 73.2 / 75.0 | 61.3 / 65.4 | deg | extracted |
| phase margin, common mode, trim codes ±127 (own) | ≥ 45 | 101.2 / 99.8 | 103.5 / 101.3 | 99.7 / 98.5 | deg | extracted |
| trim range, the smaller sign | ≥ 15 | 18.41 / 21.41 / 23.22 | 18.56 / 21.40 / 23.18 | 18.29 / 21.44 / 23.30 | mV | extracted |
| DC at +FS/2, 320 cycles from RDY: bitstream mean error, % of span | ≤ 2 | 0.3125 | 0.0000 | 0.0000 | % | extracted |
| DAC input changes while its gate is on (own) | 0 | 0 | 0 | 0 |  | extracted |
| power-down supply current, 85 C | ≤ 2 | 0.0046 | 0.0038 | 0.0126 | uA | extracted |
| wake-up: PD's release to bias within 1 % and output CM within 10 mV | ≤ 10 | 8.626 / 8.626 | 8.625 / 8.623 | 8.624 / 8.625 | us | extracted |
| least \|Vds\| - \|Vdsat\| of every mirror, cascode and signal device of bias, ota1, ota2, codes 0 and ±127, outputs 0 and ±0.7 V (own) | ≥ 50 | 64.0 / 99.2 | 64.3 / 68.3 | 63.1 / 100.5 | mV | extracted (ota1) |
| ota1 in-band input-referred noise, 10 Hz-7.8 kHz, in its integrator, worst of codes 0 and ±127 (own, .noise) | ≤ 10 | 5.38 / 6.25 | 5.43 / 6.25 | 5.33 / 6.26 | uV | extracted |
| least non-overlap gap between the phases (own) | ≥ 3 | 5.11 / 5.46 | 8.44 / 8.91 | 3.21 / 3.47 | ns | hd cells extracted |
| comparator decision time at ±1 mV (own) | ≤ 50 | - | 2.13 | 1.18 | ns | schematic |
| worst switch Ron·C, VREFP switches (own; all switch groups ≤ 3.8 ns) | ≤ 5 | - | 3.44 / 3.77 | - | ns | schematic |

Converting, tt, whole macro (extracted): a -6 dBFS sine through 1 kΩ, the sinc3-filtered bitstream
against the same filter on the input: 0.051 % rms of the 1.8 V span (limit 2 %), the integrator
outputs at least 0.454 V from either rail (limit 0.25 V). The integrators' output common mode is held
by each OTA's switched-capacitor CMFB.

ota1's noise in its integrator: the worst code is 0 at every corner; at ±127 it reads 5.18-6.11 uV
(the diode loads' 1/f falls by more than the trim path adds: at +127 the trim reference 1.06-1.34 uV
and the DAC's sinks 1.04-1.33 uV, -40 to 85 C, schematic, from the noise bench's contributions in
`signoff sim signoff/saccade.toml noise --schematic`).

Open-loop DC gain over 20 mismatch samples at tt (own rows, limit 50 dB, signed): ota1 85.24-86.69 dB
(extracted), ota2 82.51-84.54 dB (schematic). Over 200 samples at each corner (`make gain200`, run on
the circuits before the 4/2 PMOS units of 628bbba, not rerun since): ota1 at least 75.91 dB, ota2 at
least 73.70 dB, none negative. Comparator input offset over 20 samples: at most 11.42 mV (own row,
limit 30 mV); over 200 samples at tt (`make cmpoffset200`, before the comparator's wire loads of
628bbba, not rerun since): sigma 8.64 mV
(schematic). Both are suppressed by the loop; the model takes them (section 5).

## 5. Linearity and SNDR

SNDR is a model figure: a transistor record long enough for it does not fit a simulation run. The
model (model/) is the loop above, cycle by cycle, with its coefficients read from the netlist's
capacitors and its non-idealities from block simulations made at the same corner and temperature
(ota1 extracted): each OTA's DC gain, GBW and slew (settling in φ2, slewing then linear), kT/C noise
of every sampling capacitor, each OTA's input-referred noise from .noise (thermal and 1/f, injected
as seeded noise: an estimate, since ngspice has no periodic noise analysis), the comparator's
offset and hysteresis with its mismatch offset at 30 mV (the comparator_offset row's bound), ota1's
offset after trim at 0.15 mV (the offset_trimmed row's bound), and the MIM capacitors' mismatch.
Input: -6 dBFS, 1007 Hz, 2^16 cycles, Hann window, band 7.81 kHz.

| parameter | condition | tt | ss_cold | ff_hot | limit | kind |
|---|---|---|---|---|---|---|
| SNDR | -6 dBFS, 1 kHz; -40 / 27 / 85 C | 83.94 / 82.49 / 82.69 | 83.40 / 83.22 / 83.71 | 83.73 / 82.59 / 82.50 | ≥ 78 dB (stretch ≥ 84 dB: missed) | model |
| agreement with the transistors | DC at +FS/2, 320 cycles from RDY: bitstream means, % of span | 0 | 0 | 0 | ≤ 2 % | model and extracted |

Where the in-band noise comes from, at tt, 27 C (model, `make spectrum64k`, seed 1):

| the model with | SNDR | in-band noise |
|---|---|---|
| the ideal loop alone (quantisation) | 85.29 dB | 2.35e-10 V² |
| kT/C only | 83.73 dB | 3.69e-10 V² |
| OTA noise only | 84.84 dB | 3.03e-10 V² |
| finite gain and settling only | 84.04 dB | 4.00e-10 V² |
| everything | 82.49 dB | 5.71e-10 V² |

The ideal loop's own quantisation noise leaves 1.3 dB to the 84 dB stretch for every circuit noise:
the stretch row is out of reach on this loop (a1 = 1/4) with these capacitors. Over 20 noise seeds
one record's SNDR spreads by sigma 0.48 dB (tt, 27 C, before the comparator's mismatch offset was
added; doc/design-notes.md).

SNDR against the input level at tt, 27 C (model, `make sndr-sweep`; a record of its own, 83.41 dB
at -6 dBFS): -60 dBFS 30.0 dB, -40 dBFS 49.5 dB, -20 dBFS 70.5 dB, -12 dBFS 77.8 dB, -6 dBFS
83.4 dB, peak 84.1 dB at -4 dBFS, -3 dBFS 83.6 dB, -1 dBFS 77.8 dB. The noise floor lies about
90 dB under full scale. At -2 and -1 dBFS the second integrator's peak (0.77 and 1.03 V
differential) passes the 0.72 V of the planned swing; the model clips only at the OTAs' saturated
output, so those two points are optimistic.

The agreement row runs the whole macro on transistors (ota1 extracted) and the model at the same
corner, both from RDY's rise for 320 cycles at a DC input of +FS/2; the model runs as the
transistors do (devices silent in a transient, no mismatch). Their 320 bits had the same mean at
every corner (the agree bench, in the same run).

## 6. Offset and trim

Offsets are input-referred, differential, of the first integrator's OTA (ota1, extracted).

The trim DAC adds a current to one of ota1's two load nodes: TRIM[6:0] sets the magnitude in units
of one sink finger (binary: bit k is 2^k fingers), TRIM_S selects the node and so the sign. The
correction is ΔI/gm of the input pair, so it scales with temperature (PTAT): a code found at 27 C
holds to the limits below.

| parameter | condition | value | limit | kind |
|---|---|---|---|---|
| trim range, the smaller sign | every corner, -40/27/85 C | 18.29 mV (ff_hot, -40 C) to 23.30 mV | ≥ 15 mV | extracted |
| trim step (LSB) | tt, 27 C | 0.1686 mV | | extracted |
| step at each carry, no mismatch | tt, 27 C, codes 0/1 to 63/64 and -16 | 0.992-1.002 LSB | | extracted |
| least carry step, every bit's carry, both signs, 20 mismatch samples (own) | tt, 27 C | 0.119 mV (0.71 LSB; sample 4) | > 0 | extracted |
| largest carry step, the same (own) | tt, 27 C | 0.217 mV (1.29 LSB; sample 5) | ≤ 0.30 mV | extracted |
| carry steps over 200 mismatch samples (`make trim200`) | tt, 27 C | 0.075 mV (0.45 LSB, -63/-64) to 0.247 mV (1.47 LSB, 63/64); monotonic in every sample | | extracted |
| offset before trim, 20 mismatch samples | tt, 27 C | up to 2.24 mV (sample 9); median 0.88 mV | | extracted |
| offset after trim, the production procedure below, 20 mismatch samples, 9 start states each | tt, 27 C | at most 0.103 mV (sample 15, code 0; its best code -1 leaves 0.071 mV) | ≤ 0.15 mV | extracted ota1, model loop, RTL reader |
| offset at the best code, the worse of two searches on the offset read directly, 20 samples | tt, 27 C | at most 0.085 mV (sample 20) | ≤ 0.15 mV | extracted |
| the same at the 63-64 carry (an added 10.7 mV), 20 samples | tt, 27 C | at most 0.074 mV; codes -63 to -66 | ≤ 0.15 mV | extracted |
| offset with the 27 C code held, 20 samples | -40 and 85 C, 1.7 and 1.9 V | at most 0.411 mV (sample 9) | ≤ 2 mV (stretch ≤ 1 mV) | extracted |

Figures from the trim bench (`signoff sim signoff/saccade.toml trim --corner CORNER`, ota1 in
unity gain, codes 0, ±127, each carry and -16), the trimdac bench (ota1 held at unity gain at DC by a
servo, codes 0 and each carry 2^k - 1 -> 2^k of both signs, 20 mismatch samples), the trimsearch
bench (ota1 in unity gain, 20 mismatch samples: a sign-magnitude search of the code at 27 C, 1.8 V,
on the offset read directly, then the held code at -40 and 85 C, 1.7 and 1.9 V, then a second search
with an input offset added that puts the code at the 63-64 carry, where the DAC is weakest) and the
trimcal bench (the procedure below), all in `make test`'s run of `signoff run
signoff/saccade.toml`; the 200-sample record from `make trim200`. The worst sample's held code (13,
correcting 2.24 mV) reads -0.41 mV at -40 C, 1.7 and 1.9 V, and +0.15 mV at 85 C, 1.7 and 1.9 V.

Trim procedure, in production, with the offset reader (section 9):
1. Short the input (VINP = VINN = VCM), PD = 0, TRIM_S = 0, TRIM = 0; wait for RDY. The modulator
   converts from RDY to the end of the procedure; it is not reset between reads.
2. A read: write the code, wait 16 to 24 cycles, pulse START for one cycle; 16,383 cycles (8.2 ms)
   later DONE rises and the reader holds C, ups - downs: the offset in units of 0.9 V / 16,383 =
   55 µV. One read is off by up to a few counts, set by the loop's state, and always odd. A summed
   read is 8 reads at one code, each START 1 to 4 cycles after the last DONE: their sum Σ carries
   the loop state's error once, not eight times, besides the few bits of the cycles between reads,
   which the reader does not count.
3. The sign: read at code 0. A positive count (BS mostly high: the offset is positive) takes
   TRIM_S = 1, the negative codes, which move the offset down; a negative count takes TRIM_S = 0.
4. The magnitude: the seven bits from the MSB, one read each; a bit is kept while the count keeps
   the sign of step 3's count.
5. The final code: a summed read at step 4's code, then at its neighbour on the side that brings Σ
   towards zero (a lower signed code for a positive Σ; the walk crosses code 0 into the other sign
   where it must), one code at a time, until two neighbouring codes' sums have opposite signs or
   one is zero. Keep the code whose |Σ| is smaller, or the zero; a tie keeps the smaller
   magnitude, which holds less trim current. The walk stops at ±127, and after six steps.
6. Store the code in the microcontroller's non-volatile memory and drive TRIM and TRIM_S from it.

The procedure takes 8 reads and one to three summed reads: 16 to 32 reads, 0.13 to 0.26 s, in the
180 calibrations of the trimcal bench. That bench makes it on a model of the macro whose input is
ota1's offset at the code in force, from a DC run of ota1's extraction at every code the procedure
can visit (tt, 27 C, 20 mismatch samples). The loop is the ideal loop of section 1, running on from
RDY through every code and read. Each count is made by rtl/offset_reader.sv in Icarus. Each sample
is calibrated from 9 start states, which draw the waits of steps 2 and 5 from their ranges with
seeds 0 to 8. A whole-macro run of the procedure, with up to 32 reads of 16,383 cycles, is beyond a
transistor simulation and has not been made. The sign of step 3 was read on the whole macro at tt
(ota1 extracted, input shorted): codes +127 and -127 counted +9 and -7 over 301 cycles, against
±7.2 from their offsets of ±21.4 mV (doc/design-notes.md).

## 7. Supply current, power-down and wake-up

The supply current converting and in power-down, and the time to wake:

| parameter | condition | value | limit | kind |
|---|---|---|---|---|
| supply current, converting | tt, 1.8 V, 27 C, 2 MHz, input shorted | 349.8 µA | ≤ 400 µA | extracted |
| power-down current | 85 C, clock stopped, every corner | 0.0038-0.0126 µA (ff_hot) | ≤ 2 µA | extracted |
| wake-up time, PD's release to RDY | every corner, -40 and 85 C | 16 clock cycles: 8.62-8.63 µs | ≤ 10 µs | extracted |

IREF's 10 µA and the bench references are not counted. In power-down (PD = 1) the clock is stopped,
BS is held low, the comparator and its latch are reset, the integrator outputs are switched to VCM and
their summing nodes to VCMI, and the bias lines go to their off rails; IREF keeps flowing into the trim
reference's sink, so its gate stays near its level and the trim is back before RDY (a deck of the
wake bench at code 127, ss_cold 85 C, schematic, recorded in doc/design-notes.md: within about 0.1 mV
of offset some 6 µs after PD's release). The start of conversion at RDY then steps that gate by about
6 mV, so for about five cycles after RDY the offset is off its trimmed value by up to a few
millivolts at code 127 (the same deck: 6 mV of gate, about 2 mV of offset, back within 0.3 mV of
gate, about 0.1 mV of offset, 2.5 µs after RDY). On PD's release
the bias comes up, each CMFB capacitor is preset in cycles 1-8, the clamps hold for 16 cycles and RDY
rises with the 16th clock (in every start of the wake bench: from a VDD ramp with PD high, and from a
power-down entered while converting, at trim codes 0 and ±127); the wake-up figure is the time at
which the bias currents are within 1 % and the OTAs' output common modes within 10 mV of their
settled values, measured from PD's fall.

## 8. Area

The drawn core's area and an estimate for the whole macro:

| part | area | kind |
|---|---|---|
| ota1 (amplifier, CMFB, trim DAC), drawn | 28,098 µm² (227.7 x 123.4 µm) | layout (`signoff run signoff/ota1.toml`, figure ota1.area_um2) |
| whole macro | about 58,000 µm² (0.06 mm²) | estimate (`make area`) |

The estimate (doc/area.py) adds to the drawn ota1 the other blocks' MIM area times 1.3, their gate
area times ota1's ratio of drawn area (beside its MIM) to gate area, and the clock generator's hd
cells at 1.5 times their LEF area, then 1.2 times the whole for the level above. scnet1's capacitors
(9,866 µm² of MIM) and ota1 make up most of it. Since the redraw most of ota1's gate area is the trim
array's long sinks (279 units of 1.5/20), so its ratio fell from 16.0 to 2.33 µm² of layout per µm²
of gate and the estimate of the other blocks' transistors (ota2, comparator, bias: about 3,800 µm²)
is low; 103,000 µm² was the estimate with the old ratio.

## 9. Offset reader (rtl/offset_reader.sv)

A separate digital block, outside the analog macro, that reads the first integrator's offset in
production by counting the bitstream with the input shorted. Synthesisable SystemVerilog, clocked by
the modulator's CLK.

| port | direction | function |
|---|---|---|
| clk | in | the modulator's CLK |
| rst_n | in | asynchronous reset, active low: clears the counters and the flags |
| start | in | synchronous: clears both counters and arms the count |
| rdy | in | the macro's RDY: a bit counts only while it is high |
| bs | in | the macro's BS |
| count[14:0] | out | ups - downs, two's complement (cannot wrap in 16,383 cycles) |
| cycles[13:0] | out | cycles counted |
| done | out | the count of 16,383 cycles is complete; counting stops |
| stuck | out | with done: \|count\| within 4 of the cycle count, a railed loop (input or offset at full scale) |

The count is the offset in units of 0.9 V / 16,383 = 55 µV; section 6 gives the trim procedure that
uses it. The stuck flag allows the first bit
(forced to d = 0 by the wake-up) and one flip of a railed loop leaving reset. Its checks:

| check | condition | value | limit | kind |
|---|---|---|---|---|
| self-checking bench: outputs against the expected ones, every clock | the model's bitstreams at 0, +5 mV, -15 mV (with RDY low for 300 cycles), ±0.9 V, a restart and a reset mid-count | 0 | 0 | RTL, Icarus |
| outputs X or Z after reset | reset test | 0 | 0 | RTL, Icarus |
| routing violations | stock OpenROAD flow, sky130_fd_sc_hd, 20 MHz | 0 | 0 | routed |
| worst setup slack, 5 % derate | slow Liberty: ss, 1.60 V, 100 C | 34.60 ns | ≥ 0 | routed |
| worst hold slack, 5 % derate | fast Liberty: ff, 1.95 V, -40 C | 0.186 ns | ≥ 0 | routed |

The flow is constrained at 20 MHz, ten times the modulator's clock, so that the slacks mean
something; the Liberty corners lie beyond the macro's supply and temperature range.

## 10. Plots

![model spectrum at every corner](plots/model_spectrum.png)

*The model's spectrum, -6 dBFS, 2^16 cycles, at each corner and temperature (`make sndr`).*

![converted sine](plots/convert.png)

*A -6 dBFS sine converted by the whole macro on transistors at tt (ota1 extracted): the sinc3-filtered
bitstream against the same filter on the input (`make convert`).*

![trim transfer curve](plots/trim_curve.png)

*Offset against the signed trim code at tt, -40, 27 and 85 C, ota1 extracted (`make trim-plot`).*

![ota1 layout](plots/ota1_layout.png)

*ota1 (amplifier, CMFB, trim DAC) as drawn by layout/ota1.tcl (`make layout-png`).*
