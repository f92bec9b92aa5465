* prescaler post case: one inverter as the prescaler, behind its ammeter

.subckt ermlc_pre vdd vss ckp ckn pre_en fdiv
XMp fdiv ckp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn fdiv ckp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ermlc_pre

.subckt ermlc vdd vss ckp ckn pre_en fdiv
Vmeter_pre vdd vdd_pre 0
Xpre vdd_pre vss ckp ckn pre_en fdiv ermlc_pre
.ends ermlc

* a bench load outside the prescaler, whose voltage must not count
XMload vdd fdiv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvco vdd 0 ckp ckn pre_en fdiv ermlc
.end
