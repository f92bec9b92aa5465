# Design review: status

The review table itself (failing case, severity, fix) is `doc/design_review.rst`. This page gives
each case's present status and the test or run that shows it. Figures are from the schematic
(every block as transistors, junction areas and estimated wire loads), from the runs named; the
core is not drawn yet, so no figure here comes from an extracted layout.

Runs: `signoff run signoff/ermlc.toml` (CI, all four corners) and
`signoff sim signoff/ermlc.toml BENCH --corner C` (one bench at one corner).

| Case | Status | Test or run that shows it |
|---|---|---|
| DR1 enable charge on the bias filter | met at every corner: t90 51.7 to 82.5 ns against 100 (ss_hot worst), after the filter resistor went from 1.03 to 0.70 kohm (97.5 ns at ss_hot before) | `startup` at tt, ss_hot, ss_cold and ff_cold; it prints the tail current at 50 and 100 ns after en (ss_hot: 4.46 and 5.60 mA) |
| DR2 tuning slope changes sign | fixed on the third recorded attempt (doc/failures.md): the varactors' source and drain moved from the tank to vss, so no channel forms at any vtune; the AC slope is negative at every point of every code at every corner | `tune` at every corner checks the sign of the AC slope over 13 points and 8 codes; rows `coverage` (59.1 MHz worst, ss_cold) and `coverage_mismatch` (62.3 MHz worst, ff_cold) |
| DR3 frequency judged at three tuning voltages | fixed: `osc` prints `fosc_ghz` once, at code 4 and 0.85 V | row `function_tt`: 2.4220 GHz at tt (2.402 to 2.483) |
| DR4 no differential seed in start-up | fixed: a seeded noise current at the tank's thermal level in both runs; the post checks its density within a factor 2 | `tests/test_startup.py`: a case without the kick and a case that never oscillates fail the post; `startup` prints the kick's density against the tank's at every corner |
| DR5 model lacks the tank's common mode | not built: the Verilog-A model does not exist yet | row `model_agreement`, in `signoff/pending` |
| DR6 inductor without temperature coefficient | fixed: series loss with tc1 3.5e-3/K; Q 6.10 at 27 C, 5.1 at 85 C | `tests/test_inductor.py`; `loopgain` at ss_hot (2.37 against 2) |
| DR7 buffer swing without margin, one code | fixed: vout printed at codes 0, 4 and 7 and three tuning voltages, worst taken | row `buffer_swing` at every corner (worst 723 mV at ss_hot, against 300) |
| DR8 pushing through the tail's VSD | met: at most 14.6 MHz/V (ff_cold) against 30, inside the 15 MHz/V budget | row `pushing` at every corner (`push`) |
| DR9 CPU time of the benches | frequency runs start from a differential .ic; `tune` picks codes by AC resonance and runs transients for two codes only | CI wall time, printed at the end of `.ci/run` (1 min 32 s on a clean clone, the whole `signoff run` included; aim 30 min) |
| DR10 pushing read as 0 when a run failed | fixed: each supply run prints its own frequency; a missing, dead or identical pair fails | `tests/test_post.py` (`push_dead`, `push_missing`, `push_same` cases) |
| DR11 crossed corners not simulated | not run: one-off runs at ss with cap low, ff with cap high, ff at 85 C and 1.71 V | listed in `signoff/pending` (`crossed-corners`) |
| R2-1 loop gain counted varactor loss on the wrong side | fixed: `loopgain` prints Gm/(Re(Y) + Gm), Gm = (gmn + gmp)/2 from the device operating points, Re(Y) of the tank with the core attached | `tests/test_post.py` (the 21.9 mS / 11.7 mS case reads 1.87 and fails); own row `loop_gain_loaded_tank` at ss_hot (2.37 against 2) |

Three changes to the plan came later, each checked by every bench at every corner and not by a
separate review:
- the varactors' source and drain sit on vss, not on the tank (the n-well stays on the tank), for
  DR2; their junctions are now tank-to-vss capacitance, and the fixed MIM went from 31.3 to 30 um;
- a 9.8 pF MIM from the tail node (vtop) to vss keeps the tail's drain quiet, so the start kick of
  the frequency benches pumps little charge into the bias filter;
- the buffer's p-well to deep n-well junctions are modelled by their capacitance (26 fF a side),
  not by the kit's pw2dn diode, whose series resistance of about 1e-11 ohm stalled the start-up
  bench (doc/failures.md). The junction stays reversed in use; only its capacitance loads the
  output.
