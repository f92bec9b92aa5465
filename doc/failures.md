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
