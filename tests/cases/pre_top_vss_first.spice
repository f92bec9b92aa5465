* metered top case: prescaler pins in another order

.subckt ermlc vdd vss en tp tn ckp ckn pre_en fdiv
Xdbuf vdd vss tp tn en ckp ckn ermlc_dbuf
Xpre vss vdd ckp ckn pre_en fdiv ermlc_pre
.ends ermlc
