# ermlc datasheet

ermlc is a 2.4 GHz voltage-controlled oscillator for a Bluetooth Low Energy radio on sky130A. It
is a complementary cross-coupled LC oscillator. An nfet_01v8_lvt pair (4 x 75 um a side) and a
pfet_01v8 pair (4 x 225 um a side) drive a differential tank made of a lumped 1.34 nH inductor,
16 pfet_01v8 varactor units a side and a 3-bit MIM bank. A single pfet_01v8 tail at the supply
(L 0.5 um) mirrors 39 times the 160 uA that you sink from `iref`, about 6.2 mA. AC-coupled nfet
source followers buffer the tank into 50 fF a side. After you select a bank code, `vtune` covers
2.402 to 2.483 GHz with at least 20 MHz to spare at each end, at every corner. A second,
divider-facing buffer gives rail-to-rail clocks `ckp` and `ckn` for your synthesizer's divider,
and a divide-by-16 prescaler gives `fdiv`, at most 174 MHz at CMOS levels, while `pre_en` is
high. The band-selection logic `ermlc_afc`, synthesizable SystemVerilog for sky130_fd_sc_hd,
counts `fdiv` against a 32 MHz reference and picks the bank code for the channel you ask for.

The core (`ermlc_core`: the quad, the tail with its mirror reference and the varactors), the
bank, the bias and the mixer buffer are drawn in Magic with the PDK's device generators, and the
figures on this page simulate their extracted layouts. The divider buffer and the prescaler are
transistor-level schematics. The inductor is not drawn, and the top netlist carries it as a
lumped model between the tank nodes `tp` and `tn`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.71 to 1.89 V | Supply of every block |
| `vss` | ground | 0 V | Ground and substrate |
| `en` | input | 1.8 V logic | High enables the tail and the buffer sinks. Low holds the tail gate at `vdd` |
| `b0`, `b1`, `b2` | input | 1.8 V logic | Bank code, `b0` the least significant bit. A set bit adds capacitance and lowers the frequency |
| `vtune` | input, analog | 0.2 to 1.5 V | Fine tuning. The frequency falls as `vtune` rises |
| `iref` | input, current sink | 160 uA | Gate and drain of the mirror reference, a pfet diode to `vdd` |
| `outp`, `outn` | output, analog | at least 300 mV peak differential (row `buffer_swing`) | Source followers, AC-coupled from the tank, 50 fF load a side |
| `ckp`, `ckn` | output, 1.8 V clock | rail to rail, 45 to 55 % duty cycle | The oscillation for your divider, 180 degrees apart. At `vss` while `en` is low |
| `pre_en` | input | 1.8 V logic | High runs the prescaler. Hold it low in normal operation |
| `fdiv` | output, 1.8 V clock | f0/16, rail to rail | Prescaled clock for the band selection. Held at `vss` while `pre_en` is low |

The `iref` pin sits 1.16 to 1.33 V below `vdd`, from 0.38 V at ss_cold to 0.59 V at ff_cold
(mean over the last 5 ns of the osc bench's code 4, 0.85 V run,
`signoff run signoff/ermlc.toml`, extracted blocks). Your current sink must hold 160 uA down to
that voltage.

## Operating conditions

| Condition | Value | Note |
|---|---|---|
| Supply `vdd` | 1.71 to 1.89 V | 1.8 V typical |
| Temperature | -40 to 85 C | |
| Reference current | 160 uA sunk from `iref` | The tail carries 39 times this current |
| Tuning voltage | 0.2 to 1.5 V | The testbenches drive `vtune` through 1 kohm and 9.8 pF, as the last pole of a loop filter |
| Output load | 50 fF a side | A cap_mim_m3_1 of 4.85 by 4.85 um in the testbenches |
| Tank inductor | 1.34 nH differential, Q 6.1 at 2.4 GHz and 27 C | Lumped, between `tp` and `tn`, outside the drawn blocks. Series loss 3.31 ohm with tc1 3.5e-3/K, so Q is 5.1 at 85 C |
| `en`, `b0` to `b2`, `pre_en` | 0 V or `vdd` | The testbenches drive them through 1 kohm with 1 ns edges |
| Clock loads | `ckp`, `ckn`: a divide-by-2 stage's clock input and 20 fF each; `fdiv`: the clock pin of sky130_fd_sc_hd__dfxtp_1 and 20 fF | The testbenches' loads, on a supply of their own |

The figures below are taken at four corners. Mismatch runs six samples of the tuning range at
ss_hot and ff_cold, and six of the prescaler at the top of the range at ss_cold.
One-off runs at crossed corners (ss with low passives at 85 C, ff with high passives at -40 C,
ff at 85 C and 1.71 V, sf and fs at both temperature ends) are recorded in `doc/crossed.md`.

| Corner | Process | `vdd` (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_hot | ss | 1.71 | 85 | high |
| ss_cold | ss | 1.71 | -40 | high |
| ff_cold | ff | 1.89 | -40 | low |

## Normal operation

Sink 160 uA from `iref`, set the bank code, then raise `en`. The oscillation reaches 90 % of its
steady amplitude within the time of row `startup_time`, and you can then close your
synthesizer's loop on `vtune`, clocking its divider from `ckp` and `ckn`. Keep `pre_en` low
outside a calibration. You can set the code yourself, or let `ermlc_afc` choose it before each
lock (section "Band selection"). The table gives the code that the tune bench picks at each
corner and the frequency at both ends of `vtune` for that code (transients of the tune bench,
`signoff run signoff/ermlc.toml`, extracted blocks).

| Corner | Code | At `vtune` 0.2 V (GHz) | At `vtune` 1.5 V (GHz) | Spare beyond the band (MHz) |
|---|---|---|---|---|
| tt | 5 | 2.56663 | 2.31325 | 83.63 |
| ss_hot | 4 | 2.56732 | 2.29650 | 84.32 |
| ss_cold | 4 | 2.56973 | 2.33038 | 71.62 |
| ff_cold | 6 | 2.54929 | 2.32110 | 66.29 |

The tuning gain is far from constant. On the tune bench's small-signal resonances of the picked
codes, the slope runs from 55 to 74 MHz/V at the top of the range to a peak of 586 to 729 MHz/V,
which lies between 0.80 and 1.01 V at every corner (729 MHz/V at ss_cold). These are slopes of
small-signal resonances at the bias point, not the tuning gain of the running oscillator, whose
swing averages the varactors' C-V. Set your synthesizer's loop with the running oscillator's
gain from the model records (`kvco_mhz_per_v` in `doc/tuning.csv`, made by `make records`, see
"Behavioural model"): 213 to 344 MHz/V in magnitude at `vtune` 0.85 V, and at most 345 MHz/V
anywhere in the range. Each bank step moves the frequency by 31 to 42 MHz on average (osc bench,
codes 0 and 7 at 0.85 V, ff_cold and ss_hot). The tuning curves per code, from the behavioural
model, are under "Behavioural model" below.

With `en` low the tail gate sits at `vdd`, the buffer sinks are off and the divider buffer's
first stage is cut from the supply. The supply then draws 0.22 to 0.29 mA, most of it the
160 uA reference that you sink and the rest mainly the bank's plate dividers (startup bench,
run B before `en` rises, every corner and both bench points).

## Electrical characteristics

Every locked row of the specification and the project's own rows (among them
`loop_gain_loaded_tank`, `vmax_v`, `vmax_tank_v` and `pre_division_mismatch`) are listed. The
phase-noise rows are estimates, as described below.

The generated tables on this page name the run and the view that they were made from, and
`make datasheet` refreshes them from the last full run. The hand-written tables name the bench,
run and view that their figures come from.

<!-- table: begin -->
<!-- Generated by doc/datasheet.py from build/signoff/ermlc/spec/values.csv; rerun the script instead of editing. -->

This table is generated by `doc/datasheet.py` from `build/signoff/ermlc/spec/values.csv`, written by `signoff run signoff/ermlc.toml` in the final clean-clone CI run (.ci/run with an empty HOME) (signoff 1.6c). Min and max are the extremes over every corner and point, typ is the worst point at tt, and the worst point of all is named with its corner. In rows marked extracted blocks, ermlc_core, ermlc_bias, ermlc_bank and ermlc_buf were simulated from their extracted layouts (build/extracted/ermlc_core.merged.spice, build/extracted/ermlc_bias.merged.spice, build/extracted/ermlc_bank.merged.spice, build/extracted/ermlc_buf.merged.spice, parasitics c, c, c, c) and ermlc_dbuf and ermlc_pre from their schematics, with junction areas and estimated wire loads. signoff's own table calls this view the schematic, because those blocks are not drawn.

| Row | Parameter | Limit | Min | Typ | Max | Unit | Worst at | View | Bench and corners |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | Frequency at code 4, vtune 0.85 V | 2.402 to 2.483 at tt | 2.442509 | 2.442509 | 2.442509 | GHz | tt | extracted blocks | osc: tt |
| function | Tank amplitude, peak differential, 5 points | ≥ 300 | 822.57 | 969.09 | 1277.71 | mV | ss_hot | extracted blocks | osc: tt, ss_hot, ss_cold, ff_cold |
| coverage | Spare range beyond 2.402 and 2.483 GHz, best code | ≥ 20 | 66.29 | 83.63 | 84.32 | MHz | ff_cold | extracted blocks | tune: tt, ss_hot, ss_cold, ff_cold |
| coverage_mismatch | The same under mismatch, 6 samples | ≥ 20 at ss_hot, ff_cold | 63.77 |  | 85.41 | MHz | ff_cold sample 4 | extracted blocks | tune: ss_hot, ff_cold, 6 samples each |
| startup_time | Start-up, en to 90 % of the steady amplitude | ≤ 100 | 6.25 | 8.23 | 11.64 | ns | ss_cold | extracted blocks | startup: tt, ss_hot, ss_cold, ff_cold |
| loop_gain | Small-signal loop gain at resonance, 9 points | ≥ 2 | 2.1843 | 2.773 | 4.2918 |  | ss_hot | extracted blocks | loopgain: tt, ss_hot, ss_cold, ff_cold |
| phase_noise | Phase noise at 3 MHz from 2.44 GHz (estimate) | ≤ -120 | -136.06 | -131.31 | -129.88 | dBc/Hz | ss_hot | extracted blocks | pn: tt, ss_hot, ss_cold, ff_cold |
| phase_noise_stretch | The same, stretch row (estimate) | ≤ -124 (stretch) | -136.06 | -131.31 | -129.88 | dBc/Hz | ss_hot | extracted blocks | pn: tt, ss_hot, ss_cold, ff_cold |
| pushing | Supply pushing over 1.71 to 1.89 V, vtune 0.85 V, en and b0 to b2 at a fixed level (logic on the same supply adds) | ≤ 30 | 0.021 | 3.321 | 12.664 | MHz/V | ff_cold | extracted blocks | push: tt, ss_hot, ss_cold, ff_cold |
| buffer_swing | Buffer output, peak differential, 50 fF a side | ≥ 300 | 620.16 | 736.31 | 910.68 | mV | ss_hot | extracted blocks | osc: tt, ss_hot, ss_cold, ff_cold |
| power | Supply power, enabled | ≤ 20 at tt | 14.158 | 14.231 | 14.231 | mW | tt | extracted blocks | osc: tt |
| model_agreement | Model frequency against the transistors, every code | ≤ 0.5 | 0.2 | 0.2311 | 0.2919 | % | ss_cold | model | model: tt, ss_hot, ss_cold, ff_cold |
| spur_stretch | Model spur from 10 mV of 10 MHz supply ripple | ≤ -40 (stretch) | -64.03 | -49.44 | -40.29 | dBc | ff_cold | model | model: tt, ss_hot, ss_cold, ff_cold |
| area | Drawn core (bounding box) | reported (stretch) | 28061.992 | 28061.992 | 28061.992 | um2 | drawn core | drawn layout | layout (bounding box) |
| afc_bench | Failed checks of the logic bench on the model's tables | ≤ 0 at tt | 0.0 | 0.0 | 0.0 |  | tt | logic on the model's tables | afc: tt |
| afc_reset | Unknown logic outputs after reset | ≤ 0 at tt | 0.0 | 0.0 | 0.0 |  | tt | logic | afc: tt |
| afc_setup_slack | Routed logic, worst setup slack, 5 % derate | ≥ 0 at tt | 1.6615 | 1.6615 | 1.6615 | ns | tt | routed logic | afc_flow: tt |
| afc_hold_slack | Routed logic, worst hold slack, 5 % derate | ≥ 0 at tt | 0.1661 | 0.1661 | 0.1661 | ns | tt | routed logic | afc_flow: tt |
| afc_violations | Routed logic, routing and antenna violations | ≤ 0 at tt | 0.0 | 0.0 | 0.0 |  | tt | routed logic | afc_flow: tt |
| loop_gain_loaded_tank | Loop gain against the whole loaded tank | ≥ 2 at ss_hot | 2.1843 |  | 3.3194 |  | ss_hot | extracted blocks | loopgain: ss_hot |
| powerup_settle | Bias settled after the supply reaches 90 % | ≤ 2 | 0.317 | 0.503 | 0.703 | us | ss_cold | extracted blocks | powerup: tt, ss_hot, ss_cold, ff_cold |
| vmax_v | Largest VGS, VGD or VDS of a 1.8 V device | ≤ 1.95 | 1.7599 | 1.8661 | 1.9785 | V | ff_cold | extracted blocks | osc: tt, ss_hot, ss_cold, ff_cold |
| vmax_tank_v | The same on the core, bias, bank and mixer buffer alone | ≤ 1.95 | 1.7112 | 1.8361 | 1.9181 | V | ff_cold | extracted blocks | osc: tt, ss_hot, ss_cold, ff_cold |
| spur_transistor_stretch | Spur from 10 mV of 10 MHz supply ripple | ≤ -40 (stretch) | -61.55 | -49.26 | -40.23 | dBc | ff_cold | extracted blocks | spur: tt, ss_hot, ss_cold, ff_cold |
| dbuf_swing | Divider buffer swing, peak to peak, share of vdd | ≥ 90 | 102.96 | 105.29 | 106.3 | % | ss_hot | extracted blocks | dbuf: tt, ss_hot, ss_cold, ff_cold |
| dbuf_duty | Divider buffer duty cycle at vdd/2 | 45 to 55 | 47.68 | 50.76 | 51.31 | % | ss_cold | extracted blocks | dbuf: tt, ss_hot, ss_cold, ff_cold |
| dbuf_toggle | Clock periods per period of the divide-by-2 load | 1.99 to 2.01 | 2.0 | 2.0 | 2.0 |  | tt | extracted blocks | dbuf: tt, ss_hot, ss_cold, ff_cold |
| pre_division | Tank periods less 16 fdiv periods over the window | -1 to 1 | 0.0 | 0.0 | 0.0 | periods | tt | extracted blocks | pre: tt, ss_hot, ss_cold, ff_cold |
| pre_division_mismatch | The same at code 0, vtune 0.2 V, under mismatch, 6 samples | -1 to 1 at ss_cold | 0.0 |  | 0.0 | periods | ss_cold sample 1 | extracted blocks | pre_top: ss_cold, 6 samples each |
| pre_fdiv_swing | fdiv swing, peak to peak, share of vdd | ≥ 90 | 102.21 | 102.41 | 103.04 | % | ss_hot | extracted blocks | pre: tt, ss_hot, ss_cold, ff_cold |
| pre_fdiv_still | fdiv crossings with pre_en low | ≤ 0 | 0.0 | 0.0 | 0.0 |  | tt | extracted blocks | pre: tt, ss_hot, ss_cold, ff_cold |
| pre_standby | Prescaler supply current with pre_en low | ≤ 1 | -0.0022 | 0.0026 | 0.0096 | uA | ss_hot | extracted blocks | pre: tt, ss_hot, ss_cold, ff_cold |
| pre_vmax_v | Largest VGS, VGD or VDS in the running prescaler | ≤ 1.95 | 1.7594 | 1.9339 | 2.0328 | V | ff_cold | extracted blocks | pre: tt, ss_hot, ss_cold, ff_cold |
| power_calibrating | Supply power, en and pre_en high | ≤ 20 at tt (stretch) | 14.567 | 14.704 | 14.704 | mW | tt | extracted blocks | pre: tt |
| afc_code_error | Band selection around the model, code error, 2 channels | 0 to 0 | 0.0 | 0.0 | 0.0 |  | tt | logic around the model | model: tt, ss_hot, ss_cold, ff_cold |
| afc_cal_time | Band selection around the model, start to done | ≤ 12 | 7.798 | 7.798 | 7.798 | us | tt | logic around the model | model: tt, ss_hot, ss_cold, ff_cold |

<!-- table: end -->

## Power

The supply power with `en` high is judged at tt only. The osc bench reports it at every corner
and at each of its five points (code 4 at `vtune` 0.2, 0.85 and 1.5 V, codes 0 and 7 at
0.85 V), from `signoff run signoff/ermlc.toml` on the extracted blocks.

| Corner | Power, `pre_en` low (mW) | Power, `pre_en` high (mW) | Steady supply current, code 4, 0.85 V (mA) |
|---|---|---|---|
| tt | 14.158 to 14.231 | 14.567 to 14.704 | 7.886 |
| ss_hot | 13.346 to 13.454 | 13.669 to 13.895 | 7.805 |
| ss_cold | 13.007 to 13.053 | 13.352 to 13.447 | 7.792 |
| ff_cold | 14.860 to 14.931 | 15.315 to 15.431 | 8.037 |

The power with `pre_en` high is taken while calibrating, by the pre bench at its four points
(codes 0 and 7 at `vtune` 0.2 and 1.5 V), and is printed as the stretch row
`power_calibrating`. The supply current column is run A of the startup bench at the same
corner. The tail takes about 6.2 mA of it, the two buffer sinks are mirrored 10:1 from a 50 uA
leg, the divider buffer takes about 0.55 mA, and the reference current flows from `vdd` through
the mirror reference. The testbenches feed their own clock loads from a separate supply, so
these figures leave out the divider and the flip-flop that `ckp`, `ckn` and `fdiv` drive.

## Area and layout

The core, the bank, the bias and the mixer buffer are drawn, and each is signed off alone on
its extracted layout. The divider buffer and the prescaler are still simulated as schematics,
and the inductor is outside the drawn blocks.

| Core | Bank | Bias | Mixer buffer |
|---|---|---|---|
| ![ermlc_core layout](core_layout.png) | ![ermlc_bank layout](bank_layout.png) | ![ermlc_bias layout](bias_layout.png) | ![ermlc_buf layout](buf_layout.png) |

In the core each quad pair is placed in common centroid, the tail and its mirror reference are
interdigitated with dummies at the row ends, and the two varactor arrays are mirrored about the
differential axis. The bank builds its three bits from one 10 um unit MIM pair (1, 2 and 4
units a side), so the steps follow the unit under gradients and edge effects, and its fixed
pair is the centring trim. The bias holds the 60 pF filter as a 6 by 6 MIM array, with the
filter node short and guarded on the side away from the tank. The buffer's followers and sinks
are interdigitated with dummies, with its coupling capacitors and outputs mirrored.

<!-- blocks: begin -->
<!-- Generated by doc/datasheet.py from the block runs' report.json and values.csv; rerun the script instead of editing. -->

From `signoff run signoff/NAME.toml` for each block in the final clean-clone CI run (.ci/run with an empty HOME), on its extracted layout (generated by `doc/datasheet.py` from `build/signoff`).

| Block | Area (um2) | Extracted wiring (fF) | Row on the block alone | Limit | Worst | Worst at | Verdict |
|---|---|---|---|---|---|---|---|
| ermlc_core | 28062 | 3731 | `core_gneg` | ≥ 19.6 mS | 22.04 | ss_cold | PASS |
| ermlc_bank | 5949 | 457 | `bank_q` | ≥ 15 | 19.84 | ss_hot | PASS |
| ermlc_bias | 45868 | 3931 | `tailg_noise` | ≤ 0.56 nV/sqrt(Hz) | 0.5121 | ss_hot | PASS |
| ermlc_buf | 2121 | 128 | `buf_swing` | ≥ 300 mV | 619.5 | ss_hot | PASS |

<!-- blocks: end -->

## Phase noise

The phase-noise figure is an estimate. ngspice has no periodic noise analysis and its devices
are silent in transient, so `benches/pn.py` builds the figure from two parts and adds them as
powers.

- The tank part follows Hajimiri and Lee's impulse sensitivity function. Every device's white
  noise density at the oscillation frequency comes from .noise at bias and is referred to a
  differential current across the tank. The tank swing and the impulse sensitivity
  (Gamma_rms^2 = 0.5 (V_peak / V_1)^2) come from the steady-state transient waveform, and the
  tank capacitance from the inductance and f0 (`ermlc/phasenoise.py`).
- The tail part is the tail current's noise at 3 MHz turned into FM, Kit^2 S_i / (2 f_off^2).
  Kit comes from two transients with 120 uA added to or taken from the tail node. S_i comes from
  .noise of the supply current with flicker noise included, counting the core's and the bias
  block's devices.

The bench first tunes each corner to 2.44 GHz within 4 MHz in transient. The contributors at
3 MHz are in the table (pn bench, `signoff run signoff/ermlc.toml`, extracted blocks). The quad
and inductor columns split the tank part by each group's share of the tank's noise density.

| Corner | Code, `vtune` | f0 (GHz) | Tank part | Quad | Inductor | Tail FM | Total (dBc/Hz) |
|---|---|---|---|---|---|---|---|
| tt | 4, 0.8616 V | 2.44256 | -131.51 | -132.1 (87.4 %) | -140.9 (11.6 %) | -144.75 | -131.31 |
| ss_hot | 3, 0.9045 V | 2.44260 | -129.89 | -130.6 (84.3 %) | -138.2 (14.6 %) | -156.76 | -129.88 |
| ss_cold | 3, 0.9248 V | 2.44031 | -136.43 | -137.3 (82.2 %) | -144.5 (15.4 %) | -146.96 | -136.06 |
| ff_cold | 5, 0.8261 V | 2.43699 | -133.63 | -134.1 (90.4 %) | -144.3 (8.6 %) | -136.83 | -131.93 |

![Phase-noise contributors at 3 MHz](pn_contributors.png)

The plot is made by `python3 doc/plots.py` from the command logs of the pn bench in the same
run, at all four corners.

The quad dominates the tank part at every corner. The bias filter's corner sits near 6 kHz, so
the mirror reference and the filter resistor no longer set the tail part. At ff_cold, where the
tail moves the frequency fastest (Kit -20.0 GHz/A against -7.7 GHz/A at tt), the tail part is
-136.8 dBc/Hz, 3.2 dB under the tank part. There the tail device's own noise makes 74 % of the
tail's current noise at 3 MHz, the pass switch 16.5 % and the filter resistor 7 %. At the other
corners the tail part lies 10.5 to 27 dB under the tank part. As a cross-check, Leeson's formula
with the inductor's Q and the noise factor of the same .noise run gives -131.29 dBc/Hz at tt
against -131.51 for the tank part.

Note these limits of the estimate:

- At ss_cold the .noise densities are taken at the bias point, where the tail is in triode and
  carries about 2.5 mA against about 6 mA while oscillating, so the ss_cold tail part reads low.
- The up-conversion of flicker noise through the impulse sensitivity's DC part and through the
  varactors' AM-to-PM conversion is left out.
- The tail's noise near 2 f0 folded by the switching pair is left out.
- The device noise is taken at bias and weighted by the whole impulse sensitivity, without its
  cyclostationary modulation, which over-reads the switching pair.
- Noise on `vtune` is left out, because your loop filter sets it.

## Start-up

The startup bench runs two points, code 4 at `vtune` 0.85 V and code 7 at 1.5 V, where the tank
is lossiest. Devices are silent in transient, so a seeded random current across the tank, sized
from .noise to the tank's own thermal noise, stands in for the noise that starts the
oscillation. Run A starts enabled and gives the steady amplitude. Run B settles with `en` low,
checks that the tail gate has settled, then raises `en` at 5 ns through a 1 ns edge. The start-up
time runs from `en` crossing `vdd`/2 to the last upward crossing of 90 % of the steady amplitude
by the tank envelope (`signoff run signoff/ermlc.toml`, extracted blocks).

| Corner | t90, code 4, 0.85 V (ns) | t90, code 7, 1.5 V (ns) | Steady amplitude, code 7 (mV peak) |
|---|---|---|---|
| tt | 7.41 | 8.23 | 931.3 |
| ss_hot | 8.68 | 9.78 | 764.1 |
| ss_cold | 10.59 | 11.63 | 1100.8 |
| ff_cold | 6.25 | 6.64 | 1096.2 |

![Start-up envelope after enable](startup.png)

The plot is made by `python3 doc/plots.py` from run B of the startup bench at code 7, 1.5 V,
the slowest point, at tt and ss_cold of the same run. It shows the overshoot before the
amplitude settles.

With `en` low the tail gate rests at `vdd`. When `en` rises the gate joins the filtered bias,
and a balance capacitor in `ermlc_bias`, held at `vss` while disabled, takes the gate's charge.
So the filter node hardly moves, and start-up is set by the growth of the oscillation. No one
balance capacitor fits every corner. Five ns after the edge the tail gate sits 11 mV above its
settled value at ss_cold and 1 mV at tt (run B at code 4, 0.85 V, against the mean of its last
10 ns).

The bias filter (about 390 kohm and 60 pF) has a corner near 6 kHz, a time constant near 26 us.
An nfet across its resistor is on while `en` is low and for 1.0 to 1.8 us after `en` rises, timed
inside the block by a 780 kohm and 3.3 pF delay. During that time the filter settles through the
mirror reference's diode, and the 11 mV left at ss_cold falls under 2 mV within about 70 ns of
the edge. The powerup bench (`benches/powerup.sp`) powers the circuit up, with the supply and the
reference current ramping from zero over 1 us, once with `en` held low (run C) and once with
`en` rising with the supply (run D). Row `powerup_settle` takes the time from the supply
reaching 90 % to the filter node (run C) or the tail gate (run D) staying within 1 % of its
operating point (`signoff run signoff/ermlc.toml`, extracted blocks).

| Corner | Power-up, `en` low (us) | Power-up, `en` with the supply (us) |
|---|---|---|
| tt | 0.386 | 0.503 |
| ss_hot | 0.483 | 0.612 |
| ss_cold | 0.573 | 0.703 |
| ff_cold | 0.317 | 0.428 |

Raise `en` after the supply has settled. If you tie `en` high, ramp the supply within about 1 us:
a slower ramp would let the bypass open before the filter has settled, and that case was not
simulated.

## Supply pushing

The push bench picks the code whose small-signal resonance at `vtune` 0.85 V lies nearest
2.44 GHz and runs it at 1.71 and 1.89 V of supply at each corner's process and temperature
(`signoff run signoff/ermlc.toml`, extracted blocks).

These figures hold with `en` and `b0` to `b2` at a fixed level. The bench moves only the supply
source, and its own sources hold these pins at 0 V or the corner's `vdd`; the model's pushing is
fitted with the bank on a supply of its own. Logic that drives these pins from the same supply
follows it, and the bank's switches and the enable path then move the frequency too. That adds
to the pushing, and the figures below leave it out.

| Corner | Code | At 1.71 V (GHz) | At 1.89 V (GHz) | Pushing (MHz/V) |
|---|---|---|---|---|
| tt | 5 | 2.407974 | 2.407377 | 3.322 |
| ss_hot | 5 | 2.372331 | 2.372327 | 0.021 |
| ss_cold | 3 | 2.455375 | 2.453748 | 9.035 |
| ff_cold | 5 | 2.431654 | 2.429374 | 12.665 |

The uncascoded tail lets the supply move the tail current, and the current moves the tank's
common mode and amplitude. With the logic held, pushing is largest at ff_cold.

## Clock outputs

`ckp` and `ckn` come from the divider-facing buffer `ermlc_dbuf`. Each side couples the tank
through a MIM of about 75 fF into an inverter that biases itself at its trip point through a 37 kohm
feedback resistor. A second inverter follows, with weak cross-coupled inverters between the two
sides that hold them 180 degrees apart, and an output inverter drives the pin. The buffer takes
about 0.55 mA at tt and about 4 fF of differential capacitance from the tank. With `en` low its
first stage is cut from `vdd` and both outputs sit at `vss`, so it draws no current.

`fdiv` comes from the prescaler `ermlc_pre`: four static master-slave divide-by-2 stages of
transmission gates, the first clocked by `ckp` and `ckn` with equal gate loads on both. With
`pre_en` low, NAND gates hold every stage still, so `fdiv` stays at `vss` and no f0/16 tone
reaches the supply while `ckp` keeps running. The prescaler is meant to run only while the band
is being selected.

The dbuf bench runs codes 0 and 7 at `vtune` 0.2 and 1.5 V with the loads of the operating
conditions (2.19 to 2.78 GHz at these corners), and the pre bench the same four points with
`pre_en` high and one more with it low (`signoff run signoff/ermlc.toml`, extracted blocks).

| Corner | `ckp`, `ckn` swing (% of `vdd`) | Duty cycle (%) | Load divides by | Tank periods less 16 `fdiv` periods | `fdiv` swing (% of `vdd`) | Prescaler current, running (uA) | Prescaler current, `pre_en` low (uA) |
|---|---|---|---|---|---|---|---|
| tt | 105.3 to 105.5 | 50.0 to 50.8 | 2 | 0 | 102.4 | 219 to 269 | 0.003 |
| ss_hot | 103.0 to 104.8 | 49.9 to 50.4 | 2 | 0 | 102.2 | 207 to 259 | 0.010 |
| ss_cold | 104.1 to 106.3 | 47.7 to 48.9 | 2 | 0 | 103.0 | 200 to 244 | -0.002 |
| ff_cold | 105.1 to 105.5 | 50.2 to 51.3 | 2 | 0 | 102.5 | 229 to 275 | 0.008 |

The prescaler's first stage has the least time at the top of the tuning range and the least
drive at ss_cold, so the pre_top bench runs code 0 at `vtune` 0.2 V (about 2.76 GHz) at ss_cold
under six mismatch samples. Every sample divides by exactly 16 (row `pre_division_mismatch`),
with `fdiv` at 102.9 to 103.2 % of `vdd` and the prescaler drawing 243 to 244 uA. The first
stage's latch nodes carry no capacitors, because with them it dropped edges there.

A swing above 100 % counts the edges' overshoot past the rails. The prescaler's current is read
from a 0 V source that the pre bench puts in series with the prescaler's supply pin in a copy of
the top, averaged over whole clock periods of a transient; a reading of a few nA either side of
zero is leakage at the meter's resolution.

At 1.89 V the clock path's edges push 1.8 V devices past their 1.95 V rating. At ff_cold, the
only 1.89 V corner of the CI run, they reach 1.979 V on the held prescaler (row `vmax_v`) and
2.033 V on the running one (row `pre_vmax_v`). Every 1.89 V corner of the crossed-corner record
(`doc/crossed.md`) misses both rows too, up to 1.971 V held (sf, -40 C) and 1.992 V running (fs,
85 C). Both rows are listed in `signoff/pending` as out of reach in the project's judgement,
with the analysis and the attempts made. At 1.71 and 1.8 V both rows are met, and the worst
device reads at most 1.934 V. Row `vmax_tank_v` holds the core, bias, bank and mixer buffer
alone to the same rating, and they read at most 1.918 V (ff_cold, the bank's bit-2 series
switch).

## Band selection

`ermlc_afc` (`rtl/ermlc_afc.sv`) chooses the bank code for you. It is soft IP in synthesizable
SystemVerilog for sky130_fd_sc_hd, which you synthesize with the rest of your digital domain and
wire to the oscillator's `b0` to `b2`, `pre_en` and `fdiv`. It has two modes. In manual mode
(`auto` low) `code` follows `code_in`, so you set the bank as on the pins alone. In automatic mode
(`auto` high) a calibration, started before each synthesizer lock, counts the oscillator against
your 32 MHz reference and sets the code for the channel that you ask for.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk_ref` | input | 1 | 32 MHz reference clock. Every port except `fdiv` is synchronous to it |
| `rst_n` | input | 1 | Asynchronous reset, active low. Release it synchronously to `clk_ref` while `pre_en` is low |
| `auto` | input | 1 | High selects automatic mode. Falling during a calibration ends it with `error` |
| `start` | input | 1 | A rising edge in automatic mode starts a calibration. Ignored while `busy` or with `auto` low |
| `channel` | input | 6 | Channel k, for 2402 + 2k MHz. Sampled at the start |
| `code_in` | input | 3 | Bank code in manual mode |
| `fdiv` | input | 1 | The prescaler's output, f0/16 |
| `code` | output | 3 | Bank code, to `b2 b1 b0` |
| `pre_en` | output | 1 | Runs the prescaler, high while `busy` |
| `hold` | output | 1 | Asks your synthesizer to hold `vtune` at mid-range (0.85 V), high while `busy` |
| `busy` | output | 1 | A calibration is running |
| `done` | output | 1 | The last calibration ended with a new code. Cleared by the next start |
| `error` | output | 1 | The last calibration was abandoned and the code kept. Cleared by the next start |

| Parameter | Default | Meaning |
|---|---|---|
| `SETTLE_CYCLES` | 16 | `clk_ref` cycles after each code change before counting (0.5 us) |
| `WINDOW_CYCLES` | 64 | Counting window (2 us), so one count is 16 x 32 MHz / 64 = 8 MHz of oscillator frequency |
| `TIMEOUT_CYCLES` | 8 | `clk_ref` cycles allowed for the window's closing to come back (250 ns) |
| `OFFSET` | 27 | Quarter counts (2 MHz each) taken off the channel's target |

### Calibration sequence

1. Set `channel`, raise `auto` and give `start` a rising edge. `busy`, `hold` and `pre_en` rise,
   and `done` and `error` clear.
2. Three trials follow, one per bank bit from `b2` down. Each trial sets its bit, waits
   `SETTLE_CYCLES`, then counts rising edges of `fdiv` over `WINDOW_CYCLES`. The bit is kept
   while four times the count is at least 1201 + channel - `OFFSET`, that is while the
   oscillator at 0.85 V is at or above the channel frequency less 54 MHz.
3. After the third trial `busy`, `hold` and `pre_en` fall and `done` rises. The code holds until
   the next calibration, and you can release `vtune` and lock.

A calibration takes about 250 cycles of `clk_ref`, at most 7.80 us in the logic bench and in
the closed loop (the limit is 12 us). The counter runs in the `fdiv` domain. The window enters
that domain through two flops, and the count is read only after the window's closing has come
back through two `clk_ref` flops, so no count is read while it changes.

A calibration is abandoned, with `busy`, `hold` and `pre_en` low, `error` high and the previous
code kept, when `auto` falls, when the window's opening never comes back (`fdiv` still, for
example with `en` low), or when its closing has not come back within `TIMEOUT_CYCLES` (the
oscillator stopped during the window).

The offset places each channel in the code whose range covers it best. The oscillator's range
below its 0.85 V frequency is 71 to 140 MHz and above it 138 to 174 MHz (model tuning records),
so the target sits 54 MHz under the channel. Over the model's tuning tables at the four corners,
and the same tables with the bank step 30 % wider and narrower, every channel from 0 to 39 then
keeps at least 80.2 MHz of tuning range above and 73.2 MHz below, and any `OFFSET` from 2 to 45
keeps the 40 MHz that the logic bench requires (`python3 benches/afc.py`, which reads
`doc/tuning.csv`).

The diagram shows a calibration for channel 23 in the closed loop around the model at tt
(`signoff run signoff/ermlc.toml`, drawn by `python3 doc/plots.py`). The target is 1197
quarter counts. Trial 1 (code 4) counts 306, so bit 2 is kept. Trial 2 (code 6) counts 297,
under the target, so bit 1 is cleared. Trial 3 (code 5) counts 302, so bit 0 is kept and the
result is code 5.

![Band selection timing](afc_timing.png)

### Verification and implementation

The band selection is checked on the model, not on transistors. The logic bench (`afc`, Icarus)
runs every channel from 0 to 39 on each of the 12 tuning tables and requires the exact code that
the logic's arithmetic predicts, accepting the neighbouring decision only for a trial within one
count of its target. It also runs manual mode, a start while busy, `auto` falling, `fdiv`
stopping in a window and a start with `fdiv` still, and a reset test that fails on any unknown
output.

In the closed loop (bench `model`, `signoff run signoff/ermlc.toml`, model fitted on the
extracted blocks) the tank of the fitted model is divided by 16 in four toggle flip-flops to
give `fdiv`, `vtune` is held at 0.85 V, and the logic runs in ngspice's Icarus bridge. Each
corner takes the two channels whose compare frequencies lie farthest from every code's frequency
at 0.85 V, at least 16 MHz, one from each half of the band where both halves have one. At tt only
channels 23 and 24 qualify, and at ff_cold, where the bank steps are near 30 MHz, only channels
0 to 7. The counts in parentheses are those that the model's frequency at each trial code
predicts. Every count lies within 0.97 of its prediction, and every corner picks the expected
code for both channels, in 7.80 us.

| Corner | Channel | Trial codes | Counts (predicted) | Code |
|---|---|---|---|---|
| tt | 23 (2448 MHz) | 4, 6, 5 | 306 (305.91), 297 (297.15), 302 (301.51) | 5 |
| tt | 24 (2450 MHz) | 4, 6, 5 | 306 (305.91), 297 (297.15), 302 (301.51) | 5 |
| ss_hot | 3 (2408 MHz) | 4, 6, 5 | 302 (301.87), 291 (291.86), 297 (296.82) | 5 |
| ss_hot | 23 (2448 MHz) | 4, 6, 5 | 302 (301.87), 291 (291.86), 297 (296.82) | 4 |
| ss_cold | 7 (2416 MHz) | 4, 6, 5 | 302 (302.38), 292 (292.97), 297 (297.64) | 5 |
| ss_cold | 26 (2454 MHz) | 4, 6, 5 | 302 (302.38), 292 (292.97), 297 (297.64) | 4 |
| ff_cold | 0 (2402 MHz) | 4, 6, 7 | 309 (308.20), 301 (300.82), 297 (297.40) | 7 |
| ff_cold | 1 (2404 MHz) | 4, 6, 7 | 309 (308.20), 301 (300.82), 297 (297.40) | 7 |

The reference run of the kit's stock OpenROAD flow on sky130hd (`afc_flow`, `signoff run
signoff/ermlc.toml`) gives the block below, timed with OpenSTA on the routed design at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The two
clocks are asynchronous, and the constraints bound each crossing by one period of the receiving
clock (`flow/afc/constraint.sdc`).

| Figure | Value |
|---|---|
| Standard cells | 290 (fill, decap and tap cells not counted) |
| Cell area | 3029 um2 |
| Core | 5921 um2, 51 % used |
| Die | 82.4 by 82.4 um |
| Worst setup slack | 1.66 ns (slow corner, the `fdiv` counter) |
| Worst hold slack | 0.17 ns (fast corner, the `window` flop) |
| Routing and antenna violations | 0 |

## Behavioural model

`model/ermlc_vco.va` is a Verilog-A model of the oscillator for system simulation, written with
`ddt` only and compiled by OpenVAF (`make model` writes `build/model/ermlc_vco.osdi`).
`model/ermlc_model.spice` wraps it in a subcircuit `ermlc` with the IP's own pins, so a
testbench that instantiates the transistor top runs the model unchanged. The model holds:

- the tank inductor as series L and R, with R's temperature coefficient,
- the bank's capacitance and loss for each code, selected by `b0` to `b2`,
- the varactors as a charge Q(V) on each tank node, V being `vtune` against that node, through
  the well's series resistance,
- the core's negative conductance, -Isat tanh(Gm v / Isat) plus a linear loss, enabled by `en`
  and scaled by the current into `iref`,
- the core's capacitance and the tank's common mode Vcm as functions of the swing's envelope,
  cubics through five knots, with Vcm's twice-f0 ripple,
- supply pushing as coefficients on Vcm, the core's capacitance and Isat,
- the supply ripple that reaches the tail's source-gate voltage, as a first-order high pass
  (gain `gate_ripple`, time constant `tau_gate`), and that voltage's effect on Vcm, the core's
  capacitance and Isat (`tail_vcm`, `tail_c`, `tail_isat`),
- the outputs as the tank voltage scaled by the buffer's gain.

Every parameter comes from block benches at the same corner and on the same view as the
transistor rows, inside the `model` bench (`benches/model.py`):

- The inductor block is read by AC at the corner's temperature and 10 C above it.
- The active circuit (the core, bias, buffer and wire loads as wired in the top, without the
  bank and the inductor) is driven by a differential sine at 2.44 GHz at five amplitudes from
  0.7 to 1.45 V. The source is 5 ohm in series with a filter tuned to 2.44 GHz, and the bank
  block (code 4) and the inductor block sit across the port behind ammeters, so the harmonics
  see the tank's impedance as when the circuit oscillates. The in-phase current gives Gm, Isat
  and the loss, the quadrature current the capacitance, and the mean of the tank nodes Vcm.
- The varactor's C-V and loss come from AC at the working Vcm with `vtune` swept, and the
  bank's capacitance and loss per code from `ermlc_bank` alone.
- Pushing comes first from the same drive at 1.71 and 1.89 V, and the tail's coefficients from
  the same drive with `iref` 5 % below and above 160 uA, each taken per volt of the tail's mean
  source-gate voltage.
- Both are then refitted on the oscillating transistors at code 4, `vtune` 0.85 V: static steps
  of the supply by 2 % and of `iref` by 5 %, each run for 60 ns with the bank on a supply of its
  own held at `vdd`, until the model moves in amplitude and frequency as the transistors do.
  The drive alone left the model's frequency moving about a third too little at tt.
- The high pass comes from the drive with 10 mV at 10 MHz on the supply source. The
  source-gate voltage's tone against the supply's, less the oscillating circuit's static
  slope, is one complex response: its phase gives the corner and its magnitude the gain.
- The core's capacitance at each amplitude is then corrected until the model, driven the same
  way, reads the transistors' capacitance.

The bench writes the parameter set of each corner as `ermlc_vco_fit.spice` into its run folder
(`build/signoff/ermlc/spec/model/CORNER/`). To use the model, include that file and
`model/ermlc_model.spice`, load `build/model/ermlc_vco.osdi` with `pre_osdi`, and set
`.options reltol=1e-5`. At the default tolerance ngspice stops its iterations before the
varactor charge balances, and a DC current of about 80 uA leaks into `vtune`.

Row `model_agreement` runs the model and the transistors (extracted blocks) in the same testbench
at every code and at `vtune` 0.2, 0.85 and 1.5 V, and takes the largest frequency error.
Row `spur_stretch` runs the model at code 4, `vtune` 0.85 V with 10 mV of 10 MHz ripple on the
supply. Row `spur_transistor_stretch` runs the same point on the transistors (bench `spur`,
`benches/spur.sp`), with the ripple on the harness's supply source behind its 0.1 ohm. The spur
is read from the deviation of the instantaneous frequency (zero crossings, a constant, a drift
and a sine at the ripple frequency fitted together), as 20 log10(J1(beta)/J0(beta)) with beta
the deviation over the ripple frequency (`ermlc/spur.py`). Both are read after 150 ns, once
`vtune` has settled: the model over four ripple periods, the transistors, whose run lasts
250 ns, over one. The drift term takes up any slow settling
left at the start of the run.

The generated table below names the run that it comes from.

<!-- model: begin -->
<!-- Generated by doc/datasheet.py from build/signoff/ermlc/spec/values.csv; rerun the script instead of editing. -->

From `signoff run signoff/ermlc.toml` in the final clean-clone CI run (.ci/run with an empty HOME), view model against the extracted blocks (generated by `doc/datasheet.py` from `build/signoff/ermlc/spec/values.csv`).

| Corner | Model frequency against the transistors, every code (%) | Model spur from 10 mV of 10 MHz supply ripple (dBc) |
|---|---|---|
| tt | 0.2311 | -49.44 |
| ss_hot | 0.2 | -64.03 |
| ss_cold | 0.2919 | -44.81 |
| ff_cold | 0.2864 | -40.29 |

Limits: model_agreement ≤ 0.5 %, spur_stretch ≤ -40 dBc (stretch).

<!-- model: end -->

In the final CI run on the extracted blocks the model's frequency error lies between -0.28 and
+0.29 % over the 24 points of each corner. Its tank amplitude lay between -6.2 and +3.4 % of the
transistors' in the CI run before the supply path was refitted (read over the last 20 cycles
of the model bench's waveforms in `build/signoff/ermlc/spec/model/CORNER/`), and was not read
again. The model has no noise sources, and its start-up from
`en` is not fitted.

![Tuning curves per code, model](tuning.png)

![Spur against ripple frequency, model](spur.png)

The tuning curves (15 points of `vtune`, the 0.1 V grid and 0.85 V, every code, `doc/tuning.csv`
with the tuning gain) and
the spur against ripple frequency (1 to 30 MHz, `doc/spur.csv`) are records made on the model by
`make records`, which runs the model bench at the four corners and then
`sweeps/model_records.py` on the parameter sets it wrote. Because the spur follows the
frequency deviation, it falls 20 dB a decade with the ripple frequency. At ff_cold, where
pushing is largest, 10 mV below about 12 MHz gives more than -40 dBc.

### Supply ripple spur

The table gives the spur from 10 mV of 10 MHz ripple at code 4, `vtune` 0.85 V, on the
transistors (bench `spur`, extracted blocks with the divider buffer and prescaler as schematics)
and on the model (bench `model`, the model fitted at each corner against the same view), both
from `signoff run signoff/ermlc.toml` in the final clean-clone CI run. This table and the
generated model table above hold with `en` and `b0` to `b2` at a fixed level: both benches
ripple only the supply source, and the model's pushing is fitted with the bank on a supply of
its own. Logic on the rippling supply moves the bank's switches and the enable path too, which
adds to the spur, and these figures leave it out.

| Corner | Transistors (dBc) | Transistors (kHz of deviation) | Model (dBc) | Model (kHz of deviation) |
|---|---|---|---|---|
| tt | -49.26 | 68.8 | -49.44 | 67.5 |
| ss_hot | -61.55 | 16.7 | -64.03 | 12.6 |
| ss_cold | -44.42 | 120.2 | -44.81 | 115.0 |
| ff_cold | -40.23 | 194.7 | -40.29 | 193.4 |

On the transistors the supply moves the frequency more at 10 MHz than it does statically,
because the bias filter holds the tail gate to `vdd` only through its capacitor. Above the
filter's corner about 0.6 to 0.7 % of the ripple is left on the tail's source-gate voltage (the
model bench's drive runs), and a static pushing run never sees it. The model takes this path as
a high pass fitted on that response, and its pushing and tail coefficients from static steps of
the oscillating transistors. With them the model's spur lies within 0.4 dB of the transistors'
at tt, ss_cold and ff_cold. At ss_hot, where the total is only about 1.7 MHz/V, a remainder of
large terms that cancel, the model reads 2.5 dB low: it pumps more of the varactors' charge
into the `vtune` node as the amplitude ripples. With `en` and `b0` to `b2` at a fixed level,
both stretch rows are met at every corner.

The filter array's bottom plates first sat on the filter node, and their capacitance to the
substrate put as much ripple on the tail's source-gate voltage again: the transistors then read
-37.88 dBc at ff_cold. The array is drawn the other way up, so that capacitance loads `vdd`.

The transistor figure was checked by hand runs of the same deck at tt and ss_hot, before the bias
filter's corner moved to 6 kHz. Twice the ripple (20 mV) read 6.0 dB more at tt and 6.8 dB more
at ss_hot. A 450 ns run read over its last one, two or three ripple periods stayed within 0.1 dB
of the 250 ns run at both corners. At ss_hot the deviation is small (about 17 kHz), and a run
with a different time grid moved it by about 1.5 kHz, so the figure there is repeatable to about
0.8 dB. These checks were not repeated with the present bias block.

The records `doc/tuning.csv`, `tuning.png`, `doc/spur.csv` and `spur.png` were made by
`make records` with the model fitted on the extracted core, with the divider buffer and the
prescaler on the tank, before the bank, bias and mixer buffer were simulated from their layouts.
The band selection's logic bench reads its tuning tables from `doc/tuning.csv`, so rerun
`make records` whenever the tank changes.

## Porting note from the 3.3 V design

The method and the inductor come from the 3.3 V design of "Design of a radio-frequency
oscillator integrated in CMOS technology". Its second design (section 4.1) uses the same
characterised inductor, 1.34 nH with Q 6.1, with an initial 2.5 mA, a 100 um nfet width,
2.12 pF of varactor and a tail of 35 um. Three choices changed in the port to sky130A at 1.8 V.

### Varactor type

The source tunes with an accumulation-mode varactor (section 2.3), chosen for its monotonic and
nearly linear C-V and its tuning range, and simulated with the foundry's own varactor model
(section 3). Its second design uses 1000 um of varactor at a control voltage of 2.4 V
(section 4.1).

ermlc uses pfet_01v8 devices, 16 units of 15 by 1 um a side, with the gate on `vtune`, the
n-well on the tank node and source and drain on `vss`. The specification fixes pfet_01v8 MOS
varactors. The PDK's own varactor cells (sky130_fd_pr__cap_var_lvt and _hvt) were not
characterised for this design.

The hook-up matters because a pfet inverts. With source and drain on the tank, as first built,
the model's channel inverted at 85 C below a `vtune` - Vcm of about -0.33 V, drawing holes from
the p+ source and drain. The capacitance turned back up, and at ss_hot the tuning slope
reversed below `vtune` 0.31 V (design review DR2, doc/failures.md, on the schematic). With source and drain
on `vss`, their junctions are reverse biased by the tank's common mode (0.65 to 0.70 V at bias,
pn bench at the four corners), and no channel forms anywhere in the 0.2 to 1.5 V window. The
gate-to-well capacitance then moves only between depletion and accumulation, and the C-V is
monotonic. The tune bench checks the sign of the small-signal slope at 13 points of every code
at every corner, and it is negative at all of them in `signoff run signoff/ermlc.toml`. The
price is fixed capacitance from the tank to `vss`, in the source and drain junctions and in the
n-well's junction to the substrate (about 143 fF a side for the wells in the extraction).

### Uncascoded tail

The source places one current transistor between the nfet pair's sources and ground (section 2),
sets it by its gate voltage and keeps it in saturation (section 3), with V_BIAS 1.7 V for its
second design (section 4.1).

ermlc has one pfet_01v8 tail at the supply, W 1248 um and L 0.5 um, mirrored 39:1 from `iref`,
and no cascode. At ss_cold and 1.71 V the quad's thresholds alone take about 1.6 V. An operating
point at ss_cold on the schematic core, run for design review case R3-3, reads 0.680 V for
nfet_01v8_lvt and 0.914 V for pfet_01v8, 1.59 V together. That leaves about 0.12 V for the tail,
where the specification had counted on 0.3 V, and a cascode would need its own saturation
voltage on top. In `signoff run signoff/ermlc.toml` the loopgain bench reads the tail at bias
at VSD 61.8 mV against a Vdsat of 222.2 mV at ss_cold (extracted blocks), so the tail is in
triode there. Its headroom (VSD - Vdsat) is 80 mV at tt, -8 mV at ss_hot, -160 mV at ss_cold
and 167 mV at ff_cold. Once oscillating, the swing pulls the tank's common mode down and the
tail saturates. In the osc bench's code 4, 0.85 V run at ss_cold its VSD averages 0.44 V over
the last 5 ns, twice the Vdsat read at bias. The cost of the missing cascode is supply pushing,
12.7 MHz/V at ff_cold against a limit of 30, with `en` and `b0` to `b2` at a fixed level. Logic
on the same supply adds to it, and that figure leaves it out.

### Coarse bank

The source has no switched capacitors. It sizes the varactor so that the linear part of its
C-V spans the band (section 2.3) and reports its results without process or temperature
corners (section 4).

ermlc adds a 3-bit bank of cap_mim_m3_1 pairs (0.21, 0.41 and 0.82 pF a side) with nfet_01v8
switches, beside a fixed MIM pair. On the 1.8 V supply `vtune` spans 0.2 to 1.5 V, and that
window alone moves code 4 by 239 to 271 MHz (osc bench, transients at both ends, every corner).
This is about twice the 121 MHz that the band with 20 MHz at each end needs, but the corners
move the same code too. Code 4 at 0.85 V runs from 2.4120 GHz at ss_hot to 2.4589 GHz at
ff_cold, and its low end from 2.2965 to 2.3735 GHz. With code 4 fixed, the least spare would be
28.5 MHz (ff_cold, where 1.5 V reaches only 2.3735 GHz). At the crossed corners of
`doc/crossed.md` (`make crossed`, a `signoff sim` run outside CI on the extracted core, before
the other blocks were drawn), code 4 at 0.85 V spans 2.384 GHz (sf at 1.71 V and 85 C) to
2.4928 GHz (fs at 1.89 V and 85 C), so mid tuning leaves the band at both ends. With the code
chosen per corner the tune bench reads 66.29 MHz worst (ff_cold) and 63.77 MHz under mismatch,
and 56.8 MHz in the crossed-corner record. Each bank step of about 37 MHz (tt)
moves the whole range, which a fixed tank cannot do after fabrication.

## How the figures were made

Every figure on this page comes from the full `signoff run signoff/ermlc.toml` of the
clean-clone CI run, whose outputs are in `build/signoff/ermlc/` (`report.json`,
`spec/values.csv`, and each bench's run folders under `spec/BENCH/CORNER/`), unless another run
or view is named. In that view, named extracted blocks on this page, the core, the bank, the
bias and the mixer buffer are simulated from their extracted layouts (capacitance only, fingers
merged per schematic unit by `make extract`), the divider buffer and the prescaler from their
schematics with junction areas, and the straps between the blocks from the estimated wire loads
of `blocks/wireload.spice`. The drawn blocks' own figures come from
`signoff run signoff/NAME.toml` of the same CI run, in `build/signoff/NAME/`. The band
selection's figures come from the models run too: bench `afc` (the logic in Icarus against
`doc/tuning.csv`), bench `afc_flow` (the stock OpenROAD flow and OpenSTA) and the closed loop
inside bench `model`. The figures quoted from the design review and `doc/failures.md` are
earlier runs on the views named there.

To refresh the generated parts after a new run, run these from the project's root with the
packages of `requirements.txt`:

```
python3 doc/datasheet.py build/signoff/ermlc/spec/values.csv
python3 doc/plots.py build/signoff/ermlc/spec
```

Both stop with a message and a non-zero exit on a missing file, a missing row or value, or a
line they cannot read. The hand-written tables above are typed from the same run's bench logs
and must be updated with them.
