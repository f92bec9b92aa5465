* ermlc: top level, 2.4 GHz complementary LC VCO
* Ports: vdd vss en b0 b1 b2 vtune iref outp outn (the leaf blocks are listed to sign-off;
* benches include this file, which pulls in the inductor model and the wire loads).

.include ermlc_ind.spice
.include wireload.spice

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
