* ermlc buffer: AC-coupled source followers

.subckt ermlc_buf vdd vss tp tn vbn outp outn

* coupling, about 0.3 pF: over 10 times the follower's input
XCcp tp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCcn tn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias at vdd, about 50 kohm: corner near 10 MHz
XRgp gp vdd vss sky130_fd_pr__res_high_po w=0.35 l=50
XRgn gn vdd vss sky130_fd_pr__res_high_po w=0.35 l=50

* followers in an isolated p-well, body on source
* W 30 um: 1/gm near 130 ohm against 1.3 kohm of the 50 fF load
XMfp vdd gp outp outp sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMfn vdd gn outn outn sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* p-well to deep n-well junction of each follower (60 um2, 32 um of edge): its capacitance
* from the kit's pw2dn parameters (cj, cjsw, mj, mjsw, pb, php at tt) at the 0.9 V reverse bias
* of the output's mean level, 16.7 fF of area and 9.5 fF of edge. It is a parasitic estimate,
* not the kit's diode: that model's series resistance scales to about 1e-11 ohm at this area,
* and the internal node it makes stalls the transient once the buffer is off (docs/failures.md).
* The junction stays reversed (p-well at most vdd - 0.45 V), so its current is negligible.
Cjp outp vdd 26f
Cjn outn vdd 26f
* deep n-well to substrate: both ends on the supplies
XDdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=70

* sinks, 10:1 from the 50 uA reference in the bias block
XMkp outp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMkn outn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends ermlc_buf
