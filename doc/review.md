# Design review: status

The review table itself (failing case, severity, fix) is `doc/design_review.rst`. This page gives
each case's present status and the test or run that shows it. Figures are from
`signoff run signoff/ermlc.toml` (CI, all four corners) unless another run is named. The core,
bank, bias and mixer buffer are simulated from their extracted layouts (capacitance only,
fingers merged per schematic unit), the divider buffer and prescaler from their schematics with
junction areas, with estimated wire loads between the blocks.

| Case | Status | Test or run that shows it |
|---|---|---|
| DR1 enable charge on the bias filter | met at every corner: t90 6.0 to 11.5 ns against 100, worst at ss_cold; the balance capacitor takes the tail gate's charge (R3-4) | `startup` at every corner, at code 4, 0.85 V and code 7, 1.5 V; it prints the supply current 50 and 100 ns after en |
| DR2 tuning slope changes sign | fixed on the third recorded attempt (doc/failures.md): the varactors' source and drain sit on vss, so no channel forms at any vtune | `tune` checks the sign of the AC slope over 13 points and 8 codes at every corner; rows `coverage` (65.8 MHz worst, ff_cold) and `coverage_mismatch` (63.2 MHz worst, ff_cold) |
| DR3 frequency judged at three tuning voltages | fixed: `osc` prints `fosc_ghz` once, at code 4 and 0.85 V | row `function_tt`: 2.4428 GHz at tt |
| DR4 no differential seed in start-up | fixed: a seeded noise current at the tank's thermal level in both runs; the post checks its density within a factor 2 | `tests/test_startup.py`: a case without the kick and a case that never oscillates fail the post |
| DR5 model lacks the tank's common mode | met at every corner: Vcm and the core's capacitance follow the swing's envelope, the varactor charge is taken on vtune against each tank node, and the core is driven at 2.44 GHz at five amplitudes with the tank's harmonic impedance across it; ftune_err_pct 0.30 % worst (ss_cold) against 0.5 | row `model_agreement` (bench `model`); planted fault `bank_bit_order` |
| DR6 inductor without temperature coefficient | fixed: series loss with tc1 3.5e-3/K; Q 6.10 at 27 C, 5.1 at 85 C | `tests/test_inductor.py`; `loopgain` at ss_hot (2.19 against 2) |
| DR7 buffer swing without margin, one code | fixed: vout printed at codes 0, 4 and 7 and three tuning voltages, worst taken | row `buffer_swing` at every corner (worst 661 mV at ss_hot, against 300) |
| DR8 pushing through the tail's VSD | met: at most 12.8 MHz/V (ff_cold) against 30 | row `pushing` at every corner |
| DR9 CPU time of the benches | frequency runs start from a differential .ic; `tune` runs transients for two codes only; the extracted core is simulated with its fingers merged, about 20 times faster than Magic's netlist | CI wall time, printed at the end of `.ci/run` |
| DR10 pushing read as 0 when a run failed | fixed: each supply run prints its own frequency; a missing, dead or identical pair fails | `tests/test_post.py` (`push_dead`, `push_missing`, `push_same` cases) |
| DR11 crossed corners not simulated | run, with sf and fs at both temperature ends added: every judged row holds except `vmax_v` and `pre_vmax_v` at the 1.89 V corners (1.971 and 1.992 V worst, the clock path's overshoot, pending); coverage 56.8 MHz worst (ff_caphigh_cold); startup was not measured there, because its runs passed the 30 minutes then allowed while CI shared the machine; function_tt, a typical-corner row, is printed there for information | `make crossed`, `doc/crossed.md` |
| R2-1 loop gain counted varactor loss on the wrong side | fixed: Gm/(Re(Y) + Gm) with Gm from the device operating points | `tests/test_post.py`; own row `loop_gain_loaded_tank` at ss_hot (2.19 against 2) |
| R3-1 off bank switches over their rating | fixed for the bank: off plates at mid-rail, grounding switches on the on plates (1.917 V worst at ff_cold before the clock path joined the top); row `vmax_v` is now missed at ff_cold (1.975 V) by the prescaler, see R4 below and `signoff/pending` | row `vmax_v` at every corner; a hand copy of the osc deck at ff_cold, code 0, read the off plates at 0.25 to 1.58 V |
| R3-2 well junction and vtune impedance | fixed: the extraction carries the varactor wells (about 143 fF a side to vss); every bench drives vtune through 1 kohm and 9.8 pF (`benches/harness.spice`); the fixed MIM went from 30 to 19 um a side | row `function_tt` on the extracted core (2.4428 GHz) |
| R3-3 tail in triode at ss_cold | recorded: VSD 62 mV against Vdsat 222 mV at bias; comments corrected; the phase-noise figure at ss_cold is stated as taken at the bias point | `loopgain` prints `tail_headroom_mv` at every corner (-160 mV at ss_cold, -8 mV at ss_hot) |
| R3-4 worst points and start-up speed | fixed: loop gain at 9 points (2.19 worst, ss_hot, code 7, 1.5 V), start-up at code 7, 1.5 V too, and the balance capacitor against the enable charge (t90 11.5 ns worst, against the plan's 70 ns aim) | rows `loop_gain`, `loop_gain_loaded_tank`, `startup_time` |
| R3-5 tail noise in the phase-noise estimate | fixed: the tail part is added; with the later bias filter (R4-5) the worst corner is ss_hot at -129.8 dBc/Hz against -120 | row `phase_noise`; `tests/test_phasenoise.py` (the tail term against its closed form) |
| R3-6 the locus places the landed design | fixed: loss and capacitance recalibrated from the loopgain and osc benches; the final point lies 0.007 pF from the frequency curve | `tests/test_locus.py`; `make locus` |
| R3-7 ideal junction capacitors in the buffer | fixed: the followers sit in the substrate, body on vss | row `buffer_swing` |
| R3-8 ammeter in the top level | fixed: removed; `startup` reads the bench supply's current | `blocks/ermlc.spice` |
| R4-1 `make sim` on a clean clone | fixed: `make sim` builds the model and the merged extraction before the osc run | `make sim` and `make test` in a clean clone with an empty HOME (README, "Commands") |
| R4-2 osc post hid power behind the frequency guard | fixed: every figure that can be read is printed, each refused figure prints as a value that fails its row; the planted fault `bias_balance_phase` is now caught by row `power` (45.7 mW at tt under the fault) | `tests/test_post.py` (drifting, growing and dead runs); the fault's run in CI |
| R4-3 osc drift at sf, 1.89 V, -40 C | fixed at its cause: the drifting node was vtune, pulled through the varactor gates by the step of the tank's common mode from the start (0.6 V) to the oscillation (about 0.5 V) and recovering through the harness's 1 kohm and 9.8 pF; runs start at the oscillating common mode, last 40 ns and keep the last 26 ns; every osc frequency settles at sf, 1.89 V, -40 C (2.4588 GHz at code 4, 0.85 V) | `make crossed` at sf and fs at both temperature ends (`doc/crossed.md`) |
| R4-4 model spur 8 dB optimistic | improved: the model takes a high pass from the supply to the tail's source-gate voltage, fitted at 10 MHz; model and transistors agree within 3 dB at every corner (model -38.6 against transistors -40.7 dBc at ff_cold, so the model's stretch row is missed there) | bench `spur`, stretch rows `spur_transistor_stretch` and `spur_stretch`; datasheet spur table |
| R4-5 tail noise sets the phase noise at the cold corners | met at tt, ss_hot and ss_cold, missed at ff_cold: the bias filter's corner went from about 0.8 MHz to about 6 kHz with a timed bypass; the tail part lies 13.0, 19.4, 10.2 and 3.1 dB under the tank part at tt, ss_hot, ss_cold and ff_cold, where the tail device's own channel noise is 73 % of what is left | row `phase_noise` (`pn` prints both parts); row `powerup_settle` (0.65 us worst) |
| DR12 a margin check alone cannot tell a wrong code | met: the logic bench requires the exact code that the logic's arithmetic predicts for each of 40 channels on 12 tuning tables (the neighbouring decision only within one count of the target, 105 such trials), and the target sits 27 quarter counts (54 MHz) under the channel; least tuning range kept 80.2 MHz above and 73.2 MHz below, against 40 (any offset from 2 to 45 quarter counts keeps 40 MHz) | row `afc_bench` (bench `afc`, `python3 benches/afc.py`); planted fault `afc_trial_bit` |
| DR13 calibration hangs when fdiv stops | fixed: a timeout of 8 reference cycles after the window closes, a check that the window's opening came back, and `auto` falling each end the calibration with `error` set and the previous code kept | row `afc_bench`: fdiv stopping in the first and the last window, a start with fdiv still, auto falling |
| DR14 closed loop's expected code | met at every corner: the expected code comes from the fitted model's frequencies at 0.85 V with the logic's arithmetic, the two channels keep their compare frequencies at least 16 MHz from every code, and every trial's count lies within 0.76 of its prediction | rows `afc_code_error` (0) and `afc_cal_time` (7.80 us) in bench `model` |
| DR15 crossings fail setup in one clock group | fixed: asynchronous groups with `-allow_paths`, each crossing bounded by one period of its receiving clock; without `-allow_paths` the crossings were not timed at all (doc/failures.md) | rows `afc_setup_slack` (1.66 ns), `afc_hold_slack` (0.17 ns) and `afc_violations` (0), bench `afc_flow` |
| R5-1 prescaler drops edges under mismatch at ss_cold | fixed: stage 1 without its node capacitors; under mismatch at ss_cold the prescaler divides up to 3.2 GHz in all six samples (`make pre-speed`), against 2.8 GHz nominal before; pre_vmax_v at ff_cold rose from 1.987 to 2.033 V (`pre --corner ff_cold`), still listed | row `pre_division_mismatch` (bench `pre_top`, code 0, vtune 0.2 V, six samples at ss_cold): 0 at ss_cold in the nominal run and all six samples |
| R5-2 tank side hidden behind the clock path's overshoot | fixed: row `vmax_tank_v` judges the core, bias, bank and mixer buffer alone; `vmax_v` and `pre_vmax_v` stay listed as out of reach in `signoff/pending` | row `vmax_tank_v`: 1.918 V worst (ff_cold, gate to drain of a bank switch) against 1.95 |
| R5-3 model spur off by 2 to 3 dB | improved on a third attempt: the model lies within 0.4 dB of the transistors at tt, ss_cold and ff_cold and 2.5 dB optimistic at ss_hot (`signoff sim signoff/ermlc.toml model` and `spur` per corner on the present view); the cause at ss_hot, the varactors' charge pumped into the vtune node, is recorded in `doc/failures.md` | rows `spur_stretch` and `spur_transistor_stretch` |
| R5-4 CI time | met: 42 min 6 s for `.ci/run` on a clean clone with an empty HOME; the models configuration's rows 24 min and its faults 17 min, with the four block configurations beside it | `.ci/run` prints its wall time |
| R5-5 stale generated tables | fixed: `make datasheet` rewrites the characteristics, model and drawn-block tables from the latest full run, and each names it | `doc/datasheet.py` |
| R5-6 prescaler sizes without reasons | fixed: each stage's devices and each group of capacitors carry their reason, the node held and the cost | `blocks/ermlc_pre.spice` |
| DR16 faults of drawn blocks | fixed: `bias_balance_phase` and `buffer_gate_bias` patch netlist and layout script alike and rebuild with `make layout extract` | the faults of `signoff/ermlc.toml` and `signoff/buf.toml`: both caught, with the two other faults of the models configuration |
| DR17 tank straps' L and R | open until the macro is drawn | the macro's strap elements |
| DR18 rows that cannot fail | bias: met by row `tailg_noise` (worst 0.512 nV/sqrt(Hz) at ss_hot against 0.56; 0.716 with the pass switch at its earlier 40 um); macro: open until it is drawn | `signoff run signoff/bias.toml` |
| DR19 whole-macro simulation | followed: the models configuration lists leaf extractions only | CI wall time |
| DR20 LEF judged by signoff | open until the macro is drawn | the macro's `lef` check |

