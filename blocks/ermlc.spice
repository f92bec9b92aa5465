* ermlc top, inductor model and wire loads

* tank inductor, not drawn
* 1.34 nH with 3.31 ohm in series: Q 6.1 at 2.4 GHz and 27 C; top metal tc1 3.5e-3/K
.subckt ermlc_ind tp tn
Rsp tp lp 1.655 tc1=3.5e-3
Lp lp mid 0.67n
Ln mid ln 0.67n
Rsn ln tn 1.655 tc1=3.5e-3
.ends ermlc_ind

* estimated wire loads at block ports
.subckt ermlc_wireload vss tp tn tailg vbn
Ctp tp vss 30f
Ctn tn vss 30f
Ctailg tailg vss 10f
Cvbn vbn vss 5f
.ends ermlc_wireload

.subckt ermlc vdd vss en b0 b1 b2 vtune iref outp outn
* zero-volt ammeter on the core's supply: benches read the tail current as i(v.xvco.vmcore) - iref
Vmcore vdd vddcore 0
Xcore vddcore vss tp tn vtune iref tailg ermlc_core
Xbias vdd vss en iref tailg vbn ermlc_bias
Xbank vdd vss tp tn b0 b1 b2 ermlc_bank
Xbuf vdd vss tp tn vbn outp outn ermlc_buf
Xind tp tn ermlc_ind
Xwire vss tp tn tailg vbn ermlc_wireload
.ends ermlc
