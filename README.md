# ermlc: 2.4 GHz complementary LC VCO on SKY130

ermlc is the voltage-controlled oscillator of a Bluetooth Low Energy radio on SKY130 (sky130A):
a complementary cross-coupled LC VCO covering 2.402 to 2.483 GHz after bank selection, with a
1.71 to 1.89 V supply over -40 to 85 C. You get a differential tank on an external lumped
1.34 nH inductor (Q 6.1), fine tuning on `vtune` (0.2 to 1.5 V), a 3-bit coarse bank on
`b2 b1 b0`, an enable `en`, and a buffered differential output for 50 fF per side. The bias
comes from a reference current that you sink from `iref` (160 uA). A Verilog-A model of the
whole oscillator, fitted at each corner from block benches, comes with it.

The datasheet, `doc/datasheet.md`, is the document to read first when you integrate ermlc: pins,
operating conditions, electrical characteristics over the corners, the phase-noise estimate and
its contributors, start-up, pushing, the behavioural model, and a porting note from the 3.3 V
design that the method comes from.

Every block is hand-written SPICE at transistor level on the kit's devices. The core (quad,
tail and varactors) is drawn in Magic from the kit's device generators, and every figure
below simulates its extraction. The sizes come from the Cv-Wn locus of "Design of a
radio-frequency oscillator integrated in CMOS technology" (sections 2 and 3), applied to
SKY130 data by `ermlc/locus.py` (`make locus`, `doc/locus.png`).

## Block diagram

```
  vdd ──┬───────────────────────────────────────────────────────────┐
        │  ermlc_core (drawn)                                        │
   iref─┤  Mref ══ Mtail (pfet_01v8, L 0.5 um, 39:1)                 │
        │    │ │      │ vtop ── Ctop 9.8 pF                          │
        │    │ │   Mp1 ╳ Mp2   pfet_01v8 pair, 4 x 225 um a side     │
  ermlc_bias │ └tailg ─┐       tp ───────┬──────┬───────┬─── ermlc_buf ── outp
  Rf, Cf 60 pF to vdd  │   Mn1 ╳ Mn2   nfet_01v8_lvt pair, 4 x 75 um │      (50 fF)
  enable, balance Cx   │       tn ───────┼──────┼───────┼─── ermlc_buf ── outn
  vbn ─────────────────┘   Cv1  Cv2  pfet_01v8 varactors      │       │
        │     (gate = vtune, well = tank, S/D = vss)  ermlc_ind  ermlc_bank
  vss ──┴──────────────────────────────────  1.34 nH, Q 6.1  b0 b1 b2 (MIM + nfet switches)
```

## Results

Every figure is from `signoff run signoff/ermlc.toml` (the CI run) at the corner named. The view
is the same for all: the core extracted from its layout (capacitance only, fingers merged), the
bias, bank and buffer as schematics with junction areas and estimated wire loads. signoff's own
table marks these rows "on the schematic", because three blocks are not drawn. The two model
rows run the Verilog-A model, fitted at that corner, against the same transistors. tt is 1.8 V
and 27 C, ss_hot 1.71 V and 85 C, ss_cold 1.71 V and -40 C, ff_cold 1.89 V and -40 C.

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit | status |
|---|---|---|---|---|---|---|---|
| function_tt | frequency at code 4, vtune 0.85 V (GHz) | 2.4427 | | | | 2.402 to 2.483 at tt | met |
| function | tank amplitude, worst of 5 points (mV peak differential) | 974 | 829 | 1136 | 1121 | at least 300 | met |
| coverage | spare range of the best code beyond 2.402 and 2.483 GHz (MHz) | 81.1 | 81.6 | 73.4 | 64.2 | at least 20 | met |
| coverage_mismatch | the same, 6 mismatch samples (MHz) | | 80.5 to 82.6 | | 61.6 to 67.0 | at least 20 | met |
| startup_time | en at 50 % to 90 % of the steady amplitude, worst of 2 points (ns) | 8.5 | 10.2 | 12.0 | 6.8 | at most 100 | met |
| loop_gain | Gm/(Re(Y) + Gm) at resonance, worst of 9 points | 2.79 | 2.20 | 2.38 | 3.37 | at least 2 | met |
| loop_gain_loaded_tank | the same at ss_hot | | 2.20 | | | at least 2 | met |
| phase_noise | at 3 MHz from 2.44 GHz (dBc/Hz, estimate) | -129.7 | -129.6 | -135.3 | -124.4 | at most -120 | met |
| phase_noise_stretch | the same | -129.7 | -129.6 | -135.3 | -124.4 | at most -124 | met (stretch) |
| pushing | over 1.71 to 1.89 V, mid tuning (MHz/V) | 3.1 | 0.4 | 8.8 | 16.5 | at most 30 | met |
| buffer_swing | output, worst of 5 points (mV peak differential) | 786 | 660 | 909 | 906 | at least 300 | met |
| power | from the supply, enabled (mW) | 13.23 | | | | at most 20 at tt | met |
| vmax_v | largest \|VGS\|, \|VGD\| or \|VDS\| of a 1.8 V device, worst of 5 points (V) | 1.834 | 1.750 | 1.754 | 1.917 | at most 1.95 | met |
| area | drawn core (um2) | 28062 | | | | stretch | measured |
| model_agreement | model against transistors, every code at vtune 0.2, 0.85 and 1.5 V (%) | 0.24 | 0.15 | 0.30 | 0.30 | at most 0.5 | met (model) |
| spur_stretch | model spur from 10 mV of 10 MHz supply ripple, code 4, 0.85 V (dBc) | -58.7 | -56.4 | -55.2 | -41.4 | at most -40 | met (stretch, model) |

The osc points are code 4 at vtune 0.2, 0.85 and 1.5 V and codes 0 and 7 at 0.85 V. Loop gain
is taken at codes 0, 4 and 7, each at vtune 0.2, 0.85 and 1.5 V, and is least at code 7,
1.5 V. Start-up runs at code 4, 0.85 V and at code 7, 1.5 V, each from the operating point with
`en` low and the bias filter settled. The tune bench picks each corner's code by AC resonance
and checks that the small-signal tuning slope is negative at all 13 points of every code.
`vmax_v` is set by the bank's bit-2 series switch at ff_cold.

`loopgain` also prints the tail's headroom at bias (VSD - Vdsat): 80 mV at tt, -8 mV at ss_hot,
-160 mV at ss_cold and 167 mV at ff_cold. At ss_cold and 1.71 V the two pairs' thresholds take
about 1.6 V, so the tail is in triode at the operating point (VSD 62 mV) and only saturates once
the swing pulls the tank's common mode down.

The `model` bench fits the model at each corner from block benches on the same view (the
inductor by AC, the active circuit under a differential sine at 2.44 GHz at five amplitudes with
the tank's harmonic impedance across it, the varactor's C-V, the bank alone per code, and the
supply at 1.71 and 1.89 V), writes the parameter set into its run folder, and then runs the
model and the transistors at every code at vtune 0.2, 0.85 and 1.5 V. The largest error is at
code 0, 0.85 V at tt, ss_hot and ss_cold, and at code 5, 1.5 V at ff_cold.

Three faults are planted as patches in `tests/faults/`, and CI runs each on a copy.
`buffer_gate_bias` (the followers' gate bias tied to vss) is caught by `buffer_swing`.
`bank_bit_order` (the bank bits wired in reverse order in the top) is caught by
`model_agreement`, because the model takes its bank from `ermlc_bank` alone. The layout fault in
`signoff/core.toml` (the nfet pair's cross-coupling swapped) is caught by LVS. A fourth,
`bias_balance_phase`, is not caught and is listed in `signoff/pending`.

Crossed corners (ss with low passives at 85 C, ff with high passives at -40 C, ff at 85 C and
1.71 V) are one-off runs outside CI, by `make crossed`, recorded in `doc/crossed.md`. Every row
holds there. Row function_tt, which is judged only at tt, is printed there too.

Rows that are not met, parts not built yet and planted faults that are not caught are listed in
`signoff/pending`, which CI prints. Design failures met so far, with cause and fix, are in
`doc/failures.md`. The design review is `doc/design_review.rst`, with each case's status in
`doc/review.md`.

## Blocks

| cell | file | ports | what it holds |
|---|---|---|---|
| `ermlc` | `blocks/ermlc.spice` | `vdd vss en b0 b1 b2 vtune iref outp outn` | the top: blocks, inductor model, estimated wire loads outside the core |
| `ermlc_core` | `blocks/ermlc_core.spice`, `layout/core.tcl` | `vdd vss tp tn vtune iref tailg` | quad, tail with its mirror reference and tail-node capacitor, 16 varactor units a side |
| `ermlc_bias` | `blocks/ermlc_bias.spice` | `vdd vss en iref tailg vbn` | RC filter of the tail gate, break-before-make enable with its charge balance, buffer bias |
| `ermlc_bank` | `blocks/ermlc_bank.spice` | `vdd vss tp tn b0 b1 b2` | fixed MIM pair and three binary MIM pairs with series and grounding nfet switches, plates biased at mid-rail when off |
| `ermlc_buf` | `blocks/ermlc_buf.spice` | `vdd vss tp tn vbn outp outn` | AC-coupled nfet source followers with 10:1 sinks |
| `ermlc_ind` | `blocks/ermlc_ind.spice` | `tp tn` | the lumped inductor: 1.34 nH, series loss with tc1 3.5e-3/K |

The IP has no feedback amplifier and no self-biased block: the bias is mirrored from the
current you sink from `iref`. So no stability row and no bias start-up row apply, and the
oscillator's own start-up is judged by rows `loop_gain` and `startup_time`.

With `en` low the tail gate sits at vdd. When `en` rises the gate joins the filtered bias,
and a balance capacitor in `ermlc_bias`, held at vss while disabled, takes the gate's charge
so that the filter node hardly moves. Start-up (t90) then stays under 13 ns at every corner,
although the filter's own time constant is near 200 ns.

## Layout

![ermlc_core layout](doc/core_layout.png)

`make layout` draws the core (`layout/core.tcl`, Magic in batch with the kit's generators) into
build/layout/ermlc_core.gds in about 2 s. Each quad pair is placed in common centroid (ABBA over
BAAB), the tail and its mirror reference are interdigitated with shorted dummies at every row
end, the two varactor arrays are mirrored about the differential axis in their own n-wells, and
the tail-node MIM sits below. The core measures 129.1 by 217.4 um (28,062 um2).

`signoff/core.toml` signs the core off alone: DRC (KLayout and Magic), LVS, extraction with
capacitance only, and row `core_gneg`, the core's differential negative conductance at
2.44 GHz (bench `core_gm`, at least 19.6 mS, twice the inductor's parallel loss at 85 C). On
the extraction (`signoff run signoff/core.toml`) it reads 35.3 mS at tt, 30.7 at ss_hot, 22.0
at ss_cold, where the tail is in triode at bias, and 40.0 at ff_cold. Its planted fault swaps
the cross-coupling of the nfet pair, and LVS catches it.

Magic writes every finger as its own device, about 1000 transistors where the schematic has
59, which made each transient about 20 times slower. `make extract` runs `signoff extract` and
then `ermlc/merge.py`, which merges parallel fingers back into one device per schematic unit
(the varactors keep their 6-finger units, because the kit's model lumps the body resistance
per instance) and keeps every parasitic capacitor. `signoff/ermlc.toml` simulates that merged
netlist. At tt the merged and the unmerged extraction read 2.4441 and 2.4427 GHz at code 4,
vtune 0.85 V, and 974 and 1017 mV of tank amplitude (`osc --corner tt`).

## Phase noise is an estimate

ngspice has no periodic noise analysis and its devices are silent in transient. The `pn` figure
is an estimate after Hajimiri and Lee's impulse sensitivity function theory
(`ermlc/phasenoise.py`), made of two parts whose power sum is the judged figure:

- the tank part: every device's white noise density at the tank frequency from .noise at bias,
  referred to a differential current across the tank, with the tank swing and the impulse
  sensitivity from the steady-state transient waveform;
- the tail part: the tail current's noise at 3 MHz turned into FM, Kit^2 S_i / (2 f_off^2).
  Kit comes from two transients with 120 uA added to or taken from the tail node, and S_i from
  .noise of the supply current with flicker noise included, counting the core's and the bias
  block's devices.

| corner | code, vtune | tank part | tail part | sum (dBc/Hz) |
|---|---|---|---|---|
| tt | 4, 0.860 V | -131.6 | -134.4 | -129.7 |
| ss_hot | 4, 0.766 V | -129.9 | -140.8 | -129.6 |
| ss_cold | 3, 0.904 V | -136.5 | -141.7 | -135.3 |
| ff_cold | 5, 0.826 V | -133.7 | -124.9 | -124.4 |

At ss_cold the .noise densities are taken at the bias point, where the tail is in triode and
carries less current than while oscillating, so the ss_cold tail part reads low. The estimate
leaves out the up-conversion of the quad's flicker noise, the tail's noise near 2 f0, the
cyclostationary modulation of the device noise and the noise on vtune, which the loop filter
sets.

## Commands

```
make sim       # simulate the whole VCO at typical and print its figures
make check     # the Python tests: estimators, bench posts, netlist tools, locus, inductor
make layout    # draw the core into build/layout/ermlc_core.gds
make extract   # extract it and merge its fingers for the benches
make crossed   # the rows at crossed corners, into doc/crossed.md (outside CI)
make model     # compile model/ermlc_vco.va with OpenVAF into build/model
make records   # model tuning curves and spur against ripple frequency, into doc/ (outside CI)
make datasheet # refresh the datasheet's tables and plots from the last signoff run
make layout-png  # doc/core_layout.png
```

`make test` is the test command that CI runs (`.ci/run`): `make check`, `make model`,
`make extract`, then
`signoff run` on every configuration in `signoff/`, then the pending list. It took 9 min 2 s on
a clean clone with 8 cores: signoff timed the rows at 231 s and the three planted faults at
253 s. The merged extraction simulates about as fast as the schematic did;
Magic's netlist as written would have made every transient about 20 times slower. One bench at one corner: `signoff sim signoff/ermlc.toml BENCH --corner tt` (benches: osc,
tune, startup, loopgain, pn, push, model).

You need ngspice, Magic, netgen, KLayout and OpenVAF, the sky130A kit under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt`, and `signoff`, the sign-off command installed on this
machine: it runs the benches at every corner and holds each figure to the locked limits in
`signoff/ermlc.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Files

```
benches/   ngspice decks, the shared harness and the command benches (tune, pn, loopgain, model)
blocks/    one subcircuit a file
doc/       datasheet and its generators, design review, review status, failures, crossed
           corners, model records, plots
ermlc/     product Python: frequency and amplitude, phase-noise estimate, bench posts,
           netlist roles, device stress, finger merge, locus, model fits, spur
layout/    the core's Magic script and its plot generator
model/     the Verilog-A model and its subcircuit wrapper
signoff/   configurations, locked limits, pending list
sweeps/    the crossed-corner configuration and its table generator, the model records
tests/     pytest; tests/cases/ holds inputs the project writes, tests/faults/ planted bugs
```
