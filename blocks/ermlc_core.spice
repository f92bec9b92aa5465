* ermlc core: quad, tail and varactors
* Sizes: first cut from the Cv-Wn locus (make locus, docs/locus.png): Wn 188 um, Wp 563 um (k = 3),
* varactor 340 um, tail 1930 um at Vov 0.2 V for 6.24 mA. The locus takes small-signal quad
* capacitance and one lumped varactor Q, so the benches moved the quad and varactor: at
* 4 x 50 / 4 x 150 um and 4 mA the loopgain bench read 1.63 at ss_hot (docs/failures.md).

.subckt ermlc_core vdd vss tp tn vtune iref tailg

* nfet_01v8_lvt pair, four units a side for the common-centroid layout
* 4 x 75 um (5 um fingers), L at minimum: loop gain 2.20 at ss_hot on the loopgain bench
* with the pfets below (locus: 188 um, which the bench found short of gm against the real loss)
XMn1_1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn1_2 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn1_3 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn1_4 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn2_1 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn2_2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn2_3 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn2_4 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64

* pfet_01v8 pair, body on its own source well
* 4 x 225 um: three times the nfet width keeps VSG near 0.8 V at tt, so the tail keeps its
* headroom at ss_cold; gm is lower than the nfet's (holes), the pair is not sized for equal gm
XMp1_1 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp1_2 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp1_3 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp1_4 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp2_1 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp2_2 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp2_3 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp2_4 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3

* tail and its mirror reference, 39:1 in equal 4 um fingers: 6.2 mA from 160 uA
* L 0.5 um: long against the quad's 0.15 um for output resistance (pushing), short enough for
* the enable budget (gate charge on the bias filter, design review DR1). 1248 um instead of the
* locus's 1930 um keeps Cgg near 3.7 pF for the enable budget, at Vov near 0.3 V.
XMtail vtop tailg vdd vdd sky130_fd_pr__pfet_01v8 w=1248 l=0.5 nf=312 ad=181 as=182.1 pd=1338 ps=1347
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* tail-node capacitor, about 9.8 pF from vtop to vss
* Keeps the tail's drain quiet at 2 f0 and through large swings, so the tail's Cgd pumps little
* charge into the bias filter: with the varactor's deep-depletion low end the frequency at
* vtune 0.2 V follows the tail current (about -2 MHz per 1 %), and without it the tune bench's
* frequency still drifted 0.5 to 0.8 MHz between its last two 20-cycle windows at ss_cold and
* ff_cold after the differential start; 0.15 to 0.2 MHz with it. It also shunts the tail's noise
* near 2 f0. 10 pF charges from the tail in about 2 ns at enable.
XCtop vtop vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* pfet varactors: gate on vtune, n-well (body) on the tank node, source and drain on vss
* (design review DR2; attempt 3 in docs/failures.md). With source and drain on the tank the model's
* soft C-V inversion (noff 3.9, voffcv) let holes from the p+ regions invert the channel below
* vtune - Vcm = -0.33 V at ss_hot, inside the window, and C rose again. On vss the p+ regions sit
* 0.2 V or more below the gate (vtune >= 0.2 V) and 0.65 to 0.70 V below the well (tank Vcm), so no
* channel forms at any vtune: C falls monotonically into deep depletion at every corner (C-V of
* one unit, no minimum for vtune 0 to 1.8 V). No coupling capacitor, bias level or isolated node:
* the window is vtune - Vcm as before, only its low end no longer turns up.
* The S/D junctions are tank-to-vss capacitance, reversed by Vcm and at 0 V at most at the swing's
* trough; the gate overlap now lies between vtune and vss, off the tank.
* 16 x 15 um, L 1 um, 2.5 um fingers a side: 35 to 124 fF a unit over vtune 0.2 to 1.5 V at
* ss_hot (Q 94 to 23), the same swing of C as the 30/0.5 unit with half its S/D junction and
* overlap, so less fixed C (fixed MIM in ermlc_bank). Each unit is its own instance: the model
* lumps body resistance per instance (Q about 23 in accumulation per unit, docs/failures.md).
XCv1_1 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_2 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_3 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_4 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_5 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_6 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_7 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_8 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_9 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_10 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_11 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_12 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_13 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_14 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_15 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv1_16 vss vtune vss tp sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_1 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_2 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_3 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_4 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_5 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_6 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_7 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_8 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_9 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_10 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_11 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_12 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_13 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_14 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_15 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32
XCv2_16 vss vtune vss tn sky130_fd_pr__pfet_01v8 w=15 l=1 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32

.ends ermlc_core
