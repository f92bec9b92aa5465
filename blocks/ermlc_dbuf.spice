* ermlc divider buffer

.subckt ermlc_dbuf vdd vss tp tn en ckp ckn

* coupling from the tank
* About 75 fF a side against about 20 fF at the first inverter's gate. The tank sees about
* 4 fF differential: code 4 at vtune 0.85 V fell 1.6 MHz at tt (osc) when the buffer was added.
XCcp tp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCcn tn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* self-bias from output to input, about 37 kohm
XRfp op gp vss sky130_fd_pr__res_high_po w=0.35 l=40
XRfn on gn vss sky130_fd_pr__res_high_po w=0.35 l=40

* enable inverter
XMep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverters, headed by en
* The header is the only path from vdd, so with en low no current flows and the pull-downs
* hold op and on at vss, which puts ckp and ckn at vss rather than near mid-rail.
XMhp hp enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM1pp op gp hp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM1np op gp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdp op enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhn hn enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM1pn on gn hn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM1nn on gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMdn on enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second inverters
XM2pp sp op vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
XM2np sp op vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM2pn sn on vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
XM2nn sn on vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* weak cross-coupled inverters for 180 degrees, footed by en
XMxpp sn sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMxnp sn sp sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxpn sp sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMxnn sp sn sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxf sx en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverters
XM3pp ckp sn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM3np ckp sn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XM3pn ckn sp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM3nn ckn sp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

.ends ermlc_dbuf
