* ermlc core: quad, tail and varactors

.subckt ermlc_core vdd vss tp tn vtune iref tailg

* nfet_01v8_lvt pair, four units a side for the common-centroid layout
* 4 x 75 um in 5 um fingers, L at minimum. The locus gave 188 um against a lumped tank loss.
* The loaded tank at 85 C needs this width for a loop gain of 2 at ss_hot.
XMn1_1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn1_2 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn1_3 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn1_4 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn2_1 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn2_2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn2_3 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMn2_4 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.15 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64

* pfet_01v8 pair, body on its own source well
* 4 x 225 um, three times the nfet width, for gm and a low VSG. At ss_cold and 1.71 V the two
* pairs' thresholds alone take about 1.6 V, so the tail is in triode at bias and only
* saturates once the swing pulls the common mode down.
XMp1_1 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp1_2 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp1_3 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp1_4 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp2_1 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp2_2 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp2_3 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3
XMp2_4 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.3 ps=243.3

* tail and its mirror reference, 39:1 in equal 4 um fingers: 6.2 mA from 160 uA
* L 0.5 um for output resistance against supply pushing. 1248 um, not the locus's 1930 um,
* keeps the gate charge that enable moves near 3.7 pF at Vov near 0.3 V.
XMtail vtop tailg vdd vdd sky130_fd_pr__pfet_01v8 w=1248 l=0.5 nf=312 ad=181 as=182.1 pd=1338 ps=1347
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* tail-node capacitor, about 9.8 pF
* Holds the tail's drain quiet at 2 f0, so little charge pumps through the tail's Cgd into the
* bias filter; the tuning at vtune 0.2 V follows the tail current closely.
XCtop vtop vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* pfet varactors: gate on vtune, n-well on the tank node, source and drain on vss
* With source and drain on vss no channel forms at any vtune, so C falls monotonically from
* accumulation into deep depletion at every corner. Units of 15/1 um, each its own instance
* because the model lumps its body resistance per instance.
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
