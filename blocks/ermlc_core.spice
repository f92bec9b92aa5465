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

* pfet varactors, gate on vtune, source, drain and well on the tank (design review DR2)
* 16 x 30 um, L 0.5 um: about 0.55 to 1.9 pF a side over vtune 0.2 to 1.5 V at the tank's Vcm.
* Each unit has its own well tap in the layout. The model lumps body resistance per instance, so
* one 480 um device would read a Q near 1.5 in accumulation against about 20 for the units.
XCv1_1 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_2 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_3 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_4 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_5 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_6 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_7 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_8 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_9 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_10 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_11 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_12 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_13 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_14 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_15 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv1_16 tp vtune tp tp sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_1 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_2 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_3 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_4 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_5 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_6 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_7 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_8 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_9 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_10 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_11 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_12 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_13 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_14 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_15 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XCv2_16 tn vtune tn tn sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

.ends ermlc_core
