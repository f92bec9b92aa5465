* ermlc behavioural view

* The Verilog-A core in the IP's own pins. The parameter card ermlc_vco_fit is written by
* the model bench for one corner; the tank nodes stay inside, as in the transistor top.
.subckt ermlc vdd vss en b0 b1 b2 vtune iref outp outn
Nvco vdd vss en b0 b1 b2 vtune iref outp outn tp tn ermlc_vco_fit
.ends ermlc
