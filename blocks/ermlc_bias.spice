* ermlc bias: tail filter, enable and buffer bias

.subckt ermlc_bias vdd vss en iref tailg vbn

* buffer en twice for sharp switch edges
* The second stage is twice the first, for the 160 um pass switch.
XMi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2n enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RC filter from the mirror reference
* About 390 kohm against 60 pF, the balance capacitor's 6.3 pF and the tail's gate: a corner
* near 6 kHz, so the noise of Mref and of this resistor at 3 MHz, which the 39:1 mirror
* multiplies, reaches the tail more than 40 dB down. No DC current flows in Rf, so its value
* does not move the bias. Alone it would take about 100 us to settle the filter.
XRf iref vf vss sky130_fd_pr__res_high_po w=0.35 l=400
* Cf is drawn as a 6 x 6 array of equal 28.7 um units, 59.9 pF in all. Its top plate is vf, so
* the bottom plate's capacitance to the substrate, about 0.46 pF, loads vdd and not the filter.
XCf vf vdd sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=36

* bypass the filter resistor to settle fast
* On while en is low and for 1.0 to 1.8 us after en rises, so power-up and the enable charge
* settle through Mref's diode within a few hundred ns. It is off in operation and adds no
* noise then. An lvt device stays on at ss_cold, where vf sits near 0.38 V.
XMbyp vf byp iref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* time the bypass from en
* Rd and Cd (about 780 kohm and 3.3 pF) delay the rising edge, and Mdr clears Cd within
* about 10 ns of en falling. The slow edge passes one long-channel inverter, whose
* crossbar current lasts only while dly crosses its threshold.
XRd enbuf dly vss sky130_fd_pr__res_high_po w=0.35 l=800
XCd dly vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XMdr dly enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn byp dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp byp dly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail gate switches
* The pass nfet turns on above about 1.2 V of en and the pull-up pfet off below about 0.9 V,
* so the two thresholds give break-before-make without a delay chain.
* The pass nfet's channel noise reaches the tail gate unfiltered. At 40 um it made half of
* the tail's noise at 3 MHz once the filter was quiet, hence 160 um.
XMsw vf enbuf tailg vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XMpu tailg enbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable charge balance
* With en low the tail gate rests at vdd. At enable it gives its gate charge to the filter,
* which would lift vf and starve the tail. Cx, held at vss while en is low, joins vf at the
* same edge and takes the opposite charge. No one size balances every corner: 6.3 pF leaves
* vf 15 mV high at ss_cold and 2 mV at tt 5 ns after the edge, and the bypass clears the rest
* through Mref's diode (about 70 ns at ss_cold). A larger Cx would overfeed the fast corners.
XCx vdd qx sky130_fd_pr__cap_mim_m3_1 w=56 l=56
XMxc qx enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxs vf enbuf qx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* buffer bias leg, off with the tail
* W 10 um L 0.5 um: about 50 uA into the sink reference
XMleg vbn tailg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMdio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ermlc_bias
