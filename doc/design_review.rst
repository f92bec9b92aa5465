Design review
=============

The plan was reviewed against the specification before any circuit existed, by reading only.
Each review worked concrete cases through the plan in one area: ordinary operation (O), limits,
errors and mode changes (L), and the budgets (B). A second reading of the plan and the
specification added case R2-1. Every finding below changed the plan or a bench. The last column
names the test or run that covers it; ``doc/review.md`` gives its present status.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At enable the tail gate's charge (2 to 18 pC for a 4 mA tail at Vov 0.2 V) lands on the
       bias filter capacitor, and only iref removes it. Start-up at ss_cold takes 150 ns or more
       against the 100 ns limit.
     - O, L, B
     - Tail L of 0.5 um with Cgg near 3.7 pF, iref 160 uA, R(Cf + Cgg) near 10 ns,
       break-before-make enable switches.
     - ``startup`` prints the tail current at 50 and 100 ns and t90 at every corner.
   * - DR2
     - With the varactor gate on the tank, vtune - Vcm crosses from accumulation through
       depletion into inversion near 1.2 to 1.5 V at 85 C, so the tuning slope changes sign.
     - O, L
     - Gate on vtune, source, drain and n-well on the tank node. The varactor C-V is taken at the
       tank's common mode. Revised once built: at 85 C the model's channel still inverted from
       about -0.33 V of vtune - Vcm, with holes from the source and drain on the tank; source and
       drain now sit on vss, so no channel forms at any vtune (n-well still on the tank).
     - ``tune`` checks the sign of the AC slope over 13 points for every code at every corner.
   * - DR3
     - ``osc`` printed the frequency at three tuning voltages, and each printed value is judged
       against the 81 MHz window of the typical row.
     - O, L
     - The frequency is printed only at code 4 and 0.85 V. Amplitude, buffer swing and power are
       printed at every point.
     - Row ``function_tt`` in the CI run.
   * - DR4
     - The start-up bench had no differential seed. A symmetric circuit grows from round-off,
       slowly or never, and a run that never oscillates could read a small amplitude and pass.
     - O, L
     - A seeded differential noise current at the tank's own thermal level is present in both
       runs. Run A must reach at least 300 mV and be flat within 1 %.
     - ``tests/test_startup.py``: a case without the noise source and a dead case must fail.
   * - DR5
     - A model fitted at bias lacks the tank's common mode, which moves 50 to 130 mV in
       oscillation (0.4 to 1.4 % in frequency against a 0.5 % limit).
     - O, B
     - Vcm is a model parameter, and the core is characterised under a differential sine drive
       at three or four amplitudes.
     - Row ``model_agreement`` (the model is not built yet).
   * - DR6
     - The inductor had no temperature coefficient. At 85 C its Q falls from 6.1 to 5.1 and the
       loop gain by 15 %.
     - L
     - Series R with tc1 3.5e-3/K. The locus start-up curve uses Rp at 85 C.
     - ``tests/test_inductor.py`` (Q at 27 and 85 C); ``loopgain`` at ss_hot.
   * - DR7
     - The buffer swing closed with no margin at the slow corners, and was measured at one code.
     - B, O
     - Chain gain of at least 0.75, Cc at least 10 times the follower input, follower body on its
       source in an isolated p-well, vbn from the bias block.
     - ``osc`` prints vout at codes 0, 4 and 7 and at three tuning voltages, at every corner.
   * - DR8
     - The uncascoded tail's VSD at its knee moves the current with the supply, so pushing could
       reach 30 MHz/V at ss_cold.
     - B
     - Pushing budgeted at 15 MHz/V, tail L chosen for start-up and pushing together.
     - ``push`` at every corner.
   * - DR9
     - About 700 transients put the benches at 1.5 to 3 times the 30 minute CI aim.
     - B
     - Frequency runs start from a differential .ic near the amplitude. ``tune`` picks codes by
       AC resonance and runs transients only for the two best codes.
     - CI wall time, printed at the end of ``.ci/run``.
   * - DR10
     - ``push`` could print 0 MHz/V when the second measure failed, and 0 passes a lone maximum.
     - L
     - Each supply run has its own measures and prints its frequency. A missing or identical
       pair fails the bench.
     - ``tests/test_post.py``: a non-oscillating run and an identical pair must fail.
   * - DR11
     - The corner set covers each row's extreme but no crossed combination (ss with cap low, ff
       with cap high, ff at 85 C and 1.71 V).
     - L
     - One-off runs at the crossed corners, recorded by a make target.
     - Not run yet (listed in ``signoff/pending``).
   * - R2-1
     - The loop-gain bench divided -Re(Y) of the core by Re(Y) of the rest of the tank. The
       varactors and their well junctions sit in the core, so their loss was taken from the
       numerator instead of being added to the loss. At ss_hot, with 21.9 mS of Gm, 1.5 mS of
       core loss and 10.2 mS elsewhere, it read 2.0 where the true margin is 1.87.
     - L
     - Gm = (gmn + gmp)/2 from the device operating points, G = Re(Y) of the whole tank with the
       core attached plus Gm, and the bench prints Gm/G.
     - ``tests/test_post.py`` (the 21.9/11.7 case); own row ``loop_gain_loaded_tank`` at ss_hot.
