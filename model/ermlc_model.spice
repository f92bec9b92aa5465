* ermlc behavioural view

* The Verilog-A core in the IP's own pins. The parameter card ermlc_vco_fit is written by
* the model bench for one corner; the tank nodes stay inside, as in the transistor top.
.subckt ermlc vdd vss en b0 b1 b2 vtune iref outp outn ckp ckn pre_en fdiv
Nvco vdd vss en b0 b1 b2 vtune iref outp outn tp tn ermlc_vco_fit

* clock outputs held at vss
* The model has no divider buffer or prescaler yet, so ckp, ckn and fdiv rest at vss through
* about 46 kohm and pre_en loads nothing.
XRckp ckp vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XRckn ckn vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XRfdiv fdiv vss vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends ermlc
