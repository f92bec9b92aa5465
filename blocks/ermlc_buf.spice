* ermlc buffer: AC-coupled source followers

.subckt ermlc_buf vdd vss tp tn vbn outp outn

* coupling, about 0.3 pF: over 10 times the follower's input
XCcp tp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCcn tn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias at vdd, about 50 kohm: corner near 10 MHz
XRgp gp vdd vss sky130_fd_pr__res_high_po w=0.35 l=50
XRgn gn vdd vss sky130_fd_pr__res_high_po w=0.35 l=50

* followers
* Body on vss, in the substrate: no isolated well and no well junction on the output. The body
* effect takes the gain from about 0.9 to about 0.8, which the swing row can afford.
* W 30 um: 1/gm near 130 ohm against 1.3 kohm of the 50 fF load.
XMfp vdd gp outp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMfn vdd gn outn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* sinks, 10:1 from the 50 uA reference in the bias block
XMkp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMkn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends ermlc_buf
