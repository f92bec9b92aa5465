* ermlc top level

.include ermlc_ind.spice
.include wireload.spice

.subckt ermlc vdd vss en b0 b1 b2 vtune iref outp outn ckp ckn pre_en fdiv
Xcore vdd vss tp tn vtune iref tailg ermlc_core
Xbias vdd vss en iref tailg vbn ermlc_bias
Xbank vdd vss tp tn b0 b1 b2 ermlc_bank
Xbuf vdd vss tp tn vbn outp outn ermlc_buf
Xdbuf vdd vss tp tn en ckp ckn ermlc_dbuf
Xpre vdd vss ckp ckn pre_en fdiv ermlc_pre
Xind tp tn ermlc_ind
Xwire vss tp tn tailg vbn ermlc_wireload
.ends ermlc
