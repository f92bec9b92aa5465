* ermlc core: quad, tail and varactors

.subckt ermlc_core vdd vss tp tn vtune iref tailg

* nfet_01v8_lvt pair, four units a side for the common-centroid layout
* 4 x 50 um gives gm about 30 mS at 2 mA (tt) for loop gain 2 at ss_hot; L at minimum
XMn1_1 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMn1_2 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMn1_3 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMn1_4 tp tn vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMn2_1 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMn2_2 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMn2_3 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMn2_4 tn tp vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* pfet_01v8 pair, body on its own source well
* 4 x 150 um keeps VSG near 0.85 V at tt so the tail keeps some headroom
XMp1_1 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMp1_2 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMp1_3 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMp1_4 tp tn vtop vtop sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMp2_1 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMp2_2 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMp2_3 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XMp2_4 tn tp vtop vtop sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* tail and its mirror reference, 25:1 in equal 4 um fingers
* L 0.5 um: Vdsat about 0.25 V at 4 mA, Cgg about 2.2 pF for the enable budget
XMtail vtop tailg vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=200 ad=116 as=117.16 pd=858 ps=866.58
XMref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* pfet varactors, gate on vtune, source, drain and well on the tank
* 16 x 30 um, L 0.5 um: about 0.55 to 1.9 pF a side over vtune 0.2 to 1.5 V at Vcm 0.62 V.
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
