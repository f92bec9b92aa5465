Design review
=============

The plan was reviewed against the specification before any circuit existed, by reading only.
Each review worked concrete cases through the plan in one area: ordinary operation (O), limits,
errors and mode changes (L), and the budgets (B). A second reading of the plan and the
specification added case R2-1. A review of the first landing, which read the landed netlists
and benches and reran single points by hand, added R3-1 to R3-8. A review of the drawn core and
the model, held on a clean clone's CI run and on runs at skewed corners, added R4-1 to R4-5. A
review of the plan for the band selection, with the model's tuning tables at the four corners,
added DR12 to DR15. A review of the band selection's landing, with mismatch runs of the
prescaler, added R5-1 to R5-6, and a review of the plan for the drawn blocks and the macro, by
reading, added DR16 to DR20. DR17 to DR20 belong to the macro, which is not drawn yet, so they
name the run that will cover them. Every finding below changed the plan, a block or a bench. The last column names the test or run that covers it;
``doc/review.md`` gives its present status.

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
       at five amplitudes, with the tank's harmonic impedance across it.
     - Row ``model_agreement`` (bench ``model``) at every corner and code, and the planted
       fault ``bank_bit_order``.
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
     - One-off runs at the crossed corners, recorded by a make target. Skewed corners (sf and
       fs, each at both temperature ends) were added after the review of the drawn core.
     - ``make crossed``, recorded in ``doc/crossed.md``.
   * - R2-1
     - The loop-gain bench divided -Re(Y) of the core by Re(Y) of the rest of the tank. The
       varactors and their well junctions sit in the core, so their loss was taken from the
       numerator instead of being added to the loss. At ss_hot, with 21.9 mS of Gm, 1.5 mS of
       core loss and 10.2 mS elsewhere, it read 2.0 where the true margin is 1.87.
     - L
     - Gm = (gmn + gmp)/2 from the device operating points, G = Re(Y) of the whole tank with the
       core attached plus Gm, and the bench prints Gm/G.
     - ``tests/test_post.py`` (the 21.9/11.7 case); own row ``loop_gain_loaded_tank`` at ss_hot.
   * - R3-1
     - The off bank plates were held at vdd and rode the tank's swing: 1.30 to 2.67 V against
       the switch's 0 V gate at ff_cold, code 0. No bench looked at device voltages.
     - L
     - Off plates rest on a mid-rail divider. Each pair has two quarter-width grounding
       switches that hold the on plates' common mode near vss. ``osc`` prints ``vmax_v``, the
       largest \|VGS\|, \|VGD\| or \|VDS\| of every 1.8 V device, with its own row.
     - Row ``vmax_v`` (at most 1.95 V) at every corner; ``tests/test_stress.py``.
   * - R3-2
     - The varactor wells' junction to the substrate was missing from the schematic, and vtune
       was driven through 1 kohm alone, so it rippled 117 to 166 mV at f0 and 2 f0.
     - O
     - The extracted core carries the well capacitance (Magic's n-well area and edge terms,
       about 143 fF a side). Every bench drives vtune through the shared harness
       (``benches/harness.spice``), 1 kohm and 9.8 pF. The fixed MIM was recentred for the
       extracted core.
     - Row ``function_tt`` on the extracted core.
   * - R3-3
     - At ss_cold the tail is in triode at the operating point, and two sizing comments said
       the opposite.
     - B
     - ``loopgain`` prints the tail's VSD and Vdsat at bias. Comments corrected, and the
       phase-noise figure at ss_cold is stated as taken at the bias point.
     - ``loopgain`` at every corner (``tail_headroom_mv``).
   * - R3-4
     - Start-up and loop gain were judged only near the centre of the code and tuning plane,
       and t90 was set by the tail current's recovery from the enable charge (a time constant
       near 50 ns), not by growth.
     - L, B
     - ``loopgain`` runs codes 0, 4 and 7 at both tuning ends and mid range, and ``startup``
       runs code 7 at 1.5 V too. A balance capacitor, held at vss while en is low, takes the
       tail gate's charge at enable.
     - Rows ``startup_time``, ``loop_gain`` and ``loop_gain_loaded_tank`` at every point.
   * - R3-5
     - The phase-noise estimate left out the tail's low-frequency noise turned into FM.
     - O
     - ``pn`` adds Kit^2 S_i / (2 f_off^2), with Kit from two transients with the tail
       current moved and S_i from .noise of the supply current. The bias filter's corner moved
       from about 9.5 MHz to about 0.8 MHz and the pass switch grew, so the row still holds at
       ff_cold.
     - Row ``phase_noise``; ``tests/test_phasenoise.py`` (closed form of the tail term).
   * - R3-6
     - The locus did not place the design that landed: its frequency curve left no varactor
       at Wn 300 um.
     - B
     - Loss and capacitance terms recalibrated from the loopgain and osc benches. The plot
       shows the first-cut and the final point.
     - ``tests/test_locus.py`` holds the final point within 0.1 pF of the frequency curve.
   * - R3-7
     - The buffer's well junctions were ideal capacitors standing in for the kit's diode.
     - O
     - The followers sit in the substrate with their body on vss, so there is no isolated well.
     - Row ``buffer_swing`` at every corner.
   * - R3-8
     - A 0 V ammeter sat in the product's top level.
     - O
     - Removed. ``startup`` reads the supply current from the bench's source.
     - ``blocks/ermlc.spice`` holds only the blocks.
   * - R4-1
     - ``make sim`` failed on a clean clone: the configuration names the compiled model, which
       only ``make model`` builds, so every osc row read "not measured".
     - O
     - ``make sim`` builds the model and the extraction first. The README's two commands were
       tried on a clean clone with an empty HOME.
     - ``make sim`` and ``make test`` on a clean clone (README, "Commands").
   * - R4-2
     - The osc post stopped on the first figure it could not read. Under the planted fault
       ``bias_balance_phase`` the frequency drifted, so power (over 40 mW) was never judged and
       the fault was listed as not caught.
     - L
     - The post prints every figure that it can read and refuses each other one alone, as a
       value that fails its row.
     - ``tests/test_post.py`` (a drifting, a growing and a dead run); the fault
       ``bias_balance_phase`` is caught by row ``power``.
   * - R4-3
     - At sf, 1.89 V, -40 C every osc run still drifted at its end, so the post refused the
       frequency.
     - L
     - The drift was vtune. The runs started at 0.6 V of tank common mode against about 0.5 V
       oscillating, and that step pulled vtune through the varactor gates, which then recovered
       through the harness's 1 kohm and 9.8 pF (about 11 ns). The runs now start at the
       oscillating common mode.
     - ``make crossed`` at sf and fs, each at both temperature ends (``doc/crossed.md``).
   * - R4-4
     - The model's spur was 8 dB optimistic at tt, because it took its supply sensitivity from
       static runs only.
     - B
     - A first-order path from the supply to the tail's source-gate voltage, fitted from the
       driven active circuit with a 10 MHz ripple on its supply, and a transistor spur bench
       beside the model's figure.
     - Bench ``spur`` with stretch row ``spur_transistor_stretch``; ``model`` prints the model's
       spur; the datasheet states both.
   * - R4-5
     - The tail's noise turned into FM set the phase noise at the cold corners, because the bias
       filter's corner sat only four times below the 3 MHz offset.
     - B
     - A filter corner ten times lower, with a fast-settle path at power-up.
     - Row ``phase_noise`` (``pn`` prints the tank and tail parts); ``startup`` prints the
       power-up settling.
   * - DR12
     - A check of 40 MHz of tuning range alone cannot tell a wrong code from a right one, and a
       target of the plain channel frequency can leave less than 40 MHz. At tt, channel 39, a
       target slipped to 2402 + k MHz picks code 4 instead of 3 and still leaves over 120 MHz
       at each end. At ss_cold with the bank step 30 % wider, channel 8 keeps 39.1 MHz.
     - L, B
     - The logic bench predicts each trial's count and decision with the logic's own
       arithmetic and requires that exact code, accepting the neighbouring decision only for a
       trial within one count of its target. The target is 27 quarter counts (54 MHz) under
       the channel.
     - Row ``afc_bench`` (bench ``afc``) over 12 tuning tables and 40 channels, and the planted
       fault ``afc_trial_bit``.
   * - DR13
     - A calibration hung when ``fdiv`` stopped. The window's closing never came back, so
       ``busy``, ``hold`` and ``pre_en`` stayed high until reset. ``auto`` falling during a
       calibration left the remaining trials counting the frequency of ``code_in``.
     - L
     - A timeout in the reference domain, a check that the window's opening came back, and
       ``auto`` falling each end the calibration with ``error`` set and the previous code kept.
     - Row ``afc_bench``: ``fdiv`` stopping in the first and the last window, a start with
       ``fdiv`` still, ``auto`` falling.
   * - DR14
     - The closed loop's expected code could disagree with a correct design. At tt, channel 28,
       the 0.8 V table gives code 4, but at the held 0.85 V code 4 reads 2443 to 2451 MHz, so
       a correct loop picks code 3.
     - O
     - The expected code comes from the fitted model's own frequencies at 0.85 V with the
       logic's arithmetic. The two channels of each corner keep their targets at least 16 MHz
       from every code's frequency, and each trial's count is printed against its prediction.
     - Rows ``afc_code_error`` and ``afc_cal_time`` (bench ``model``) at every corner.
   * - DR15
     - In one clock group STA pairs a reference edge with an ``fdiv`` edge 0.25 ns later,
       because 31.25 and 5.75 ns share a 0.25 ns grid, so the crossings fail setup by
       construction.
     - B
     - The two clocks are asynchronous groups that still allow paths, and each crossing is
       bounded by one period of the receiving clock. The hold check is dropped on the
       crossings, whose receivers are two-flop synchronizers or a count that is still when read.
     - Rows ``afc_setup_slack``, ``afc_hold_slack`` and ``afc_violations`` (bench
       ``afc_flow``), which fails unless each crossing is timed against its bound.
   * - R5-1
     - The prescaler dropped clock edges under mismatch at ss_cold. Sample 5 of six at code 0,
       vtune 0.2 V (2.756 GHz) counted 69 tank periods in 4 ``fdiv`` periods, and the band
       selection counts ``fdiv``, so a dropped edge is a wrong code. The MOS capacitors on stage
       1's latch nodes, added against overshoot, took the speed that mismatch needed.
     - L
     - Stage 1 without its node capacitors (those on ``ka1`` and ``kb1``, which only slow stage
       2's clock, stay). Under mismatch at ss_cold the prescaler now divides up to 3.2 GHz in
       all six samples, against 2.8 GHz nominal before.
     - Row ``pre_division_mismatch`` (bench ``pre_top``, six samples at ss_cold); ``make
       pre-speed``.
   * - R5-2
     - Row ``vmax_v`` read only the clock path, whose clocked CMOS passes 1.95 V at ff_cold by
       Miller overshoot of its own (the kit's ``sky130_fd_sc_hd`` inv_1 reaches 2.056 V at a
       fan-out of one), so a regression on the tank side would hide behind a listed miss.
     - B
     - The osc post judges the core, bias, bank and mixer buffer apart. Rows ``vmax_v`` and
       ``pre_vmax_v`` stay listed as unmet, with their analysis and attempts.
     - Row ``vmax_tank_v`` (bench ``osc``); ``tests/test_post.py``.
   * - R5-3
     - The model's spur stretch row went from met to missed at ff_cold (model -38.6 dBc against
       the transistors' -40.7), and the two were 2 to 3 dB apart at every corner.
     - B
     - A third recorded attempt at the model's supply path (``doc/failures.md``).
     - Rows ``spur_stretch`` (bench ``model``) and ``spur_transistor_stretch`` (bench ``spur``).
   * - R5-4
     - CI took 50 to 62 minutes on a clean clone, with the configurations run one after another,
       the power-up run after the start-up runs and the model bench's runs one by one, while
       the next steps add five configurations.
     - B
     - The configurations run side by side. The power-up runs are their own bench, the model
       bench runs its transistor and model frequency runs, its ripple run and its two loop
       channels side by side, and the prescaler's mismatch samples run only the top of the
       tuning range.
     - ``.ci/run`` prints its wall time.
   * - R5-5
     - The datasheet's generated characteristics table still held the run before the divider
       buffer and prescaler.
     - O
     - Every generated table is rewritten from the latest full run and names it; the drawn
       blocks' own runs get a generated table too.
     - ``make datasheet`` (``doc/datasheet.py``).
   * - R5-6
     - ``blocks/ermlc_pre.spice`` gave no reason beside any device and about 80 MOS capacitors
       under one shared comment.
     - O
     - Each stage's devices carry the reason for their size, and each group of capacitors the
       node it holds, the worst device voltage with and without it, and its cost.
     - Reading the netlist; the ``pre`` runs that its comments quote.
   * - DR16
     - Once a block is simulated from its extraction, a fault planted in its netlist alone moves
       nothing, so ``bias_balance_phase`` and ``buffer_gate_bias`` would go uncaught.
     - L
     - A fault in a drawn block patches its netlist and its layout script alike and is rebuilt
       with ``make layout extract``, so LVS passes and the extracted row moves;
       ``bank_bit_order`` stays in the top.
     - The faults of ``signoff/ermlc.toml`` (rows ``power`` and ``buffer_swing``) and of
       ``signoff/buf.toml`` (row ``buf_swing``).
   * - DR17
     - No check sees the tank straps' series inductance or resistance: 200 um straps add about
       0.14 nH (code 4 at tt from 2.443 to about 2.32 GHz) and 0.6 ohm a side.
     - B
     - The inductor's pins at the core's tank bus on the macro's edge, straps at most 30 um, and
       their L and R from the drawn geometry carried in the top (30 pH and 0.1 ohm a side).
     - The macro, not drawn yet: the strap elements in the top, with their formula in the
       macro's layout script.
   * - DR18
     - Two planned rows could not fail on what they guard. The macro's locked rows see only
       hand-copied wire loads, and 390 kohm against 66 pF attenuates the bias's noise by about
       54 dB at 3 MHz, so a 40 dB row passes once LVS does and never sees the pass switch.
     - B
     - The bias's row is the noise density at ``tailg`` at 3 MHz from ``.noise``, bounded so
       that the tail part of the phase-noise estimate stays 10 dB under the tank part at tt.
       The macro's row holds the extracted capacitance on ``tp``, ``tn``, ``tailg`` and
       ``vbn`` within 5 fF of ``blocks/wireload.spice``.
     - Row ``tailg_noise`` of ``signoff/bias.toml`` (with the pass switch at its earlier 40 um
       it reads 0.716 against 0.56 nV/sqrt(Hz)); the macro's row once it is drawn.
   * - DR19
     - Simulating the whole extracted macro would take 45 minutes or more for the osc deck
       alone, and its flattened names break the stress post.
     - B
     - The models configuration simulates leaf extractions only, and the macro's row reads
       capacitance from its netlist.
     - The macro, not drawn yet: CI wall time.
   * - DR20
     - A project test of the LEF would judge what the sign-off checks, and would pass with a pin
       on the wrong net's metal.
     - B
     - The LEF named under ``[library]`` of the macro's configuration, judged by signoff's own
       ``lef`` check.
     - The macro, not drawn yet: the ``lef`` check of its configuration.
