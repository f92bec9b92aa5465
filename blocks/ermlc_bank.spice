* ermlc bank: fixed and switched tank capacitors

.subckt ermlc_bank vdd vss tp tn b0 b1 b2

* fixed MIM pair
* 1.8 pF a side: code 4 at vtune 0.85 V reads 2.422 GHz at tt (osc; band 2.402 to 2.483). 2.0 pF
* before the varactors' source and drain moved to vss: their S/D junctions now load the tank to
* vss, and the tail-node capacitor lowers the oscillation about 1 %
XCfp tp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfn tn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bit inverters for the plate bias
XMi0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0: 0.21 pF a side, 0.10 pF differential
* Plates are held at the inverted bit: at 0 V when on for full gate drive, at vdd when off so the
* switch junctions stay reversed under the swing.
XC0p tp p0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC0n tn n0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMs0 p0 b0 n0 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XR0p p0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
XR0n n0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=20

* bit 1: 0.41 pF a side
XC1p tp p1 sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
XC1n tn n1 sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2
XMs1 p1 b1 n1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XR1p p1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XR1n n1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=20

* bit 2: 0.82 pF a side
XC2p tp p2 sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1
XC2n tn n2 sky130_fd_pr__cap_mim_m3_1 w=20.1 l=20.1
XMs2 p2 b2 n2 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XR2p p2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XR2n n2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends ermlc_bank
