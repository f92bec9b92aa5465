* ermlc bank: fixed and switched tank capacitors

.subckt ermlc_bank vdd vss tp tn b0 b1 b2

* fixed MIM pair
* 17 um square, the centring trim: code 4 at vtune 0.85 V reads 2.4425 GHz at tt (osc, with
* the core, bank and buffer extracted). The bank's extraction adds about 70 fF differential at
* code 4 to the schematic's, part of it Magic's count of the top plate's m4 over the bottom
* plate, which the MIM model already holds.
XCfp tp vss sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
XCfn tn vss sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0

* plate bias per bit
* An off bit's plates rest at mid-rail, so their swing of about +/-0.65 V stays inside 0 to vdd
* and the switch never sees more than its 1.95 V rating. An on bit's plates sit at 0 V for full
* gate drive. The divider legs are about 46 kohm each: 20 uA when off, 39 uA when on.
XRt0 pb0 vdd vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb0 pb0 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XMd0 pb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRt1 pb1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb1 pb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XMd1 pb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRt2 pb2 vdd vss sky130_fd_pr__res_high_po w=0.35 l=50
XRb2 pb2 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XMd2 pb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switched pairs
* Each pair has a series switch and two quarter-width grounding switches. The grounding
* switches hold the on plates' common mode, which otherwise follows the tank's 2 f0 swing
* below vss and lifts the series switch's VGS above vdd.

* bit 0: one 10 um unit a side, 0.21 pF a side, 0.10 pF differential
XC0p1 tp p0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC0n1 tn n0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMs0 p0 b0 n0 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMg0p p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.87 ps=13.74
XMg0n n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.87 ps=13.74
XR0p p0 pb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
XR0n n0 pb0 vss sky130_fd_pr__res_high_po w=0.35 l=20

* bit 1: two units a side, 0.42 pF a side
XC1p1 tp p1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1p2 tp p1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1n1 tn n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1n2 tn n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMs1 p1 b1 n1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMg1p p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=1.74 pd=17.16 ps=12.87
XMg1n n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=1.74 pd=17.16 ps=12.87
XR1p p1 pb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1n n1 pb1 vss sky130_fd_pr__res_high_po w=0.35 l=20

* bit 2: four units a side, 0.83 pF a side
XC2p1 tp p2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2p2 tp p2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2p3 tp p2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2p4 tp p2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2n1 tn n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2n2 tn n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2n3 tn n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2n4 tn n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMs2 p2 b2 n2 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XMg2p p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMg2n n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XR2p p2 pb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XR2n n2 pb2 vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends ermlc_bank
