* metered top case: one prescaler

.include ermlc_ind.spice

.subckt ermlc vdd vss en tp tn ckp ckn pre_en fdiv
Xdbuf vdd vss tp tn en ckp ckn ermlc_dbuf
Xpre vdd vss ckp ckn pre_en fdiv ermlc_pre
Xind tp tn ermlc_ind
.ends ermlc
