# ermlc: 2.4 GHz complementary LC VCO on SKY130

ermlc is the voltage-controlled oscillator of a Bluetooth Low Energy radio on SKY130 (sky130A):
a complementary cross-coupled LC VCO covering 2.402 to 2.483 GHz after bank selection, with a
1.71 to 1.89 V supply over -40 to 85 C. You get a differential tank on an external lumped
1.34 nH inductor (Q 6.1), fine tuning on `vtune` (0.2 to 1.5 V), a 3-bit coarse bank on
`b2 b1 b0`, an enable `en`, and a buffered differential output for 50 fF per side. A second
buffer gives rail-to-rail clocks `ckp ckn` to your synthesizer's divider, and a divide-by-16
prescaler, on only while `pre_en` is high, gives `fdiv` at CMOS levels for the band selection
to count. The bias comes from a reference current that you sink from `iref` (160 uA). A
Verilog-A model of the oscillator, fitted at each corner from block benches, comes with it, and
so does `ermlc_afc`, band-selection logic in SystemVerilog for sky130_fd_sc_hd that picks the
bank code for a channel by counting `fdiv` against a 32 MHz reference.

The datasheet, `doc/datasheet.md`, is the document to read first when you integrate ermlc: pins,
operating conditions, electrical characteristics over the corners, the phase-noise estimate and
its contributors, start-up, pushing, the behavioural model, and a porting note from the 3.3 V
design that the method comes from.

Every block is SPICE at transistor level on the kit's devices. The netlists of the divider buffer
and the prescaler were first typed out by a short script while they were designed and then
edited by hand; the script is not part of the project. The core (quad, tail and varactors), the
bank, the bias and the mixer buffer are drawn in Magic from the kit's device generators, and
every transistor figure below simulates their extractions. The sizes come from the Cv-Wn
locus of "Design of a radio-frequency oscillator integrated in CMOS technology" (sections 2
and 3), applied to SKY130 data by `ermlc/locus.py` (`make locus`, `doc/locus.png`).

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

  tp, tn ──┬── ermlc_buf ──────────────────────────── outp, outn (50 fF a side)
           └── ermlc_dbuf (en) ──┬─────────────────── ckp, ckn (to the synthesizer's divider)
                                 └── ermlc_pre (pre_en, divide by 16) ── fdiv
```

## Results

Every figure is from `signoff run signoff/ermlc.toml` (the CI run) at the corner named. The view
is the same for all: the core, bank, bias and mixer buffer extracted from their layouts
(capacitance only, fingers merged), the divider buffer and prescaler as schematics with
junction areas, and estimated wire loads between the blocks. signoff's own table marks these
rows "on the schematic", because two blocks are not drawn. The two model rows run the Verilog-A
model, fitted at that corner, against the same transistors. tt is 1.8 V and 27 C, ss_hot
1.71 V and 85 C, ss_cold 1.71 V and -40 C, ff_cold 1.89 V and -40 C.

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit | status |
|---|---|---|---|---|---|---|---|
| function_tt | frequency at code 4, vtune 0.85 V (GHz) | 2.4425 | | | | 2.402 to 2.483 at tt | met |
| function | tank amplitude, worst of 5 points (mV peak differential) | 969 | 823 | 1131 | 1116 | at least 300 | met |
| coverage | spare range of the best code beyond 2.402 and 2.483 GHz (MHz) | 83.6 | 84.3 | 71.6 | 66.3 | at least 20 | met |
| coverage_mismatch | the same, 6 mismatch samples (MHz) | | 83.4 to 85.4 | | 63.8 to 69.2 | at least 20 | met |
| startup_time | en at 50 % to 90 % of the steady amplitude, worst of 2 points (ns) | 8.2 | 9.8 | 11.6 | 6.6 | at most 100 | met |
| powerup_settle | supply at 90 % to the bias settled within 1 %, worst of 2 runs (us) | 0.50 | 0.61 | 0.70 | 0.43 | at most 2 | met |
| loop_gain | Gm/(Re(Y) + Gm) at resonance, worst of 9 points | 2.77 | 2.18 | 2.36 | 3.35 | at least 2 | met |
| loop_gain_loaded_tank | the same at ss_hot | | 2.18 | | | at least 2 | met |
| phase_noise | at 3 MHz from 2.44 GHz (dBc/Hz, estimate) | -131.3 | -129.9 | -136.1 | -131.9 | at most -120 | met |
| phase_noise_stretch | the same | -131.3 | -129.9 | -136.1 | -131.9 | at most -124 | met (stretch) |
| pushing | over 1.71 to 1.89 V, mid tuning, `en` and `b0` to `b2` at a fixed level; logic on the same supply adds to it (MHz/V) | 3.3 | 0.02 | 9.0 | 12.7 | at most 30 | met |
| buffer_swing | output, worst of 5 points (mV peak differential) | 736 | 620 | 844 | 851 | at least 300 | met |
| power | from the supply, enabled, pre_en low (mW) | 14.23 | | | | at most 20 at tt | met |
| power_calibrating | the same with pre_en high (mW) | 14.70 | | | | 20 at tt | printed (stretch) |
| vmax_v | largest \|VGS\|, \|VGD\| or \|VDS\| of a 1.8 V device of the IP, worst of 5 points (V) | 1.866 | 1.762 | 1.769 | 1.979 | at most 1.95 | missed at ff_cold, out of reach, listed in `signoff/pending` |
| vmax_tank_v | the same for the core, bias, bank and mixer buffer alone (V) | 1.836 | 1.753 | 1.757 | 1.918 | at most 1.95 | met |
| dbuf_swing | ckp and ckn peak to peak, worst of 4 points (% of vdd) | 105.3 | 103.0 | 104.1 | 105.1 | at least 90 | met |
| dbuf_duty | ckp and ckn duty cycle at vdd/2, range over 4 points (%) | 50.0 to 50.8 | 49.9 to 50.4 | 47.7 to 48.9 | 50.2 to 51.3 | 45 to 55 | met |
| dbuf_toggle | clock periods per period of the divide-by-2 load | 2 | 2 | 2 | 2 | 1.99 to 2.01 | met |
| pre_division | tank periods less 16 fdiv periods over the window | 0 | 0 | 0 | 0 | -1 to 1 | met |
| pre_division_mismatch | the same at code 0, vtune 0.2 V, 6 mismatch samples | | | 0 in every sample | | -1 to 1 at ss_cold | met |
| pre_fdiv_swing | fdiv peak to peak (% of vdd) | 102.4 | 102.2 | 103.0 | 102.5 | at least 90 | met |
| pre_fdiv_still | fdiv crossings with pre_en low | 0 | 0 | 0 | 0 | 0 | met |
| pre_standby | prescaler supply current with pre_en low (uA) | 0.003 | 0.010 | -0.002 | 0.008 | at most 1 | met |
| pre_vmax_v | largest device voltage in the running prescaler, worst of 5 runs (V) | 1.934 | 1.858 | 1.898 | 2.033 | at most 1.95 | missed at ff_cold, out of reach, listed in `signoff/pending` |
| area | drawn core (um2) | 28062 | | | | stretch | measured |
| model_agreement | model against transistors, every code at vtune 0.2, 0.85 and 1.5 V (%) | 0.23 | 0.20 | 0.29 | 0.29 | at most 0.5 | met (model) |
| spur_stretch | model spur from 10 mV of 10 MHz supply ripple, code 4, 0.85 V (dBc) | -49.4 | -64.0 | -44.8 | -40.3 | at most -40 | met (stretch, model) |
| spur_transistor_stretch | the same on the transistors (dBc) | -49.3 | -61.6 | -44.4 | -40.2 | at most -40 | met (stretch) |
| afc_code_error | band selection in closed loop around the fitted model, chosen less expected code, 2 channels | 0 | 0 | 0 | 0 | 0 | met (model) |
| afc_cal_time | the same, start to done (us) | 7.80 | 7.80 | 7.80 | 7.80 | at most 12 | met (model) |
| afc_bench | failed checks of the logic bench, once (12 tuning tables, 40 channels, special cases) | 0 | | | | 0 | met (model tables) |
| afc_reset | unknown output bits after reset, once | 0 | | | | 0 | met |
| afc_setup_slack | routed logic, worst of the slow and fast Liberty corners, 5 % derate, once (ns) | 1.66 | | | | at least 0 | met |
| afc_hold_slack | the same, hold (ns) | 0.17 | | | | at least 0 | met |
| afc_violations | routing DRC and antenna violations of the routed logic, once | 0 | | | | 0 | met |

The osc points are code 4 at vtune 0.2, 0.85 and 1.5 V and codes 0 and 7 at 0.85 V. The dbuf
and pre points are codes 0 and 7 at vtune 0.2 and 1.5 V (2.19 to 2.78 GHz here), and pre adds a
run with `pre_en` low. The pre_top bench repeats the fastest of them (code 0, vtune 0.2 V, about
2.76 GHz) at ss_cold under six mismatch samples for row `pre_division_mismatch`. Loop gain is
taken at codes 0, 4 and 7, each at vtune 0.2, 0.85 and 1.5 V, and is least at code 7, 1.5 V.
Start-up runs at code 4, 0.85 V and at code 7, 1.5 V, each from the operating point with `en`
low and the bias filter settled. The powerup bench ramps the supply and the reference current
from zero over 1 us, once with `en` low and once with `en` rising with the supply. The tune
bench picks each corner's code by AC resonance and checks that the small-signal tuning slope is
negative at all 13 points of every code. The pre bench reads the prescaler's current from a 0 V
source that it places in series with the prescaler's supply pin in a copy of the top in its run
folder, because the product top has no ammeter. The same meter reads 200 to 275 uA while the
prescaler runs.

Rows `vmax_v` and `pre_vmax_v` are missed at 1.89 V and met at 1.71 and 1.8 V. They are missed
at ff_cold, the only 1.89 V corner of CI, and at every 1.89 V corner of the crossed-corner record
(`doc/crossed.md`, up to 1.992 V). Both are listed in `signoff/pending`
as out of reach in the project's judgement, with the analysis. The clock edges of ckp and ckn
take about 40 ps, and at 1.89 V they kick the prescaler's first stage past the rails through its
transmission gates. In the osc runs at ff_cold, with the prescaler held, ckp overshoots to
1.955 V and the first stage's nodes rise 60 to 105 mV above vdd, and the worst device reads
1.979 V. The running prescaler reads 2.033 V, because its first stage gave up its node
capacitors so that it keeps dividing under mismatch at ss_cold. The attempts to slow the edges
are in `doc/failures.md`. Each either kept the kick or broke the division by 16 at ss_hot or
ss_cold. Row `vmax_tank_v` holds the core, bias, bank and mixer buffer to the same 1.95 V on
their own, so that a regression on the tank side cannot hide behind the clock path. It reads
1.918 V at ff_cold, set by the bank's bit-2 series switch.

`loopgain` also prints the tail's headroom at bias (VSD - Vdsat): 80 mV at tt, -8 mV at ss_hot,
-160 mV at ss_cold and 167 mV at ff_cold. At ss_cold and 1.71 V the two pairs' thresholds take
about 1.6 V, so the tail is in triode at the operating point (VSD 62 mV) and only saturates once
the swing pulls the tank's common mode down.

The `model` bench fits the model at each corner from block benches on the same view (the
inductor by AC, the active circuit under a differential sine at 2.44 GHz at five amplitudes with
the tank's harmonic impedance across it, the varactor's C-V, the bank alone per code, the supply
at 1.71 and 1.89 V, and a 10 MHz ripple on the supply for the path from the supply to the tail's
source-gate voltage), writes the parameter set into its run folder, and then runs the model and
the transistors at every code at vtune 0.2, 0.85 and 1.5 V. The frequency runs, the ripple run
and the two channels of the band selection's closed loop run side by side, and the bench takes
13 to 15 minutes a corner in the CI run, where every bench shares the cores (6 minutes alone at
tt). The model's spur lies within 0.4 dB of the transistors'
at tt, ss_cold and ff_cold and 2.5 dB under them at ss_hot, where the varactors pump charge into
the `vtune` node as the amplitude ripples (`doc/failures.md`).

Four faults are planted as patches in `tests/faults/`, and CI runs each on a copy.
`afc_trial_bit` (the trial bit kept and cleared the wrong way round in the first two trials of
the band selection) is caught by `afc_bench`.
`buffer_gate_bias` (the followers' gate bias tied to vss) is caught by `buffer_swing`.
`bank_bit_order` (the bank bits wired in reverse order in the top) is caught by
`model_agreement`, because the model takes its bank from `ermlc_bank` alone.
`bias_balance_phase` (the balance capacitor's precharge switch on the wrong enable phase) is
caught by `power`: the tail runs far above its mirrored current. The osc post prints every figure
it can read and refuses each one it cannot on its own, so the power is judged although the
frequency is still drifting. The layout fault in `signoff/core.toml` (the nfet pair's
cross-coupling swapped) is caught by LVS, and `signoff/buf.toml` plants `buffer_gate_bias` once
more, where row `buf_swing` catches it on the buffer alone.

Crossed corners (ss with low passives at 85 C, ff with high passives at -40 C, ff at 85 C and
1.71 V, and sf and fs at both temperature ends) are one-off runs outside CI, by `make crossed`,
recorded in `doc/crossed.md`. There every judged row holds except `vmax_v` and `pre_vmax_v`,
missed at the 1.89 V corners (up to 1.971 and 1.992 V) for the same reason as at ff_cold. At sf,
1.89 V, -40 C every osc frequency now settles (2.4588 GHz at code 4, 0.85 V; coverage 71.0 MHz).
The startup bench did not finish there: that record ran while a CI run shared the machine, and
each of its runs passed the 30 minutes then allowed, so start-up and power-up are not measured
at the crossed corners.

Rows that are not met, parts not built yet and planted faults that are not caught are listed in
`signoff/pending`, which CI prints. Design failures met so far, with cause and fix, are in
`doc/failures.md`. The design review is `doc/design_review.rst`, with each case's status in
`doc/review.md`.

## Blocks

| cell | file | ports | what it holds |
|---|---|---|---|
| `ermlc` | `blocks/ermlc.spice`, `blocks/wireload.spice` | `vdd vss en b0 b1 b2 vtune iref outp outn ckp ckn pre_en fdiv` | the top: blocks, inductor model, estimated wire loads of the straps between blocks |
| `ermlc_core` | `blocks/ermlc_core.spice`, `layout/core.tcl` | `vdd vss tp tn vtune iref tailg` | quad, tail with its mirror reference and tail-node capacitor, 16 varactor units a side |
| `ermlc_bias` | `blocks/ermlc_bias.spice`, `layout/bias.tcl` | `vdd vss en iref tailg vbn` | RC filter of the tail gate (about 390 kohm and 60 pF) with a timed bypass, break-before-make enable with its charge balance, buffer bias |
| `ermlc_bank` | `blocks/ermlc_bank.spice`, `layout/bank.tcl` | `vdd vss tp tn b0 b1 b2` | fixed 17 um MIM pair (the centring trim) and three binary MIM pairs with series and grounding nfet switches, plates biased at mid-rail when off |
| `ermlc_buf` | `blocks/ermlc_buf.spice`, `layout/buf.tcl` | `vdd vss tp tn vbn outp outn` | AC-coupled nfet source followers with 10:1 sinks |
| `ermlc_dbuf` | `blocks/ermlc_dbuf.spice` | `vdd vss tp tn en ckp ckn` | divider-facing buffer: AC-coupled self-biased inverters, a second inverter with weak cross-coupled inverters for 180 degrees, output inverters; headed off by `en` with its outputs at vss |
| `ermlc_pre` | `blocks/ermlc_pre.spice` | `vdd vss ckp ckn pre_en fdiv` | divide-by-16 prescaler: four static transmission-gate master-slave divide-by-2 stages, held still by NAND gates while `pre_en` is low, and an output buffer |
| `ermlc_ind` | `blocks/ermlc_ind.spice` | `tp tn` | the lumped inductor: 1.34 nH, series loss with tc1 3.5e-3/K |
| `ermlc_afc` | `rtl/ermlc_afc.sv` | `clk_ref rst_n auto start channel[5:0] code_in[2:0] fdiv code[2:0] pre_en hold busy done error` | band selection in SystemVerilog: successive approximation over the bank bits against the `fdiv` count, soft IP beside the oscillator |

The IP has no feedback amplifier and no self-biased block: the bias is mirrored from the
current you sink from `iref`. So no stability row and no bias start-up row apply, and the
oscillator's own start-up is judged by rows `loop_gain` and `startup_time`.

With `en` low the tail gate sits at vdd. When `en` rises the gate joins the filtered bias, and a
balance capacitor in `ermlc_bias`, held at vss while disabled, takes the gate's charge so that
the filter node hardly moves. Start-up (t90) then stays under 12 ns at every corner. The bias
filter's corner is near 6 kHz (a time constant near 26 us), so an nfet bypasses its resistor
while `en` is low and for about 1 to 1.8 us after `en` rises. The filter then settles through
the mirror reference's diode, at power-up within 0.70 us of the supply reaching 90 % (row
`powerup_settle`, bench powerup) and after enable within about 70 ns at ss_cold. The bypass is
off in operation, so it adds no noise.

The divider-facing buffer is on while `en` is high and draws about 0.55 mA at tt (the rise of
the osc bench's supply power when it joined the top). Its coupling capacitors put about 4 fF
differential on the tank (a 1.6 MHz shift of code 4 at tt), which the fixed MIM pair takes back. The
prescaler draws 0.20 to 0.28 mA while `pre_en` is high and under 0.01 uA while it is low.

## Band selection

`ermlc_afc` gives the oscillator a second mode. In manual mode (`auto` low) the bank code follows
`code_in`, so you set it as on the pins alone. In automatic mode a rising edge of `start` begins
a calibration. `hold` asks your synthesizer to hold `vtune` at 0.85 V and `pre_en` runs the
prescaler. Three successive-approximation trials, one per bank bit, then each count `fdiv` over 64
cycles of the 32 MHz reference (one count is 8 MHz) and keep their bit while four times the
count is at least 1201 + channel - 27. That is the channel frequency less 54 MHz, which keeps
each channel where its code's tuning range covers it best. `done` rises after about 7.8 us. A
calibration ends with `error` set and the previous code kept when `auto` falls or `fdiv` stops.
The datasheet gives the ports, the sequence and its timing diagram.

The band selection is checked on the model, not on transistors. Bench `afc` runs the logic in
Icarus against the model's tuning tables (`doc/tuning.csv`, from `make records`) at the four
corners and with the bank step 30 % wider and narrower. For every channel from 0 to 39 it requires
the code that the logic's own arithmetic predicts, and checks that each chosen code keeps 40 MHz
of tuning range at both ends (at least 80.2 MHz above and 73.2 MHz below over the 12 tables). It
also runs manual mode, a start while busy, `auto` falling, `fdiv` stopping in a window, a start
with `fdiv` still and a reset test. The model bench closes the loop: the logic runs in ngspice's
Icarus bridge against the Verilog-A model fitted at that corner, with `vtune` held at 0.85 V and
`fdiv` taken from the model's tank through four toggle flip-flops, for two channels whose compare
frequencies lie at least 16 MHz from every code's frequency. Each trial's count is printed
against the count that the model's frequency predicts (within 0.97 counts at every corner).

Bench `afc_flow` takes the logic through the kit's stock OpenROAD flow on sky130hd
(`flow/afc/`), then times the routed design with OpenSTA at the slow and fast Liberty corners
with a 5 % derate. The reference and `fdiv` clocks are asynchronous groups, and each crossing is
bounded by one period of its receiving clock. The routed block holds 290 standard cells (3029 um2
of cells in a core of 5921 um2, die 82.4 by 82.4 um). Integrators synthesize the RTL with their
own digital domain, so these figures are a reference run, not a hard macro.

## Layout

Four blocks are drawn: the core, the bank, the bias and the mixer buffer. Each has one Magic
script under `layout/` that places the kit's device generators and draws every strap itself,
with a few shared painting helpers in `layout/paint.tcl`. `make layout` draws all four into
build/layout/ in a few seconds, and each is signed off alone by its own configuration: DRC
(KLayout and Magic), LVS, extraction with capacitance only, and one row on the block alone.
The worst figures below are from `signoff run signoff/NAME.toml` in the final clean-clone CI
run, on each block's extracted layout, and the datasheet's table of the drawn blocks is
generated from the same runs.

| block | layout | size (um) | area (um2) | matching | row on the block alone | worst (corner) |
|---|---|---|---|---|---|---|
| `ermlc_core` | ![core](doc/core_layout.png) | 129.1 x 217.4 | 28,062 | quad pairs in common centroid (ABBA over BAAB), tail and mirror reference interdigitated with shorted dummies, varactor arrays mirrored in their own n-wells | `core_gneg` (bench `core_gm`): differential negative conductance at 2.44 GHz, at least 19.6 mS | 22.0 mS (ss_cold) |
| `ermlc_bank` | ![bank](doc/bank_layout.png) | 71.7 x 83.0 | 5,949 | the three bits from one 10 um unit MIM pair (1, 2 and 4 units a side), both sides mirrored with equal straps, each bit's switches beside its units | `bank_q` (bench `bank_ac`): least Q over the eight codes at 2.44 GHz, at least 15 | 19.8 (ss_hot) |
| `ermlc_bias` | ![bias](doc/bias_layout.png) | 189.4 x 242.2 | 45,868 | the 60 pF filter as a 6 by 6 MIM array, serpentine filter and delay resistors, the filter node short and guarded on the side away from the tank | `tailg_noise` (bench `bias_noise`): tail-gate noise at 3 MHz, at most 0.56 nV/sqrt(Hz) | 0.512 (ss_hot) |
| `ermlc_buf` | ![buf](doc/buf_layout.png) | 38.9 x 54.6 | 2,121 | followers and sinks in common centroid with shorted dummies, coupling MIMs and bias resistors mirrored, equal output straps | `buf_swing` (bench `buf_drive`): swing into 50 fF a side at the ss_hot tank amplitude, at least 300 mV peak differential | 620 mV (ss_hot) |

The models configuration, `signoff/ermlc.toml`, simulates the four drawn blocks from their
extractions and the divider buffer and prescaler as schematics. `blocks/wireload.spice` keeps
only the estimated straps between blocks. The fixed MIM pair of the bank is the centring trim:
with the bank extracted it is 17 um square, so code 4 at vtune 0.85 V reads 2.4425 GHz at tt.
The planted faults of the bias and the buffer patch the netlist and the layout script alike,
so LVS still passes and the extracted row moves. The core's planted fault swaps the
cross-coupling of the nfet pair, and LVS catches it.

Magic writes every finger as its own device, 1024 transistors in the core alone where the merged
netlist has 39, which made each transient about 20 times slower. `make extract` runs
`signoff extract` and then `ermlc/merge.py`, which merges parallel fingers back into one device
per schematic unit (the varactors keep their 6-finger units, because the kit's model lumps the
body resistance per instance) and keeps every parasitic capacitor. `signoff/ermlc.toml`
simulates that merged netlist. With only the core drawn, the merged and the unmerged extraction
read 2.4441 and 2.4427 GHz at code 4, vtune 0.85 V, and 974 and 1017 mV of tank amplitude
(`osc --corner tt`).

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

The pn bench first tunes each corner to 2.44 GHz, and in the CI run it reads these parts.

| corner | code, vtune | tank part | tail part | sum (dBc/Hz) |
|---|---|---|---|---|
| tt | 4, 0.862 V | -131.5 | -144.8 | -131.3 |
| ss_hot | 3, 0.905 V | -129.9 | -156.8 | -129.9 |
| ss_cold | 3, 0.925 V | -136.4 | -147.0 | -136.1 |
| ff_cold | 5, 0.826 V | -133.6 | -136.8 | -131.9 |

The tail part lies at least 10 dB under the tank part at tt, ss_hot and ss_cold, and 3.2 dB under
it at ff_cold. There the tail device itself makes 74 % of the tail's current noise at 3 MHz, and
no bias filter removes it.

At ss_cold the .noise densities are taken at the bias point, where the tail is in triode and
carries less current than while oscillating, so the ss_cold tail part reads low. The estimate
leaves out the up-conversion of the quad's flicker noise, the tail's noise near 2 f0, the
cyclostationary modulation of the device noise and the noise on vtune, which the loop filter
sets.

## Commands

```
make sim       # simulate the whole VCO at typical and print its figures
make check     # the Python tests: estimators, bench posts, netlist tools, locus, inductor
make layout    # draw every drawn block into build/layout/
make extract   # extract each and merge its fingers for the benches
make pre-speed # the prescaler's toggle limit at ss_cold under mismatch (outside CI)
make crossed   # the rows at crossed corners, into doc/crossed.md (outside CI)
make model     # compile model/ermlc_vco.va with OpenVAF into build/model
make logic     # compile (Icarus) and synthesise (Yosys) the band-selection logic
make records   # model tuning curves and spur against ripple frequency, into doc/ (outside CI)
make datasheet # refresh the datasheet's tables and plots from the last signoff run
make layout-png  # doc/NAME_layout.png of every drawn block
```

`make test` is the test command that CI runs (`.ci/run`): `make check`, `make model`,
`make extract`, `make logic`, then `make signoff`, which runs `signoff run` on every
configuration in `signoff/` side by side and prints each log once its run has ended, then the
pending list. `.ci/run` prints its wall time at the end. On a clean clone with an empty HOME and
8 cores the final run took 42 min 6 s: the models configuration's rows 24 min and its four
planted faults 17 min, with the four block configurations beside it. The model bench is the longest run, with its closed loop, and
it runs once more under `bank_bit_order`. The merged extraction simulates about as fast as the schematic did, and
Magic's netlist as written would have made every transient about 20 times slower. To run one
bench at one corner, use `signoff sim signoff/ermlc.toml BENCH --corner tt`. The benches are
osc, tune, startup, powerup, loopgain, pn, push, spur, model, dbuf, pre and pre_top, and afc
and afc_flow run once, without corners. The block benches core_gm, bank_ac, bias_noise and
buf_drive run in their own configurations (`signoff/core.toml`, `bank.toml`, `bias.toml` and
`buf.toml`).

`make sim` builds the compiled model and the merged extraction that the configuration names,
then runs the osc bench at tt. On a clean clone it needs the same tools as `make test`.

You need ngspice (with its Icarus bridge `ivlng`), Magic, netgen, KLayout, OpenVAF, Icarus
Verilog, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt`, and `signoff`, the sign-off command installed on this
machine: it runs the benches at every corner and holds each figure to the locked limits in
`signoff/ermlc.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Files

```
benches/   ngspice decks, the shared harness, the command benches (tune, pn, loopgain, model,
           pre, afc, afc_flow), the drawn blocks' own benches and the band selection's
           testbenches
blocks/    one subcircuit a file, and the wire loads between blocks
doc/       datasheet and its generators, design review, review status, failures, crossed
           corners, model records, plots
ermlc/     product Python: frequency and amplitude, phase-noise estimate, bench posts,
           netlist roles, device stress, finger merge, locus, model fits, spur
layout/    one Magic script a drawn block, the shared painting helpers, the plot generator
model/     the Verilog-A model and its subcircuit wrapper
signoff/   configurations, locked limits, pending list
flow/      the band selection's configuration, constraints and timing script for the stock flow
rtl/       the band-selection logic
sweeps/    the crossed-corner configuration and its table generator, the model records
tests/     pytest; tests/cases/ holds inputs the project writes, tests/faults/ planted bugs
```
