# ermlc: 2.4 GHz complementary LC VCO on SKY130

ermlc is the voltage-controlled oscillator of a Bluetooth Low Energy radio on SKY130 (sky130A):
a complementary cross-coupled LC VCO covering 2.402 to 2.483 GHz after bank selection, with a
1.71 to 1.89 V supply over -40 to 85 C. You get a differential tank on an external lumped
1.34 nH inductor (Q 6.1), fine tuning on `vtune` (0.2 to 1.5 V), a 3-bit coarse bank on
`b2 b1 b0`, an enable `en`, and a buffered differential output for 50 fF per side. The bias
comes from a reference current that you sink from `iref` (160 uA).

Every block is hand-written SPICE at transistor level on the kit's devices. The sizes come from
the Cv-Wn locus of "Design of a radio-frequency oscillator integrated in CMOS technology"
(sections 2 and 3), applied to SKY130 data by `ermlc/locus.py` (`make locus`, `doc/locus.png`).

## Block diagram

```
  vdd ──┬───────────────────────────────────────────────────────────┐
        │  ermlc_core                                                │
   iref─┤  Mref ══ Mtail (pfet_01v8, L 0.5 um, 39:1)                 │
        │    │ │      │ vtop                                         │
        │    │ │   Mp1 ╳ Mp2   pfet_01v8 pair, 4 x 225 um a side     │
  ermlc_bias │ └tailg ─┐       tp ───────┬──────┬───────┬─── ermlc_buf ── outp
  R (res_high_po)      │   Mn1 ╳ Mn2   nfet_01v8_lvt pair, 4 x 75 um │      (50 fF)
  Cf (MIM to vdd)      │       tn ───────┼──────┼───────┼─── ermlc_buf ── outn
  en switches, vbn ────┘   Cv1  Cv2  pfet_01v8 varactors      │       │
        │     (gate = vtune, well = tank, S/D = vss)  ermlc_ind  ermlc_bank
  vss ──┴──────────────────────────────────  1.34 nH, Q 6.1  b0 b1 b2 (MIM + nfet switches)
```

| cell | file | ports | what it holds |
|---|---|---|---|
| `ermlc` | `blocks/ermlc.spice` | `vdd vss en b0 b1 b2 vtune iref outp outn` | the top: blocks, inductor model, estimated wire loads |
| `ermlc_core` | `blocks/ermlc_core.spice` | `vdd vss tp tn vtune iref tailg` | quad, tail with its mirror reference and tail-node capacitor, 16 varactor units a side |
| `ermlc_bias` | `blocks/ermlc_bias.spice` | `vdd vss en iref tailg vbn` | RC filter of the tail gate, break-before-make enable, buffer bias |
| `ermlc_bank` | `blocks/ermlc_bank.spice` | `vdd vss tp tn b0 b1 b2` | fixed MIM pair and three binary MIM pairs with nfet switches |
| `ermlc_buf` | `blocks/ermlc_buf.spice` | `vdd vss tp tn vbn outp outn` | AC-coupled nfet source followers with 10:1 sinks |
| `ermlc_ind` | `blocks/ermlc_ind.spice` | `tp tn` | the lumped inductor: 1.34 nH, series loss with tc1 3.5e-3/K |

The IP has no feedback amplifier and no self-biased block: the bias is mirrored from the
current you sink from `iref`. So no stability row and no bias start-up row apply; the
oscillator's own start-up is judged by rows `loop_gain` and `startup_time`.

## Results

Schematic figures: every block as transistors, with junction areas and estimated wire loads;
the core is not drawn yet, so nothing here comes from an extracted layout. Each figure is from
`signoff run signoff/ermlc.toml` (the CI run) at the corner named; tt is 1.8 V and 27 C, ss_hot
1.71 V and 85 C, ss_cold 1.71 V and -40 C, ff_cold 1.89 V and -40 C.

| row | figure | tt | ss_hot | ss_cold | ff_cold | limit | status |
|---|---|---|---|---|---|---|---|
| function_tt | frequency at code 4, vtune 0.85 V (GHz) | 2.4220 | 2.3744 | 2.3651 | 2.4495 | 2.402 to 2.483 at tt | met |
| function | tank amplitude, worst of 5 points (mV peak differential) | 996 | 840 | 1162 | 1156 | at least 300 | met |
| coverage | spare range of the best code beyond 2.402 and 2.483 GHz (MHz) | 79.1 | 72.7 | 59.1 | 63.6 | at least 20 | met |
| coverage_mismatch | the same, 6 mismatch samples (MHz) | | 72.1 to 73.6 | | 62.3 to 64.6 | at least 20 | met |
| startup_time | en at 50% to 90% of the steady amplitude (ns) | 65.1 | 82.5 | 74.1 | 51.7 | at most 100 | met |
| loop_gain | Gm/(Re(Y) + Gm) at resonance, worst of 5 points | 2.99 | 2.37 | 2.56 | 3.56 | at least 2 | met |
| loop_gain_loaded_tank | the same at ss_hot (own row, review case R2-1) | | 2.37 | | | at least 2 | met |
| phase_noise | at 3 MHz from 2.44 GHz (dBc/Hz, estimate) | -131.9 | -130.5 | -137.0 | -133.9 | at most -120 | met |
| phase_noise_stretch | the same | -131.9 | -130.5 | -137.0 | -133.9 | at most -124 | met (stretch) |
| pushing | over 1.71 to 1.89 V, mid tuning (MHz/V) | 6.1 | 0.8 | 13.3 | 14.6 | at most 30 | met |
| buffer_swing | output, worst of 5 points (mV peak differential) | 853 | 723 | 953 | 975 | at least 300 | met |
| power | from the supply, enabled (mW) | 13.07 | | | | at most 20 at tt | met |
| model_agreement | model against transistors (%) | | | | | at most 0.5 | not built |
| spur_stretch, area | model spur; drawn core area | | | | | stretch | not built |

The five osc points are code 4 at vtune 0.2, 0.85 and 1.5 V and codes 0 and 7 at 0.85 V. The
tune bench picks each corner's code by AC resonance and checks that the small-signal tuning slope
is negative at all 13 points of every code. Start-up runs B from the operating point with en low;
the tail current 50 and 100 ns after en is 4.73 and 5.54 mA at tt (steady 6.02 mA).

Rows that are not met, or not built yet, are listed in `signoff/pending`, which CI prints.
Design failures met so far, with cause and fix, are in `doc/failures.md`; the design review is
`doc/design_review.rst`, with each case's status in `doc/review.md`.

## Commands

```
make sim      # simulate the whole VCO at typical and print its figures
make check    # the Python tests: estimators, bench posts, locus, inductor model
```

`make test` is the test command that CI runs (`.ci/run`): `make check`, then `signoff run` on
every configuration in `signoff/`, then the pending list; it took 1 min 32 s on a clean clone
with 8 cores. One bench at one corner:
`signoff sim signoff/ermlc.toml BENCH --corner tt` (benches: osc, tune, startup, loopgain, pn,
push).

You need ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the sign-off command installed on this machine: it runs the
benches at every corner and holds each figure to the locked limits in
`signoff/ermlc.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

## Phase noise is an estimate

ngspice has no periodic noise analysis and its devices are silent in transient. The `pn` figure
is an estimate: device noise densities from .noise at bias, tank swing and impulse sensitivity
from the steady-state transient waveform, after Hajimiri and Lee's impulse sensitivity function
theory (`ermlc/phasenoise.py`).

## Files

```
benches/   ngspice decks and the two command benches (tune.py, pn.py)
blocks/    one subcircuit a file
doc/       design review, review status, failures, plots
ermlc/     product Python: frequency and amplitude, phase-noise estimate, bench posts, locus
signoff/   configuration, locked limits, pending list
tests/     pytest; tests/cases/ holds inputs the project writes
```
