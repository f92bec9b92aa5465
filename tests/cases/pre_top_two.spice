* metered top case: two prescalers

.subckt ermlc vdd vss en tp tn ckp ckn pre_en fdiv fdiv2
Xdbuf vdd vss tp tn en ckp ckn ermlc_dbuf
Xpre vdd vss ckp ckn pre_en fdiv ermlc_pre
XPRE vdd vss ckn ckp pre_en fdiv2 ermlc_pre
.ends ermlc
