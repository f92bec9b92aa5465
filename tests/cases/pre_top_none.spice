* metered top case: no prescaler

.subckt ermlc vdd vss en tp tn ckp ckn
Xdbuf vdd vss tp tn en ckp ckn ermlc_dbuf
Xpresc vdd vss ckp ckn en fdiv ermlc_pre
.ends ermlc
