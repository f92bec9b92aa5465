* ermlc bias: tail filter, enable and buffer bias

.subckt ermlc_bias vdd vss en iref tailg vbn

* buffer en twice for sharp switch edges
XMi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RC filter from the mirror reference
* About 2 kohm against 60 pF and the balance capacitor's 5.4 pF, with the Mref diode (about
* 0.9 kohm) in series: a corner near 0.8 MHz. The mirror's 39:1 gain makes the reference
* and this resistor the largest part of the tail's noise at 3 MHz, which turns into FM.
XRf iref vf vss sky130_fd_pr__res_high_po w=1 l=3
XCf vdd vf sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* tail gate switches
* The pass nfet turns on above about 1.2 V of en and the pull-up pfet off below about 0.9 V,
* so the two thresholds give break-before-make without a delay chain.
* The pass nfet is wide because its channel noise reaches the tail gate unfiltered.
XMsw vf enbuf tailg vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=45.8 ps=54.96
XMpu tailg enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable charge balance
* With en low the tail gate rests at vdd. At enable it gives its gate charge to the filter,
* which would lift vf and starve the tail for several filter time constants. Cx, held at vss
* while en is low, joins vf at the same edge and takes the opposite charge. It is sized to
* balance at ss_cold, where the tail gate swings furthest, and overshoots a little elsewhere.
XCx vdd qx sky130_fd_pr__cap_mim_m3_1 w=52 l=52
XMxc qx enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxs vf enbuf qx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* buffer bias leg, off with the tail
* W 10 um L 0.5 um: about 50 uA into the sink reference
XMleg vbn tailg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMdio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ermlc_bias
