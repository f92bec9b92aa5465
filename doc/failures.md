# Design failures met, cause and fix

Each entry names the run that showed it (bench, corner, view). All runs so far are on the
schematic.

## Varactor Q far below the estimate (one large device per side)
- Seen: `signoff sim signoff/ermlc.toml osc --corner tt`: amplitude 343 mV at vtune 1.5 V against
  about 750 mV at 0.2 V, with one 480 um varactor per side.
- Cause: the kit's pfet model lumps the body resistance per instance, so one wide device reads a Q
  near 1.5 to 7 in accumulation; a drawn device has a well tap beside every unit.
- Fix: 16 units of 30 um a side, each its own instance (Q about 20 in accumulation); amplitude
  at vtune 1.5 V rose to 638 mV on the same bench.

## Loop gain short at ss_hot with the first-cut quad and 4 mA
- Seen: `signoff sim signoff/ermlc.toml loopgain --corner ss_hot`: 1.63 (row: at least 2) at code 4,
  vtune 1.5 V, with 4 x 50 um nfets, 4 x 150 um pfets and a 4 mA tail; ss_cold 1.78.
- Cause: the locus took a lumped varactor Q and 1 mS of load; the bench's loaded tank at 85 C is
  11 to 13.5 mS (inductor 9.8 mS, varactors in accumulation, bank switches, buffer, quad gds),
  and at ss_cold the tail leaves saturation so the current falls.
- Fix: 4 x 75 um nfets, 4 x 225 um pfets and a 39:1 tail (6.24 mA from 160 uA): 2.20 at ss_hot,
  2.39 at ss_cold, 2.81 at tt, 3.42 at ff_cold. Power at tt rose from 9.2 to 13.1 mW (row: 20).

## Tank too small after the quad grew
- Seen: `osc --corner tt`: 2.3224 GHz at code 4, 0.85 V (row function_tt: 2.402 to 2.483) once the
  quad was widened.
- Cause: the wider quad and the larger swing add large-signal capacitance.
- Fix: fixed MIM from 36.2 um to 31.3 um a side: 2.4353 GHz.

## Frequency read before the oscillation settled
- Seen: `push --corner tt` with a 20 ns run from a 0.5 V differential start: the last two 20-cycle
  windows differed by 1.2 MHz, as large as the pushing being measured.
- Cause: the start was half the 1.06 V steady amplitude, and the window began inside the settling.
- Fix: start from 1.0 V differential (.ic), 26 ns runs, and a guard in `ermlc.freq.settled_frequency`
  that fails a run whose last two windows differ by more than 0.5 MHz.

## Small-signal tuning slope reverses at ss_hot below vtune 0.31 V (fixed on the third attempt)
- Seen: `signoff sim signoff/ermlc.toml tune --corner ss_hot`: every code's AC resonance rises by 7 to
  9 MHz from vtune 0.2 to 0.31 V before falling; the bench exits non-zero (design review DR2).
- Cause: at 85 C the varactor's C-V minimum sits near vtune - Vcm = -0.35 V (C-V of one unit at
  ss_hot, S/D/well at 0.683 V: minimum at vtune 0.3 to 0.4 V), well short of the -1.0 V inversion
  edge that the plan assumed; the tank sits at Vcm 0.683 V at bias. In oscillation the mean Vcm
  falls to 0.53 V and the slope is flat, not reversed (code 2: 2.576288 GHz at 0.2 V, 2.576257 GHz
  at 0.308 V).
- Attempts 1 and 2: the specification fixes pfet_01v8 varactors and the 0.2 to 1.5 V window. A
  pfet_01v8_hvt unit and a 1 um channel were tried on the same C-V deck and move the minimum by
  less than 0.1 V.
- Attempt 3, rejected variant: varactor wells AC-coupled to the tank and biased near 0.35 V. The
  frequency benches start from a differential .ic (1.1 V and 0.1 V), which charges the coupling
  capacitors; the coupled nodes sat about 0.5 V off their bias for microseconds (hand deck at tt,
  code 4, 0.85 V: 2.447 GHz in the transient against 2.342 GHz by AC, still drifting).
- Why C turns up (found on attempt 3): the model's soft C-V inversion draws holes from the p+ source and
  drain, which sat on the tank, so C turns up below vtune - Vcm of about -0.33 V at 85 C.
- Fix (attempt 3): source and drain on vss, n-well on the tank; units of 15 um by 1 um (16 a
  side); fixed MIM from 31.3 to 30 um a side; a 9.8 pF MIM from the tail node to vss, without
  which the tune bench's settle guard failed at ss_cold and ff_cold at vtune 0.2 V (0.53 and
  0.83 MHz between the last two windows against 0.5). `signoff run signoff/ermlc.toml`: the AC
  slope is negative at every point, coverage 59.1 to 79.1 MHz over the four corners, 62.3 MHz
  worst under mismatch.

## Start-up bench stalled once the buffer was off
- Seen: `signoff sim signoff/ermlc.toml startup --corner tt` timed out (30 min). Its run B, then
  enabled from the operating point and switched off by en, took about 90 s for 2.5 ns once the
  tail was off, with steps near 1e-17 s; the operating point with en low did not converge at all.
- Cause: the buffer's p-well to deep n-well junctions were the kit's pw2dn diode. Its series
  resistance scales to about 1e-11 ohm at 60 um2 (a 1.2 V forward sweep of one instance reads
  2.9 kA), and the internal node behind it stalls the time step once the output carries no
  current. Taking out the two diodes alone (and nothing else) gave 0.6 ns of the off state in
  0.6 s instead of 23 s to 5 min; the bank, varactors or quad taken out did not.
- Fix: each junction is its capacitance, 26 fF from the kit's pw2dn parameters at the output's
  0.9 V reverse bias, as a parasitic estimate in `blocks/ermlc_buf.spice`. Run B now starts from
  the operating point with en low, as planned; the whole bench takes about 30 s at tt
  (t90 75.3 ns).

## Start-up with 2.5 ns to spare at ss_hot
- Seen: `signoff run signoff/ermlc.toml` after the varactor fix: t90 97.5 ns at ss_hot (row: at
  most 100); the tail current 50 ns after en was 4.28 mA of about 6.
- Cause: at enable the tail gate's charge lands on the bias filter's 20 pF, and it leaves
  through the filter resistor (1.03 kohm) and the Mref diode, about 46 ns of time constant.
- Fix: the filter resistor at 1 um instead of 2 um (0.70 kohm): 82.5 ns at ss_hot. Both filter
  corners (7.7 and 11.3 MHz) lie above the 3 MHz offset; the phase-noise estimate did not move
  (-130.45 dBc/Hz at ss_hot; the estimate does not carry the reference's low-frequency noise).

## Off bank switches over their rating
- Seen: design review R3-1, osc deck at ff_cold, code 0, 400 ns: the off plates, held at vdd
  through res_high_po, swung 1.30 to 2.57 V (bit 2: 1.37 to 2.67 V) against the switch's 0 V gate.
- Cause: an AC-coupled plate rides the tank's full swing on top of its DC level.
- Fix: each bit's plates rest on a res_high_po divider at mid-rail, pulled to vss by an nfet
  when the bit is on. A hand copy of the osc deck at ff_cold, code 0, read the off plates at
  0.25 to 1.58 V.

## Start-up set by the tail's recovery from the enable charge
- Seen: design review R3-4 at ss_hot, code 7, vtune 1.5 V: t90 94.8 ns; with the shared harness
  `signoff sim signoff/ermlc.toml startup --corner ss_hot` read 95.4 ns at that point. A ten
  times larger kick moved t90 at tt by 0.1 ns, and the tail current was 4.46 mA 50 ns after en
  against 6.07 mA steady.
- Cause: with en low the tail gate sits at vdd. At enable the gate's charge lands on the filter
  capacitor, lifts the filter node about 0.15 V and leaves through Rf and the Mref diode with a
  time constant near 35 ns.
- Fix: a 4 pF balance capacitor, held at vss while en is low, joins the filter node at the same
  edge and takes the opposite charge. The same bench read t90 of 13.9 to 15.9 ns at ss_hot,
  36.0 to 44.0 ns at ss_cold (the tail in triode at bias), 11.4 to 12.3 ns at tt and 8.9 to
  9.3 ns at ff_cold, on the schematic.
- Note: with the balance in place the filter resistor no longer sets start-up. Drawn ten times
  long it gave 96.8 ns at ss_cold, code 7, vtune 1.5 V, still inside the row, so it was not kept as
  the planted bias fault.

## Extracted core 7 % low in frequency
- Seen: `signoff sim signoff/ermlc.toml osc --corner tt` with the drawn core's extraction:
  2.2538 GHz at code 4, vtune 0.85 V (row function_tt: 2.402 to 2.483), 2.4175 GHz on the
  schematic.
- Cause: the extraction adds about 0.48 pF of differential capacitance. The varactor wells
  give about 143 fF a side to vss (1193 um2 each), tp and tn couple 254 fF each to vtop and
  146 fF to each other.
- Fix: the fixed MIM from 30 to 19 um a side, and the routing estimate outside the core from
  30 to 20 fF a side. The same bench reads 2.4442 GHz.

## Phase noise over the row at ff_cold once the tail's noise was counted
- Seen: `signoff run signoff/ermlc.toml` after the tail term joined the estimate (design review
  R3-5): -119.67 dBc/Hz at ff_cold (row: at most -120); the tail term alone was about
  -120 dBc/Hz, with Kit -22 GHz/A.
- Cause: the 39:1 mirror multiplies the reference's noise, and the bias filter's corner (about
  9.5 MHz) lay above the 3 MHz offset. Mref, the filter resistor and the enable pass switch
  made 47, 30 and 21 % of the tail's noise at tt.
- Fix: the filter capacitor from 20 to 60 pF, the filter resistor from 1 to 3 um (about
  2 kohm), the pass switch from 4 to 40 um. The same run reads -124.55 dBc/Hz at ff_cold.
- Side effect: with the filter's time constant near 200 ns, t90 at ss_cold, code 7 rose to
  81.8 ns (`startup --corner ss_cold`), because the balance capacitor (4 pF) left the tail
  under-fed there. At 5.4 pF it balances at ss_cold and overshoots a little elsewhere: 27.2 ns
  at ss_cold, 10.5 ns or less at the other corners.

## Bank switch VGS above the supply
- Seen: `signoff sim signoff/ermlc.toml osc --corner ff_cold`: vmax_v 1.941 V (row: at most
  1.95), gate to source of the bit 2 pull-down and series switch, with b2 rippling above vdd.
- Attempt 1: 0.5 to 1 pF of MIM on each bit line. It held the gates still but left the plates'
  dips below vss, and vmax_v rose to 1.962 V.
- Cause: the on plates' common mode follows the tank's 2 f0 swing through the MIM, since the
  series switch only shorts the differential part, so the plates dip below vss.
- Fix: two quarter-width grounding switches a pair, gated by the bit. The same run reads
  1.917 V.

## Planted bias fault that the checks could not judge
- Seen: `signoff run signoff/ermlc.toml`, fault `bias_balance_phase` (the balance precharge
  switch driven by the wrong enable phase): the osc post stopped with "not settled" at tt,
  because the tail gate falls slowly through the 60 pF filter and the frequency drifts. A
  bench that stops is no catch, so the fault was not caught by row power.
- Kept as a listed miss in signoff/pending. Fault `buffer_gate_bias` (the followers' gate
  resistors tied to vss) was added as the planted circuit fault, and row buffer_swing catches it.

## Model frequency off by up to 0.95 % at the lowest tuning voltage (met on the third attempt)
- Seen: `signoff sim signoff/ermlc.toml model --corner ff_cold` with the core characterised under a
  pure sine through 5 ohm: ftune_err_pct 0.955 % at code 0, vtune 0.2 V (row: at most 0.5); tt
  0.443 %, ss_cold 0.446 %, ss_hot 0.186 %. The error grew with the tank amplitude and was largest
  at the low codes.
- Cause: the 5 ohm source shorts the harmonics, so the characterisation never saw the third
  harmonic that the transistors make at the bottom of a large swing. With the bank and the
  inductor across the drive as blocks, the transistors' active capacitance at 1.26 V read 33 to
  44 fF above the model's at every tuning voltage, and their tank voltage carried 35 to 58 mV of
  third harmonic in quadrature, against under 5 mV in the model. An odd polynomial trim of the
  core's current, fitted to the third harmonic, was tried first: it moved the error around and
  let the model's amplitude run away at start-up, so it was dropped.
- Fix, second attempt: the drive goes through 5 ohm and a series filter tuned to f0, with the
  bank (code 4) and the inductor across the port and the bank's and inductor's currents taken
  out through ammeters, and the model's capacitance knots are calibrated in the same set-up.
  ftune_err_pct 0.19, 0.13, 0.38 and 0.48 % at tt, ss_hot, ss_cold and ff_cold.
- Fix, third attempt: the varactors' series resistance (2.3 ohm a side at every corner, from the
  C-V bench's conductance) and a finer C-V fit (20 steps, residual under 8 fF): 0.24, 0.15, 0.30
  and 0.30 % in `signoff run signoff/ermlc.toml` (CI, extracted core). Matching the model's loss
  to the drive as well, tried after that, made it 0.51 to 0.91 %, and was left out.

## DC leak into vtune from the model at the default tolerance
- Seen: a hand run of the model at tt, code 6, 0.85 V: vtune settled at 0.931 V against 0.85 V,
  80 uA through the 1 kohm feed, and the frequency drifted 0.2 % over 40 ns.
- Cause: at reltol 1e-3 ngspice stops the Newton iterations before the varactor charges of the
  OSDI model balance. The charge computed from the waveforms was periodic, so the current was a
  solver artefact. At reltol 1e-5 the leak fell to 0.3 uA.
- Fix: every model deck sets reltol 1e-5. The transistor decks keep the default, because their
  frequency moved 0.004 % between the two settings.

## Divider buffer short of the rails at ss_hot with two inverter stages
- Seen: a standalone deck of the divider buffer, prescaler and the testbench loads, driven by a
  2.78 GHz differential sine of 0.4 V a side through 60 ohm at ss_hot: ckp swung 0.04 to
  1.24 V with a 37 % duty cycle. The self-biased first inverter's output reached only 0.33 to
  1.37 V.
- Cause: one self-biased inverter has too little gain at 2.78 GHz on slow devices at 85 C to
  square a 0.4 V sine, and the second inverter was left driving about 45 fF from a slow input.
- Fix: a second inverter between the self-biased stage and the output driver, with the weak
  cross-coupled pair on its outputs. The duty cycle then read 46 to 47 %, because the headed
  first stage sets a lower trip point than the stages behind it; a pfet to nfet ratio of 1.6 in
  the second stage centres it. `signoff sim signoff/ermlc.toml dbuf` (schematic, every corner):
  swing 101.7 % of vdd or more, duty 46.8 to 51.5 %, exact division by the load.

## TSPC or CML for the prescaler's first stage
- Seen: the same standalone deck at ss_hot, 1.71 V, 85 C, with the first stage as a true
  single-phase clock flip-flop clocked by ckp at 2.78 GHz.
- Result: the stage divides exactly by 2 (35 output periods for 70 clock periods), its output
  swings 0.02 to 1.77 V, and fdiv reads 173.75 MHz. TSPC can toggle there, so the first stage
  stays TSPC and no CML stage is used.

## TSPC nodes beyond the 1.95 V rating (open)
- Seen: `signoff sim signoff/ermlc.toml osc --corner tt` with the clock path in the top: vmax_v
  2.100 V, drain to source of xdivp.xma, the data pfet of the testbench's divide-by-2 load. In the
  standalone deck the prescaler's own stages reach 2.05 V at tt and 2.16 V at ff_cold (xpre.xm2b,
  gate to drain), the load's 2.19 V.
- Cause: every TSPC stage leaves nodes floating for part of the clock period. The node between
  the two stacked pfets sits at vdd when the data input rises, and the rising gate kicks it
  0.2 to 0.3 V above vdd through the gate overlap. A node held low is kicked below vss the same
  way when a gate falls. The next device then sees vdd plus the kick.
- Attempt 1: the clocked devices moved to the rails, away from the x, y and q nodes. The peak
  moved from the data pfet to the clock pfet and fell by 0.05 V.
- Attempt 2: 8.5 fF of nfet capacitance on each stacked node. The first stage fell under the
  others, and the worst device was then a later stage's clock pfet at 2.04 V at tt.
- Still open: the kicks need about four times the node capacitance, or keepers, or a first stage
  whose nodes never float. Row vmax_v is missed at tt until then.

## Prescaler standby current from device currents disagrees with an ammeter (open)
- Seen: a standalone deck of the prescaler alone, its supply through a 0 V source, ckp and ckn
  running at 2.78 GHz, averaged over 48 whole clock periods. With pre_en low the ammeter read
  0.056 uA at ss_hot and the sum of the drain currents of its pfets on vdd 3.46 uA. With pre_en
  high the two read 107.8 and 130.4 uA at tt. The pre bench prints 3.93 uA at tt by the same sum.
- Cause: in a transient, ngspice writes a BSIM4 device's `id` but leaves `is`, `ig` and `ib`
  empty, and `id` is not the drain's terminal current. The clock pfet of the first stage, whose
  drain node holds still at vdd, shows 2.7 uA of mean drain current. `.probe` reaches only the
  terminals of top-level instances, where the prescaler shares vdd with every other block.
- Still open: the row pre_standby reads the device sum, so it is not trusted. A method that
  agrees with the ammeter is still needed.

## Model spur 8 dB optimistic at tt (within 3 dB on the second attempt, within 0.4 dB at three corners on the third)
- Seen: transistors at tt, code 4, 0.85 V, 10 mV of 10 MHz on the supply: 58.5 kHz of
  deviation, -50.7 dBc, against the model's -58.65. 630 ns runs of the spur deck (before the
  divider buffer and prescaler joined the top), read over one ripple period after 150 ns, gave
  -50.5, -63.9, -45.1 and -41.3 dBc at tt, ss_hot, ss_cold and ff_cold against the
  model's -58.65, -56.44, -55.18 and -41.41. Static runs of the transistors at 1.71 and
  1.89 V at the same point moved 3.9, 0.05, 7.3 and 18.6 MHz/V.
- Cause: the bias filter holds the tail gate to vdd only through its capacitor above its
  corner, so part of the ripple lands on the tail's source-gate voltage (0.68 % at tt, 1.45 %
  at ss_cold under the drive) that a static run never sees. The model also took the slope of
  its core capacitance against the envelope from straight lines between knots, and that slope
  sets how far the frequency moves when the supply moves the amplitude.
- Attempt 1: a first-order high pass from the supply to the tail's source-gate voltage, fitted
  from the driven active circuit with the ripple on its supply, and the tail's coefficients
  from iref steps. Model -55.59, -54.98 and -45.22 dBc at tt, ss_hot and ss_cold
  (`signoff sim signoff/ermlc.toml model --corner CORNER`).
- Attempt 2: cubic knots for the core's capacitance and Vcm. `signoff sim signoff/ermlc.toml
  model -j 2` reads -52.42, -59.60, -46.07 and -38.15 dBc against the transistors' -50.02,
  -61.47, -44.94 and -41.24 (`spur -j 2`, divider buffer and prescaler on the tank). The model
  is now 3.1 dB pessimistic at ff_cold, where the two had agreed, and misses the stretch row
  spur_stretch there. model_agreement holds (0.31 % worst).

- Attempt 3, with the bank, bias and buffer drawn: the transistors read -49.26, -61.55, -44.42
  and -40.23 dBc at tt, ss_hot, ss_cold and ff_cold, the model -52.65, -57.85, -46.97 and
  -38.30 (final clean-clone CI run). Splitting both into 10 MHz phasors of frequency,
  amplitude, common mode and tail VSG found four causes. The VSG's tone was sampled at 200
  points a ripple period, which folds the carrier onto it (a false 17 degrees and about 10 % of
  extra ripple). The static VSG slope subtracted before the high-pass fit came from 26 ns drive
  runs, which at ss_cold read -7.0 mV/V where the oscillator settles to +0.7. The pushing and
  tail coefficients fitted under drive, carried to the working amplitude by the knots, moved the
  model's frequency 30 % too little per volt of supply and 37 % too little per volt of VSG at tt.
  And the model's spur was read from 40 ns while its vtune still settled. Fix: tones sampled
  finer than the record, pushing and tail coefficients refitted on the oscillating transistors
  from static supply and iref steps with the bank on a held supply, a two-pole envelope filter
  with a quarter of the lag, and the model read after 150 ns as the transistors are. `signoff
  sim signoff/ermlc.toml model` then reads -49.44, -64.03, -44.81 and -40.29 dBc against the
  transistors' -49.26, -61.55, -44.42 and -40.23: within 0.4 dB at tt, ss_cold and ff_cold, and
  2.5 dB optimistic at ss_hot. model_agreement holds (0.29 % worst).
- Still open at ss_hot: there the total is only about 1.7 MHz/V, a remainder of large terms
  that cancel. With vtune held by a stiff source the two agree within 0.4 dB, so the gap is the
  varactors' average charge against amplitude pushing into the vtune node through the
  harness's 1 kohm and 9.8 pF (model 1.6 mV/V of vtune ripple against 0.3 on the transistors).
  Conductance knots, an envelope from the inductor current and a shorter envelope filter were
  tried and dropped, because they moved model_agreement at vtune 0.2 V or barely helped.

## TSPC nodes beyond the 1.95 V rating, static stages (still open at ff_cold)
- Seen: the TSPC prescaler of the previous entry, 2.12 V at ff_cold in `signoff sim
  signoff/ermlc.toml osc --corner ff_cold` (xpre.xm1e, drain to source, pre_en low).
- Cause: besides the kicks on floating nodes, every fast CMOS edge kicks its own output past
  the rail through the switching devices' gate to drain capacitance. A chain of small inverters
  at ff_cold, 1.89 V, read 100 to 200 mV of overshoot at a fan-out of 1, about 55 mV at 4 and
  about 20 mV at 8, against the 60 mV that 1.95 V leaves at 1.89 V. The divider buffer's own
  output reaches 1.954 V on ckp at ff_cold, so any device gated by ckp sees that too.
- Attempt 3: four static master-slave stages of transmission gates, with NAND gates on pre_en
  in each master. Standalone clock path (buffer, prescaler and the bench loads, driven by a
  2.78 GHz sine): division exact at ss_hot, 2.040 V at ff_cold running and 1.974 V held,
  because the light internal nodes still overshoot and ckp still reaches the held first stage.
- Attempt 4: ckp and ckn gated by a NAND and a NOR on pre_en ahead of the first stage. The
  gate outputs overshot by 116 mV at ff_cold, and at ss_hot the first stage divided by 24.
  Dropped.
- Attempt 5: nfet and pfet MOS capacitors on the internal nodes. Heavy ones on the first stage
  (1 by 0.3 um on every node) made it divide by 24 at ss_hot, and 1 by 0.3 um on two nodes more
  than the kept sizes did the same at ss_cold. Kept: 0.5 by 0.3 um on the first stage's nodes,
  larger ones on the later stages. `signoff sim signoff/ermlc.toml pre` (schematic, extracted
  core): pre_vmax_v 1.893 V at tt, 1.820 V at ss_hot, 1.853 V at ss_cold, 1.987 V at ff_cold
  (xpre.xm1dn, the first stage's feedback inverter, running); held, osc reads 1.868 V at tt and
  1.975 V at ff_cold (the MOS capacitor on the first master node, kicked by ckp through the
  transmission gates).
- Still open at ff_cold: the first stage's nodes and ckp itself need less overshoot, which
  needs slower or smaller edges in the divider buffer's output as well as in the first stage.

## Prescaler standby current from an ammeter
- Seen: the previous entry's device current sum, 2.8 to 3.9 uA with pre_en low.
- Fix: bench `pre` (benches/pre.py) runs a copy of the top in which only the prescaler's vdd
  pin goes through a 0 V source, and averages that source's current over whole clock periods.
  `signoff sim signoff/ermlc.toml pre` reads 0.003 uA held and 251 to 308 uA running at tt,
  and -0.0015 to 0.0095 uA held at the other corners.

## Static prescaler with pre_en high at the operating point
- Seen: a standalone run of the static prescaler at tt with pre_en high: gmin and source
  stepping failed and ngspice fell back to a transient operating point.
- Cause: with ckp near mid-rail at DC every transmission gate is half on, and the toggle loop
  has no stable operating point.
- Fix: bench `pre` raises pre_en 1 ns into each calibrating run, so the operating point is the
  held state and the prescaler starts from it.

## Tail noise at 3 MHz above the tank's at the cold corners (aim missed at ff_cold)
- Seen: `signoff sim signoff/ermlc.toml pn --corner ff_cold`: tail part -124.9 against the tank
  part -133.7 dBc/Hz. Mref, the filter resistor and the pass switch made 42, 48 and 4 % of the
  tail current's noise at 3 MHz, and the filter's corner (about 0.8 MHz) sat only four times
  below the offset. The aim was a tail part 10 dB under the tank part at every corner.
- Attempt 1: the filter resistor from 1 by 3 um to 0.35 by 200 um of res_high_po (about
  195 kohm, Cf kept), with an lvt nfet across it that is on while en is low and for about 1 to
  2 us after en rises, timed by a res_high_po and MIM delay into an inverter. `pn --corner tt`
  (a copy of the work tree before the divider buffer joined the top): tail part -141.9 against
  -131.6 dBc/Hz. The 40 um pass switch then made 53 % of the tail's noise and the tail device
  itself 40 %.
- Attempt 2: the pass switch as nfet_01v8_lvt of the same size: -142.5 dBc/Hz at tt. Its noise
  fell by only a fifth, so the kit's standard nfet was kept.
- Attempt 3: the pass switch at 160 um, the second enable inverter doubled to drive it, and the
  resistor at 0.35 by 400 um (about 390 kohm, a corner near 6 kHz). The wider switch moves more
  charge at enable: with the balance capacitor at 5.4 pF, t90 at ss_cold, code 7 rose from 12.0
  to 17.5 ns (`startup --corner ss_cold`), with vf 14 mV high 5 ns after the edge. Cx at 6.3 pF
  brought it to 12.1 ns. With the divider buffer and prescaler on the tank, `pn` at each corner
  reads tank and tail parts of -131.5 and -144.5 dBc/Hz at tt, -129.9 and -149.3 at ss_hot,
  -136.5 and -146.7 at ss_cold, and -133.6 and -136.7 at ff_cold.
- Cause of the miss at ff_cold: the tail device's own channel noise, 6.9e-22 A^2/Hz of the
  9.4e-22 that is left, reads -138.0 dBc/Hz alone with Kit at -2.0e10 Hz/A, against the
  -143.7 dBc/Hz that the aim asks for. No bias filter removes it. A quieter tail (less gm for
  the same current, at a longer L or a larger overdrive) or a smaller Kit is in the core.

## Clock path above 1.95 V at ff_cold (still open)
- Seen: `signoff sim signoff/ermlc.toml osc --corner ff_cold`, 1.972 to 1.975 V, gate to source
  of xpre.xm1xmn (pre_en low); `pre --corner ff_cold`, 1.976 to 1.987 V running. The
  waveforms of the held state: m1, s1, sf1 and mb1 sit at vdd and rise 55 to 86 mV each time
  ckp rises, while ckn is still 10 to 20 ps from falling. ckp and ckn rise 65 mV above vdd and
  fall 34 mV below vss just before they switch. sp and sn do the same by 44 and 23 mV at the
  same moment, so the weak cross-coupled pair reads 1.957 V from gate to drain.
- Cause: Miller coupling through the gate of each switching device ahead of its node's own
  edge. ckp and ckn take about 40 ps from 10 to 90 %, and stage 1's transmission gates couple
  their whole gate-to-channel capacitance into nodes that only another transmission gate
  holds. sp and sn are kicked by op and on, and ckp and ckn by sp and sn, faster than the next
  inverter answers.
- Attempt 1: stage 1's feedback gates sized like its feedthrough gates, so that the charge
  of the gate turning off meets the charge of the one turning on. The held kick stayed at
  1.975 V, and at ss_hot, code 0, vtune 0.2 V, stage 1 divided by 20.
- Attempt 2: second inverters of the divider buffer at half width, to slow sp and sn. sp and
  sn fell to 7 and 15 mV, and ckp to 47 mV, but m1 rose to 1.997 V. The second inverters at
  three quarters left 37 mV on sp and 57 mV on ckp. With the output inverters at two thirds
  as well, the clock was too slow for the prescaler: it divided by 20 at ss_hot.
- Attempt 3: a res_high_po in each clock line ahead of stage 1's gates. 6 kohm left m1 54 mV
  above vdd, but stage 1 divided by 24 at ss_cold. With 3 kohm (`signoff sim signoff/ermlc.toml
  osc`, `pre`, all corners) osc read 1.955 to 1.960 V at ff_cold, now set by the divider
  buffer's own ckn and sp, and pre read 1.998 V, 11 mV worse than before. The gate nodes behind
  the resistor were kicked to -0.11 V by sf1 when the prescaler ran, and count_error reached
  1 at ss_cold. Dropped.
- Still open: every step of the clock path has to slow its own edges while the prescaler
  keeps dividing by 16 at ss_cold, where the present stage 1 has no speed to spare.

## Frequency still moving at the end of the osc runs at sf, 1.89 V, -40 C
- Seen: `signoff sim sweeps/crossed.toml osc --corner sf_cold` (extracted core, before the clock
  path): code 7, 0.85 V read 2.36752 then 2.36698 GHz over the last two 20-cycle windows of the
  26 ns run, so the post refused the frequency.
- Cause: vtune. The runs started from `.ic` with the tank at 0.6 V of common mode, against
  about 0.53 V while oscillating. That step pulled vtune down through the varactor gates, and
  vtune recovered through the harness's 1 kohm and 9.8 pF with a time constant near 11 ns
  (0.8423 V at 2 ns, 0.8484 V at 24 ns). The bank plates and the buffer gates were kicked too,
  but they barely move the frequency. A kick of the tank from its operating point by a current
  pulse was worse (vtune 40 mV low), because the tank's common mode then falls from its bias
  value.
- Fix 1: start at the oscillating common mode (`.ic` 1.02 and 0.02 V). The same runs then
  settled within 0.02 MHz by 10 ns at sf_cold.
- Seen again: with the divider buffer and prescaler in the top, `osc --corner ss_hot` refused
  three frequencies (2.40967 then 2.41043 GHz at code 4, 0.85 V), with vtune again recovering
  from 0.8604 V. At ss_hot the start's 1 V of amplitude lies above the steady 0.83 V, and the
  amplitude's settling moves the common mode.
- Fix 2: the osc, push and tune transients last 40 ns and keep the last 26 ns. `osc`, `push`
  and `tune` at ss_hot then read settled frequencies (2.4110 GHz at code 4, 0.85 V).

## Clock crossings of the band selection untimed in asynchronous groups
- Seen: OpenSTA on the routed `ermlc_afc` (bench `afc_flow`): with `set_clock_groups
  -asynchronous` and a `set_max_delay` on each crossing, `report_checks` from `window` to `win_1`
  found no path at all, so the bounds of one receiving period were never checked.
- Cause: asynchronous groups make every crossing a false path, and a false path takes
  precedence over `set_max_delay`.
- Fix: the groups carry `-allow_paths`, each crossing has `set_max_delay -ignore_clock_latency`
  and `set_false_path -hold`. The bench fails unless each of the three crossings is reported
  against its bound (5.75 or 31.25 ns).

## Band-selection loop slower than planned
- Seen: the closed loop in the model bench (`signoff sim signoff/ermlc.toml model --corner tt`):
  55 to 76 s of simulation a channel against about 45 s planned, 861 s for the whole bench at tt.
- Cause: d_cosim hands control to Icarus at every accepted time step (about 150,000 a
  microsecond at 4 ps), and ngspice lowers trtol to 1 once XSPICE devices are present.
- Fix: trtol back at 7 and time steps of at most 8 ps in the loop only, which moves the frequency
  by about 0.06 % (a fifth of a count). Each channel still takes about a minute, so the model
  bench's limit is 45 minutes.

## Prescaler drops edges under mismatch at ss_cold
- Seen: `signoff sim signoff/ermlc.toml pre --corner ss_cold --samples 6`: sample 5 at code 0,
  vtune 0.2 V (2.756 GHz) read count_error 5. The nominal run and every ss_hot sample divided
  exactly. The toggle sweep (`make pre-speed`: divider buffer and prescaler from an ideal
  0.8 V sine, ss_cold) found the nominal prescaler dividing up to 2.8 GHz and failing at
  2.9 GHz, and samples 3 and 5 already failing at 2.8 GHz.
- Cause: the MOS capacitors on stage 1's latch nodes, about 1.3 to 4 fF each, were added against
  the clock's Miller overshoot. At ss, 1.71 V, -40 C they left stage 1 about 2 % of speed,
  less than mismatch of its minimum-size devices takes.
- Attempt 1: all 16 capacitors of stage 1 removed. The sweep then divides up to 3.2 GHz in the
  nominal run and all six samples. `pre --corner ff_cold` reads 2.033 V (gate to source of
  xm1tfn, ckp against mf1), against 1.987 V before.
- Attempt 2, kept: the capacitors on ka1 and kb1 stay, because they only slow stage 2's clock,
  which has twice the time. The sweep reads 3.2 GHz in all six samples (3.4 GHz fails in five),
  pre at ff_cold again 2.033 V, and kb1's worst device 1.965 V against 1.998 V without them.
  Row pre_division_mismatch (`pre_top`, code 0, vtune 0.2 V, six samples at ss_cold) reads 0.
- Attempt 3, dropped: the capacitors of stages 2 to 4 and the output removed too. pre at
  ff_cold read 2.040 V, and each of those stages rose from 1.94 to 1.99 V to 2.02 to 2.04 V,
  so they stay.
- Still open: rows vmax_v and pre_vmax_v at ff_cold, now set by stage 1's transmission gates
  (section "Clock path above 1.95 V at ff_cold").

## Bank's extraction moves the band centre
- Seen: with the bank simulated from its extraction, `signoff sim signoff/ermlc.toml osc
  --corner tt` read 2.4120 GHz at code 4, vtune 0.85 V, 30 MHz under the band centre (row
  function_tt still held, with 10 MHz to spare). `signoff sim signoff/bank.toml bank_ac`
  read 868 fF differential at code 4 on the extraction against 797 fF on the schematic.
- Cause: the off bits' plates gain about 23 fF a side to vss for bit 2 and their switches' finger
  strips couple p to n, and the tank straps inside the bank add about 13 fF a side. Magic's
  extraction also counts each MIM's top plate on m4 over its bottom plate on m3 as wiring
  capacitance (9.5 fF for a 10 um unit, 32 fF for the 18.9 um fixed MIM), which the MIM model
  already holds, so every drawn MIM reads about 4.6 % high.
- Fix: the fixed pair went from 18.9 to 17 um, and the tank wire load from 20 to 6 fF a side,
  since the bank's and buffer's own straps are now extracted. Code 4 at 0.85 V reads 2.4425 GHz
  at tt. The centring follows the extraction that sign-off simulates, so on silicon the band
  may sit up to about 0.5 % higher, where row coverage keeps at least 65 MHz of spare range.

## Generated device cells sharing one name
- Seen: `make layout-bank` then `signoff run signoff/bank.toml`: DRC errors and an LVS mismatch
  in the bank's switches, one switch drawn with the other's fingers.
- Cause: the kit's generator names each cell by a hash of its parameter text, and a 3.0 um,
  2-finger device hashed as a 4.0 um, 6-finger one, so the second was drawn over the first.
- Fix: the bank writes those widths as integers and stops if two sizes come back as one cell,
  and the bias spells two widths apart (5.00 against 5.0). `unit_cell` in `layout/paint.tcl`
  names its scratch instance by the generator too.

## Phase-noise bench on extracted blocks
- Seen: `signoff sim signoff/ermlc.toml pn --corner tt` with the bank extracted: "no noise from
  the bank poly resistors in the .noise output".
- Cause: the bench found the poly resistors and the buffer's bias leg by their schematic names
  (xbank.xr..., xbias.xmleg), and Magic numbers the extracted devices.
- Fix: any resistor body under the block counts, and the bias leg is found by connectivity
  (every device of ermlc_bias with a channel end on vbn). At tt the tank and tail parts read
  -131.51 and -144.75 dBc/Hz with all four blocks extracted.

## Supply spur worse with the bias extracted
- Seen: the clean-clone CI run with the bias drawn: row spur_transistor_stretch read -37.88 dBc
  at ff_cold (-40.70 before) and -47.26 at tt (-49.49), and the model's spur_stretch moved with
  it (-36.20 at ff_cold).
- Cause: the filter array's bottom plates were on vf. Their 0.46 pF to the substrate, against
  60 pF to vdd, coupled about 0.8 % of any supply ripple into the tail's source-gate voltage,
  as much as the drive already put there.
- Fix: the array turned over, top plates on vf and bottom plates on vdd (`layout/bias.tcl`,
  `blocks/ermlc_bias.spice`). vf keeps 28 fF to vss, and `signoff sim signoff/ermlc.toml spur
  --corner ff_cold,tt` reads -40.23 and -49.26 dBc. The metal3 riser from vf to the top
  plates' bar stops 1.34 um short of the bottom plates (Magic's capm.11).
